* ----------------------------------------------------------------------------
* hard_add_hi.sp  high band added to the running low band at the hardest corner
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp
.include hard_search.sp

* sequence lo_then_hi
.csparam added_order=0

.include hard_add_run.sp
.end
