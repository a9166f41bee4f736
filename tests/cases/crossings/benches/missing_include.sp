* ----------------------------------------------------------------------------
* missing_include.sp  an include that names no file
* ----------------------------------------------------------------------------
.include ../spice/absent.sp
vsup vdd 0 {vdd}
.end
