cd . && bash -e -o pipefail -c 'tclsh scripts/post.tcl linearity'
