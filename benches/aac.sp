* ----------------------------------------------------------------------------
* aac.sp  ibias step with both bands running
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
* Both bands start at t_en and settle for 34 ns. The host's generator then
* steps from 100 to 110 uA at t_up and back at t_down, with 200 ps edges.
.param t_en=1n t_edge=100p t_up=35n t_down=65n t_ramp=200p i_step=10u

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ven_hi en_hi_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})

* step of the host's generator, in parallel with its 100 uA and 1 Mohm
istep 0 ibias pwl(0 0 {t_up} 0 {t_up+t_ramp} {i_step} {t_down} {i_step} {t_down+t_ramp} 0)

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
+ v(cb_hi0_s) v(cb_hi1_s) v(ibias) )
set stress = ( v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n) v(xdut.xlo.tail)
+ v(xdut.xlo.vgate_p) v(xdut.xlo.vgate_n) v(vtune_lo) v(cb_lo0) v(cb_lo1)
+ v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n) v(xdut.ntail_lo)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n) v(xdut.xhi.tail)
+ v(xdut.xhi.vgate_p) v(xdut.xhi.vgate_n) v(vtune_hi) v(cb_hi0) v(cb_hi1)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) v(xdut.ntail_hi) )

* ----------------------------------------------------------------------------
* Tune search at the hardest corner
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

set aim_lo  = 5.33e9
set aim_hi  = 6.57e9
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
    if ($code_lo - (1) ge 0) and ($code_lo - (1) le 3)
      let value = $code_lo - (1)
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
    if ($code_hi - (-1) ge 0) and ($code_hi - (-1) le 3)
      let value = $code_hi - (-1)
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
echo search result code_lo $code_lo tune_lo $tune_lo code_hi $code_hi tune_hi $tune_hi

* ----------------------------------------------------------------------------
* Steps at mid-tune and at the hardest corner
* ----------------------------------------------------------------------------
set points = ( mid hard )
set codes_lo = ( 2 $code_lo )
set codes_hi = ( 2 $code_hi )
set tunes_lo = ( 0.6 $tune_lo )
set tunes_hi = ( 0.6 $tune_hi )

foreach point 1 2
  alterparam code_lo = $codes_lo[$point]
  alterparam code_hi = $codes_hi[$point]
  alterparam tune_lo = $tunes_lo[$point]
  alterparam tune_hi = $tunes_hi[$point]
  reset
  tran 2p 95n 0 2p
  write aac_{$points[$point]}.raw $outputs $sources
  destroy all
end
.endc
.end
