* ----------------------------------------------------------------------------
* wrap.sp  amplifier with its bias
* ----------------------------------------------------------------------------
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.subckt wrap in out vdd vss
xamp in out vdd vss amp
xbias nb vdd vss bias
.ends wrap
