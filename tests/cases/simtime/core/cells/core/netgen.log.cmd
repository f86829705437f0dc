cd cells/core && netgen -batch lvs 'netgen.layout.spice top' 'netgen.schematic.spice top' netgen.tcl netgen.out -blackbox
