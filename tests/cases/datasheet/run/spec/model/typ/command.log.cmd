cd . && bash -e -o pipefail -c 'tclsh scripts/model.tcl bench'
