* ----------------------------------------------------------------------------
* bank_q.sp  coarse bank admittance and Q, each bit off and on
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2 code=0

* ============================================================================
* Cores with their tails off, drains driven differentially
* ============================================================================
* Each core's drains sit at vdd with a 1 V differential AC drive, the pair's
* tail gate at vss, and the gates, vvar and vbank from the bias block with
* both enables low (vg holds its running value while a band is off).
vsup  vdd 0 {vdd}
iref  0 ibias 100u
rref  ibias 0 1meg
xbias ibias 0 0 ntail_lo ntail_hi vg_lo vg_hi nbuf_lo nbuf_hi vvar vbank vamp_lo vamp_hi
+     vdd 0 bias
vcb0 cb0 0 {vdd*(code-2*floor(code/2))}
vcb1 cb1 0 {vdd*floor(code/2)}
vtu  vtune 0 0.6

vlop dlo_p vdd dc 0 ac 0.5
vlon dlo_n vdd dc 0 ac -0.5
rglp glo_p vg_lo 1k
rgln glo_n vg_lo 1k
xlo  dlo_p dlo_n glo_p glo_n vtune vvar vbank cb0 cb1 ntail_lo vdd 0 core_lo

vhip dhi_p vdd dc 0 ac 0.5
vhin dhi_n vdd dc 0 ac -0.5
rghp ghi_p vg_hi 1k
rghn ghi_n vg_hi 1k
xhi  dhi_p dhi_n ghi_p ghi_n vtune vvar vbank cb0 cb1 ntail_hi vdd 0 core_hi

* ============================================================================
* Runs
* ============================================================================
* The differential admittance is the current into the p drain over the 1 V
* drive. Q is its susceptance over its conductance at the band's centre.
.control
set num_threads=1
foreach code 0 1 2
  alterparam code=$code
  reset
  ac lin 3 5.0e9 5.2e9
  let y_lo = -i(vlop)
  let im_lo = imag(y_lo)
  let re_lo = real(y_lo)
  meas ac b_lo find im_lo at=5.1e9
  meas ac g_lo find re_lo at=5.1e9
  let c_lo_ff = b_lo/(2*3.14159265*5.1e9)*1e15
  let q_lo = b_lo/g_lo
  echo "bank code $code: core_lo $&c_lo_ff fF Q $&q_lo at 5.1 GHz"
  reset
  ac lin 3 6.8e9 7.0e9
  let y_hi = -i(vhip)
  let im_hi = imag(y_hi)
  let re_hi = real(y_hi)
  meas ac b_hi find im_hi at=6.9e9
  meas ac g_hi find re_hi at=6.9e9
  let c_hi_ff = b_hi/(2*3.14159265*6.9e9)*1e15
  let q_hi = b_hi/g_hi
  echo "bank code $code: core_hi $&c_hi_ff fF Q $&q_hi at 6.9 GHz"
end
.endc
.end
