* ----------------------------------------------------------------------------
* tune.sp  coarse codes against the tune range, best code pairs
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.param vdd=1.2 vtune_max=1.2
.param code_lo=2 code_hi=2 concurrent=0

* ============================================================================
* Segment timing
* ============================================================================
* Each segment settles, then holds still for one measure window at its end.
* A fall of a tune pin to 0 V gets the long settle, because the well's
* capacitance behind the 1 kohm DAC and the steep end of the varactor leave
* the tone tens of MHz high for the first 10 ns.
.param t_en=1n t_edge=100p t_window=3n
.param t_start=14n t_up=10n t_down=22n

.csparam t_window={t_window}
.csparam s1={t_en+t_start+t_window}
.csparam s2={t_en+t_start+t_up+2*t_window}
.csparam s3={t_en+2*t_start+t_up+3*t_window}
.csparam s4={t_en+2*t_start+2*t_up+4*t_window}
.csparam c4={t_en+t_start+2*t_up+t_down+4*t_window}

.param s1={t_en+t_start+t_window}
.param s2={s1+t_up+t_window}
.param s3={s2+t_up+t_window}

* ============================================================================
* Stimulus
* ============================================================================
* single-band run (concurrent=0)
* segment   lo    hi    vtune_lo   vtune_hi   ends
* 1         on    off   0          0          s1
* 2         on    off   max        0          s2
* 3         off   on    max        0          s2 + t_start + t_window
* 4         off   on    max        max        s4
*
* concurrent run (concurrent=1)
* 1         on    on    0          0          s1
* 2         on    on    0          max        s2
* 3         on    on    max        max        s3
* 4         on    on    max        0          c4
.param s2b={s2+t_start+t_window}
ven_lo en_lo_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd}
+                    {concurrent ? 1 : s2} {vdd} {concurrent ? 1.001 : s2+t_edge} {concurrent ? vdd : 0})
ven_hi en_hi_s 0 pwl(0 0 {concurrent ? t_en : s2} 0 {concurrent ? t_en+t_edge : s2+t_edge} {vdd})

vtlo vtune_lo_s 0 pwl(0 0 {concurrent ? s2 : s1} 0 {concurrent ? s2+t_edge : s1+t_edge} {vtune_max})
vthi vtune_hi_s 0 pwl(0 0 {concurrent ? s1 : s2b} 0 {concurrent ? s1+t_edge : s2b+t_edge} {vtune_max}
+                     {concurrent ? s3 : 1} {vtune_max} {concurrent ? s3+t_edge : 1.001} {concurrent ? 0 : vtune_max})

* coarse code k is cb1 cb0 in binary
vclo0 cb_lo0_s 0 {vdd*(code_lo-2*floor(code_lo/2))}
vclo1 cb_lo1_s 0 {vdd*floor(code_lo/2)}
vchi0 cb_hi0_s 0 {vdd*(code_hi-2*floor(code_hi/2))}
vchi1 cb_hi1_s 0 {vdd*floor(code_hi/2)}

* ============================================================================
* Runs
* ============================================================================
* A single-band run of each code pair (k, k) gives every code's range. The
* codes within 30 MHz of covering their band alone, or else the best one, are
* then run concurrently with the other band's best code, each such pair also
* alone where it is not yet.
.control
set num_threads=1
option method=gear reltol=1e-4

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) v(vtune_lo_s) v(vtune_hi_s) )
set stress = ( v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n) v(xdut.xlo.tail)
+ v(xdut.xlo.vgate_p) v(xdut.xlo.vgate_n) v(vtune_lo) v(cb_lo0) v(cb_lo1)
+ v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n) v(xdut.ntail_lo)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n) v(xdut.xhi.tail)
+ v(xdut.xhi.vgate_p) v(xdut.xhi.vgate_n) v(vtune_hi) v(cb_hi0) v(cb_hi1)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) v(xdut.ntail_hi) )
save $outputs $sources $stress

* single-band ranges
set best_lo = 0
set best_hi = 0
set best_lo_mhz = -1e6
set best_hi_mhz = -1e6
set near_lo = ( )
set near_hi = ( )
foreach code 0 1 2 3
  alterparam code_lo = $code
  alterparam code_hi = $code
  alterparam concurrent = 0
  reset
  tran 2p $&s4 0 2p
  write tune_single_lo{$code}_hi{$code}.raw $outputs $sources $stress

  * zero crossings over ten cycles at each window's end
  let diff_lo = v(load_lo_p) - v(load_lo_n)
  let diff_hi = v(load_hi_p) - v(load_hi_n)
  foreach end 1 2 3 4
    let t_first = 0
    let t_last = 0
    let stop = s1
    if $end = 2
      let stop = s2
    end
    if $end = 3
      let stop = s3
    end
    if $end = 4
      let stop = s4
    end
    let from = stop - t_window
    if $end < 3
      meas tran t_first when diff_lo=0 rise=1 td=$&from
      meas tran t_last when diff_lo=0 rise=11 td=$&from
    else
      meas tran t_first when diff_hi=0 rise=1 td=$&from
      meas tran t_last when diff_hi=0 rise=11 td=$&from
    end
    let freq = 0
    if t_last > t_first
      let freq = 10/(t_last - t_first)
    end
    set freq{$end} = $&freq
  end

  let low = $freq1
  let high = $freq2
  if $freq1 > $freq2
    let low = $freq2
    let high = $freq1
  end
  let margin_lo = (high - 5.3e9)/1e6
  if (4.9e9 - low)/1e6 < margin_lo
    let margin_lo = (4.9e9 - low)/1e6
  end
  let low = $freq3
  let high = $freq4
  if $freq3 > $freq4
    let low = $freq4
    let high = $freq3
  end
  let margin_hi = (high - 7.2e9)/1e6
  if (6.6e9 - low)/1e6 < margin_hi
    let margin_hi = (6.6e9 - low)/1e6
  end
  echo "tune code $code alone: lo margin $&margin_lo MHz, hi margin $&margin_hi MHz"

  if margin_lo > $best_lo_mhz
    set best_lo = $code
    set best_lo_mhz = $&margin_lo
  end
  if margin_hi > $best_hi_mhz
    set best_hi = $code
    set best_hi_mhz = $&margin_hi
  end
  if margin_lo >= -30
    set near_lo = ( $near_lo $code )
  end
  if margin_hi >= -30
    set near_hi = ( $near_hi $code )
  end
  destroy all
end

if $#near_lo = 0
  set near_lo = ( $best_lo )
end
if $#near_hi = 0
  set near_hi = ( $best_hi )
end

* best pairs, concurrent, then alone where not run yet
set pairs = ( )
foreach code $near_lo
  set pairs = ( $pairs $code $best_hi )
end
foreach code $near_hi
  if $code <> $best_hi
    set pairs = ( $pairs $best_lo $code )
  end
end

set first = 1
foreach code $pairs
  if $first = 1
    set pair_lo = $code
    set first = 0
  else
    set first = 1
    echo "tune pair lo $pair_lo hi $code"
    alterparam code_lo = $pair_lo
    alterparam code_hi = $code
    alterparam concurrent = 1
    reset
    tran 2p $&c4 0 2p
    write tune_con_lo{$pair_lo}_hi{$code}.raw $outputs $sources $stress
    destroy all
    if $pair_lo <> $code
      alterparam concurrent = 0
      reset
      tran 2p $&s4 0 2p
      write tune_single_lo{$pair_lo}_hi{$code}.raw $outputs $sources $stress
      destroy all
    end
  end
end
.endc
.end
