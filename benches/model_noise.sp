* ----------------------------------------------------------------------------
* model_noise.sp  tank noise at the operating point for the model bench
* ----------------------------------------------------------------------------
* Both bands enabled and held at the transient's tail levels through 1 H,
* open at the tones. The current sources across the drains are the noise
* runs' inputs, so the input-referred density is the noise current across
* each tank.
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

* defaults, which the .param lines that the model bench appends replace
.param vtail_lo=0.45 vtail_hi=0.45

ven_lo en_lo_s 0 {vdd}
ven_hi en_hi_s 0 {vdd}
vtlo vtune_lo_s 0 {vtune_max/2}
vthi vtune_hi_s 0 {vtune_max/2}
vclo0 cb_lo0_s 0 0
vclo1 cb_lo1_s 0 {vdd}
vchi0 cb_hi0_s 0 0
vchi1 cb_hi1_s 0 {vdd}

vhtlo htlo 0 {vtail_lo}
lhtlo htlo xdut.ntail_lo 1
vhthi hthi 0 {vtail_hi}
lhthi hthi xdut.ntail_hi 1

iac_lo xdut.dlo_p xdut.dlo_n dc 0 ac 1
iac_hi xdut.dhi_p xdut.dhi_n dc 0 ac 1
.end
