* ----------------------------------------------------------------------------
* harness.sp  supply, pin drivers, pad loads and tank noise
* ----------------------------------------------------------------------------
* A bench defines the sources en_lo_s, en_hi_s, vtune_lo_s, vtune_hi_s and
* cb_lo0_s to cb_hi1_s. Each reaches its pin through its source impedance.

xdut vdd 0 ibias en_lo en_hi cb_lo0 cb_lo1 cb_hi0 cb_hi1 vtune_lo vtune_hi
+    out_lo_p out_lo_n out_hi_p out_hi_n slatone

* ============================================================================
* Supply and reference
* ============================================================================
* regulator output and bond wire, with off-chip decoupling
vsup  vreg 0 {vdd}
rsup  vreg vbond 0.2
lbond vbond vdd 1n
cdec  vreg 0 100n

* host bias generator, 100 uA with 1 Mohm output resistance
iref  0 ibias 100u
rref  ibias 0 1meg

* ============================================================================
* Control pins
* ============================================================================
* CMOS drivers of 200 ohm, tune DAC of 1 kohm
ren_lo  en_lo_s   en_lo   200
ren_hi  en_hi_s   en_hi   200
rcb_lo0 cb_lo0_s  cb_lo0  200
rcb_lo1 cb_lo1_s  cb_lo1  200
rcb_hi0 cb_hi0_s  cb_hi0  200
rcb_hi1 cb_hi1_s  cb_hi1  200
rtu_lo  vtune_lo_s vtune_lo 1k
rtu_hi  vtune_hi_s vtune_hi 1k
ctu_lo  vtune_lo  0 2p
ctu_hi  vtune_hi  0 2p

* ============================================================================
* Outputs
* ============================================================================
* pad and ESD load, then 50 ohm behind the bias tee's capacitor
cpad_lo_p out_lo_p 0 250f
cpad_lo_n out_lo_n 0 250f
cpad_hi_p out_hi_p 0 250f
cpad_hi_n out_hi_n 0 250f
ctee_lo_p out_lo_p load_lo_p 20p
ctee_lo_n out_lo_n load_lo_n 20p
ctee_hi_p out_hi_p load_hi_p 20p
ctee_hi_n out_hi_n load_hi_n 20p
rload_lo_p load_lo_p 0 50
rload_lo_n load_lo_n 0 50
rload_hi_p load_hi_p 0 50
rload_hi_n load_hi_n 0 50

* ============================================================================
* Tank noise
* ============================================================================
* ngspice devices are silent in transient, so a seeded Gaussian current of
* sigma = i_n * sqrt(1/(2*ts)) stands in for the noise of every device at each
* tank. i_n is the noise current across the tank from the model bench's .noise
* run at the operating point, tt, extracted cores: 12.4 pA/rtHz low and
* 10.3 pA/rtHz high. The windings' loss alone gives 7.2 and 5.5 pA/rtHz.
.param ts_noise=10p
.param sigma_lo={12.4e-12*sqrt(1/(2*ts_noise))}
.param sigma_hi={10.3e-12*sqrt(1/(2*ts_noise))}
inoise_lo xdut.dlo_p xdut.dlo_n dc 0 trrandom(2 {ts_noise} 0 {sigma_lo} 0)
inoise_hi xdut.dhi_p xdut.dhi_n dc 0 trrandom(2 {ts_noise} 0 {sigma_hi} 0)
