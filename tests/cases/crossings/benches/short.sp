* ----------------------------------------------------------------------------
* short.sp  amplifier gain at one point
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../spice/wrap.sp

.param vdd=1.2 vtune_max=1.2

* stand-in copy of a cell, dropped in favour of the cell's own netlist
.subckt amp in out vdd vss
rstand in out 1k
.ends amp

vsup vdd 0 {vdd}
vin  in 0 dc 0.6 ac 1
xwrap in out vdd 0
+     wrap
.control
tran 1p 1n
meas tran vmean avg v(out)
print vmean
.endc
.end
