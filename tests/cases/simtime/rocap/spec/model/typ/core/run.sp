* core.sp at typ, composed by scripts/model.tcl
