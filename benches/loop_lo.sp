* ----------------------------------------------------------------------------
* loop_lo.sp  low tone's open-loop gain against the running high tone
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp

* Blocks that core_lo.toml does not list. The other core is its drawn
* and extracted netlist (make merged), as in the whole circuit.
.include ../build/cells/bias.spice
.include ../build/cells/aac.spice
.include ../build/cells/buf.spice
.include ../build/merged/core_hi.spice

* mode 0 only, low tone small
.csparam gate_runs=0 sweep_first=0 sweep_last=0

.include loop_run.sp
.end
