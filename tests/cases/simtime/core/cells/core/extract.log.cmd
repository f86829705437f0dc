cd cells/core && magic -dnull -noconsole -rcfile kit.magicrc cells/core/extract.tcl
