* core.sp at slow, composed by scripts/model.tcl
