* ----------------------------------------------------------------------------
* rect.sp  both bands from off at three rectangle corners
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.param vdd=1.2 vtune_max=1.2
.param code_lo=2 code_hi=2 tune_lo=0.6 tune_hi=0.6

* ============================================================================
* Timing
* ============================================================================
* Both enables rise together. The last 20 ns hold the tone power and the
* intermodulation products.
.param t_en=1n t_edge=100p

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ven_hi en_hi_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})

* top of the tune DAC's range, read back by the search
vtmax tune_max 0 {vtune_max}
rtmax tune_max 0 1meg

vtlo vtune_lo_s 0 {tune_lo}
vthi vtune_hi_s 0 {tune_hi}

* coarse code k is cb1 cb0 in binary
vclo0 cb_lo0_s 0 {vdd*(code_lo-2*floor(code_lo/2))}
vclo1 cb_lo1_s 0 {vdd*floor(code_lo/2)}
vchi0 cb_hi0_s 0 {vdd*(code_hi-2*floor(code_hi/2))}
vchi1 cb_hi1_s 0 {vdd*floor(code_hi/2)}


* ============================================================================
* Runs
* ============================================================================
.control
set num_threads=1
option method=gear reltol=1e-4

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) v(vtune_lo_s) v(vtune_hi_s) v(cb_lo0_s) v(cb_lo1_s)
+ v(cb_hi0_s) v(cb_hi1_s) )
set stress = ( v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n) v(xdut.xlo.tail)
+ v(xdut.xlo.vgate_p) v(xdut.xlo.vgate_n) v(vtune_lo) v(cb_lo0) v(cb_lo1)
+ v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n) v(xdut.ntail_lo)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n) v(xdut.xhi.tail)
+ v(xdut.xhi.vgate_p) v(xdut.xhi.vgate_n) v(vtune_hi) v(cb_hi0) v(cb_hi1)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) v(xdut.ntail_hi) )

* ----------------------------------------------------------------------------
* Tune search and start at each corner
* ----------------------------------------------------------------------------
* Short runs with both bands started from off. Each tone's frequency is
* counted from 50 rising crossings of its differential drain, which counts
* the own tone as long as it is the larger one there. The tune of each band
* follows the secant towards an aim a margin past the corner, and a tune
* beyond the DAC's range steps the code once towards the aim and restarts
* at mid-tune. A code change voids the last point, so t_old of -1 marks it. The searched
* point is checked by the post script from the records themselves.
op
let value = v(tune_max)
set vmax = "$&value"
destroy all

set names   = ( lo4p9_hi6p6 lo4p9_hi7p2 lo5p3_hi7p2 )
set aims_lo = ( 4.87e9 4.87e9 5.33e9 )
set aims_hi = ( 6.57e9 7.23e9 7.23e9 )
set senses_lo = ( -1 -1 1 )
set senses_hi = ( -1 1 1 )

foreach corner 1 2 3
set aim_lo  = $aims_lo[$corner]
set aim_hi  = $aims_hi[$corner]
set sense_lo = $senses_lo[$corner]
set sense_hi = $senses_hi[$corner]
set code_lo = 2
set code_hi = 2
set tune_lo = 0.6
set tune_hi = 0.6
set t_lo_old = -1
set t_hi_old = -1
set f_lo_old = 0
set f_hi_old = 0
set slope_lo = 0.4e9
set slope_hi = 0.5e9

foreach step 0 1 2
  alterparam code_lo = $code_lo
  alterparam code_hi = $code_hi
  alterparam tune_lo = $tune_lo
  alterparam tune_hi = $tune_hi
  reset
  tran 2p 30n 0 2p
  let drain_lo = v(xdut.dlo_p) - v(xdut.dlo_n)
  let drain_hi = v(xdut.dhi_p) - v(xdut.dhi_n)
  meas tran search_period_lo TRIG drain_lo VAL=0 TD=18n RISE=1 TARG drain_lo VAL=0 TD=18n RISE=51
  meas tran search_period_hi TRIG drain_hi VAL=0 TD=18n RISE=1 TARG drain_hi VAL=0 TD=18n RISE=51
  let freq_lo = 50/search_period_lo
  let freq_hi = 50/search_period_hi
  echo search step $step code_lo $code_lo tune_lo $tune_lo freq_lo $&freq_lo code_hi $code_hi tune_hi $tune_hi freq_hi $&freq_hi
  let value = freq_lo
  set freq_lo = "$&value"
  let value = freq_hi
  set freq_hi = "$&value"
  if abs($tune_lo - $t_lo_old) gt 1e-3
    let slope = ($freq_lo - $f_lo_old)/($tune_lo - $t_lo_old)
    if slope gt 0
      set slope_lo = "$&slope"
    end
  end
  set t_lo_old = $tune_lo
  set f_lo_old = $freq_lo
  let estimate = $tune_lo + ($aim_lo - $freq_lo)/$slope_lo
  if (estimate gt $vmax) or (estimate lt 0)
    if ($code_lo - ($sense_lo) ge 0) and ($code_lo - ($sense_lo) le 3)
      let value = $code_lo - ($sense_lo)
      set code_lo = "$&value"
      set t_lo_old = -1
      let estimate = $vmax/2
    end
  end
  let estimate = estimate*(estimate gt 0)
  let estimate = estimate - (estimate - $vmax)*(estimate gt $vmax)
  set tune_lo = "$&estimate"
  if abs($tune_hi - $t_hi_old) gt 1e-3
    let slope = ($freq_hi - $f_hi_old)/($tune_hi - $t_hi_old)
    if slope gt 0
      set slope_hi = "$&slope"
    end
  end
  set t_hi_old = $tune_hi
  set f_hi_old = $freq_hi
  let estimate = $tune_hi + ($aim_hi - $freq_hi)/$slope_hi
  if (estimate gt $vmax) or (estimate lt 0)
    if ($code_hi - ($sense_hi) ge 0) and ($code_hi - ($sense_hi) le 3)
      let value = $code_hi - ($sense_hi)
      set code_hi = "$&value"
      set t_hi_old = -1
      let estimate = $vmax/2
    end
  end
  let estimate = estimate*(estimate gt 0)
  let estimate = estimate - (estimate - $vmax)*(estimate gt $vmax)
  set tune_hi = "$&estimate"
  destroy all
end
echo search result $names[$corner] code_lo $code_lo tune_lo $tune_lo code_hi $code_hi tune_hi $tune_hi

alterparam code_lo = $code_lo
alterparam code_hi = $code_hi
alterparam tune_lo = $tune_lo
alterparam tune_hi = $tune_hi
reset
tran 2p 60n 0 2p
write rect_{$names[$corner]}.raw $outputs $sources $stress
destroy all
end
.endc
.end
