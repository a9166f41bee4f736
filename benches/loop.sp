* ----------------------------------------------------------------------------
* loop.sp  open-loop gain at the pairs' gates, amplitude loops settled
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp

* gate-loop runs, then both modes
.csparam gate_runs=1 sweep_first=0 sweep_last=1

.include loop_run.sp
.end
