* ----------------------------------------------------------------------------
* hard_add_lo.sp  low band added to the running high band at the hardest corner
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp
.include hard_search.sp

* sequence hi_then_lo
.csparam added_order=1

.include hard_add_run.sp
.end
