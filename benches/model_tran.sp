* ----------------------------------------------------------------------------
* model_tran.sp  concurrent transient at mid-tune for the model bench
* ----------------------------------------------------------------------------
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

* ============================================================================
* Stimulus
* ============================================================================
* both bands from off, nominal codes 10, as in the main bench
ven_lo en_lo_s 0 pulse(0 {vdd} 1n 100p 100p 1 2)
ven_hi en_hi_s 0 pulse(0 {vdd} 1n 100p 100p 1 2)
vtlo vtune_lo_s 0 {vtune_max/2}
vthi vtune_hi_s 0 {vtune_max/2}
vclo0 cb_lo0_s 0 0
vclo1 cb_lo1_s 0 {vdd}
vchi0 cb_hi0_s 0 0
vchi1 cb_hi1_s 0 {vdd}

* ============================================================================
* Run
* ============================================================================
.control
option method=gear reltol=1e-4
tran 2p 50n 0 2p
write model_tran.raw v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n)
+ v(xdut.ntail_lo) v(xdut.ntail_hi) v(xdut.vg_lo) v(xdut.vg_hi)
.endc
.end
