* ----------------------------------------------------------------------------
* main.sp  concurrent mode at mid-tune, nominal coarse codes
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.param vdd=1.2 vtune_max=1.2

* ============================================================================
* Stimulus
* ============================================================================
* both bands enabled together from off
.param t_en=1n
ven_lo en_lo_s 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)
ven_hi en_hi_s 0 pulse(0 {vdd} {t_en} 100p 100p 1 2)

vtlo vtune_lo_s 0 {vtune_max/2}
vthi vtune_hi_s 0 {vtune_max/2}

* nominal codes 10 in both bands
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
meas tran idd avg i(vsup) from=30n to=50n
meas tran vsupply avg v(vreg) from=30n to=50n
let power_mw = -idd*vsupply*1000
print power_mw
write main.raw v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n)
.endc
.end
