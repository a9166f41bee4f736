* ----------------------------------------------------------------------------
* code_step_lo.sp  low band's code change to its next enable
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.csparam band_index=1

.include code_step_run.sp
.end
