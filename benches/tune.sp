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
.param lo_on=1 hi_on=0

* ============================================================================
* Segment timing
* ============================================================================
* A run holds up to eight segments, each still for one measure window at its
* end. The codes step at the boundaries b1 to b7, and each tune pin rises or
* falls at its own instant. An instant past the end of the run never comes.
.param t_en=1n t_edge=100p
.param b1=1.001 b2=1.002 b3=1.003 b4=1.004 b5=1.005 b6=1.006 b7=1.007
.param lo_rise=1 hi_rise=1 hi_fall=2
.param lo1=0 lo2=0 lo3=0 lo4=0 lo5=0 lo6=0 lo7=0 lo8=0
.param hi1=0 hi2=0 hi3=0 hi4=0 hi5=0 hi6=0 hi7=0 hi8=0

* coarse code k is cb1 cb0 in binary
.func bit0(k) {vdd*(k-2*floor(k/2))}
.func bit1(k) {vdd*floor(k/2)}

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd*lo_on})
ven_hi en_hi_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd*hi_on})

vtlo vtune_lo_s 0 pwl(0 0 {lo_rise} 0 {lo_rise+t_edge} {vtune_max})
vthi vtune_hi_s 0 pwl(0 0 {hi_rise} 0 {hi_rise+t_edge} {vtune_max}
+                     {hi_fall} {vtune_max} {hi_fall+t_edge} 0)

vclo0 cb_lo0_s 0 pwl(0 {bit0(lo1)} {b1} {bit0(lo1)} {b1+t_edge} {bit0(lo2)} {b2} {bit0(lo2)}
+ {b2+t_edge} {bit0(lo3)} {b3} {bit0(lo3)} {b3+t_edge} {bit0(lo4)} {b4} {bit0(lo4)}
+ {b4+t_edge} {bit0(lo5)} {b5} {bit0(lo5)} {b5+t_edge} {bit0(lo6)} {b6} {bit0(lo6)}
+ {b6+t_edge} {bit0(lo7)} {b7} {bit0(lo7)} {b7+t_edge} {bit0(lo8)})
vclo1 cb_lo1_s 0 pwl(0 {bit1(lo1)} {b1} {bit1(lo1)} {b1+t_edge} {bit1(lo2)} {b2} {bit1(lo2)}
+ {b2+t_edge} {bit1(lo3)} {b3} {bit1(lo3)} {b3+t_edge} {bit1(lo4)} {b4} {bit1(lo4)}
+ {b4+t_edge} {bit1(lo5)} {b5} {bit1(lo5)} {b5+t_edge} {bit1(lo6)} {b6} {bit1(lo6)}
+ {b6+t_edge} {bit1(lo7)} {b7} {bit1(lo7)} {b7+t_edge} {bit1(lo8)})
vchi0 cb_hi0_s 0 pwl(0 {bit0(hi1)} {b1} {bit0(hi1)} {b1+t_edge} {bit0(hi2)} {b2} {bit0(hi2)}
+ {b2+t_edge} {bit0(hi3)} {b3} {bit0(hi3)} {b3+t_edge} {bit0(hi4)} {b4} {bit0(hi4)}
+ {b4+t_edge} {bit0(hi5)} {b5} {bit0(hi5)} {b5+t_edge} {bit0(hi6)} {b6} {bit0(hi6)}
+ {b6+t_edge} {bit0(hi7)} {b7} {bit0(hi7)} {b7+t_edge} {bit0(hi8)})
vchi1 cb_hi1_s 0 pwl(0 {bit1(hi1)} {b1} {bit1(hi1)} {b1+t_edge} {bit1(hi2)} {b2} {bit1(hi2)}
+ {b2+t_edge} {bit1(hi3)} {b3} {bit1(hi3)} {b3+t_edge} {bit1(hi4)} {b4} {bit1(hi4)}
+ {b4+t_edge} {bit1(hi5)} {b5} {bit1(hi5)} {b5+t_edge} {bit1(hi6)} {b6} {bit1(hi6)}
+ {b6+t_edge} {bit1(hi7)} {b7} {bit1(hi7)} {b7+t_edge} {bit1(hi8)})

* ============================================================================
* Runs
* ============================================================================
* Each band alone steps through its four codes at tune 0 and back at tune
* max, which gives every code's range. The low band runs with the high code
* at 2, the high band with the best low code. The codes within 30 MHz of
* covering their band alone, or else the best one, then run concurrently
* with the other band's best code, two pairs a run, through the four tune
* corners. Where the best high code is not 2, the low codes of those pairs
* run alone once more beside it.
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
save $outputs $sources $stress

* A fall of a tune pin to 0 V gets the long settle, because the well's
* capacitance behind the 1 kohm DAC and the steep end of the varactor leave
* the tone tens of MHz high for the first 10 ns. A code step moves no tune
* pin and gets the short one.
set t_en     = 1e-9
set t_start  = 14e-9
set t_code   = 4e-9
set t_up     = 10e-9
set t_down   = 22e-9
set t_window = 3e-9

set bottom_lo = 4.9e9
set top_lo    = 5.3e9
set bottom_hi = 6.6e9
set top_hi    = 7.2e9
set slots     = ( 1 2 3 4 5 6 7 8 )

* ----------------------------------------------------------------------------
* Each band alone
* ----------------------------------------------------------------------------
set best_lo = 2
set best_hi = 2
set bands = ( lo hi )
foreach index 1 2
  set band = $bands[$index]
  if $index = 1
    set other = hi
    set partner = 2
    set bottom = $bottom_lo
    set top = $top_lo
    alterparam lo_on = 1
    alterparam hi_on = 0
  else
    set other = lo
    set partner = $best_lo
    set bottom = $bottom_hi
    set top = $top_hi
    alterparam lo_on = 0
    alterparam hi_on = 1
  end
  set codes = ( 0 1 2 3 3 2 1 0 )
  let value = $t_en + $t_start + $t_window
  set ends = ( "$&value" )
  foreach slot 2 3 4 5 6 7 8
    if $slot = 5
      let value = value + $t_up + $t_window
    else
      let value = value + $t_code + $t_window
    end
    set ends = ( $ends "$&value" )
  end
  foreach slot $slots
    alterparam {$band}{$slot} = $codes[$slot]
    alterparam {$other}{$slot} = $partner
  end
  foreach slot 1 2 3 4 5 6 7
    alterparam b{$slot} = $ends[$slot]
  end
  alterparam {$band}_rise = $ends[4]
  alterparam {$other}_rise = 1
  alterparam hi_fall = 2
  reset
  tran 2p $ends[8] 0 2p
  write tune_single_{$band}.raw $outputs $sources $stress

  * zero crossings of the output over each window
  let times = time
  let last_index = length(times) - 1
  let early = times[0, last_index - 1]
  let late = times[1, last_index]
  let output = v(load_{$band}_p) - v(load_{$band}_n)
  let before = output[0, last_index - 1]
  let after = output[1, last_index]
  let change = after - before
  let cross = early - before*(late - early)/(change + (change eq 0))
  set freqs = ( )
  foreach slot $slots
    let from = $ends[$slot] - $t_window
    let rise = (before le 0) and (after gt 0) and (early ge from) and (late le $ends[$slot])
    let count = mean(rise)*length(rise)
    let span = vecmax(cross*rise) - vecmin(cross*rise + (1 - rise))
    let freq = (count - 1)/(span + (count lt 2))*(count ge 8)
    set freqs = ( $freqs "$&freq" )
  end

  * margin of each code alone, a missing tone far short
  set best = 0
  set best_mhz = -1e9
  set near = ( )
  foreach code 0 1 2 3
    let first = $code + 1
    let second = 8 - $code
    set low = $freqs[$&first]
    set high = $freqs[$&second]
    let margin = -1e9
    if ($low gt 0) and ($high gt 0)
      let lowest = $low*($low le $high) + $high*($low gt $high)
      let highest = $low + $high - lowest
      let margin = (highest - $top)/1e6
      if ($bottom - lowest)/1e6 lt margin
        let margin = ($bottom - lowest)/1e6
      end
    end
    echo tune $band code $code alone: from $low to $high Hz, margin $&margin MHz
    if margin gt $best_mhz
      set best = $code
      set best_mhz = "$&margin"
    end
    if margin ge -30
      set near = ( $near $code )
    end
  end
  if $#near = 0
    set near = ( $best )
  end
  set best_{$band} = $best
  set near_{$band} = ( $near )
  destroy all
end
echo tune best lo $best_lo hi $best_hi, near lo $near_lo, near hi $near_hi

* ----------------------------------------------------------------------------
* Best pairs, concurrent
* ----------------------------------------------------------------------------
set pairs_lo = ( )
set pairs_hi = ( )
foreach code $near_lo
  set pairs_lo = ( $pairs_lo $code )
  set pairs_hi = ( $pairs_hi $best_hi )
end
foreach code $near_hi
  if $code <> $best_hi
    set pairs_lo = ( $pairs_lo $best_lo )
    set pairs_hi = ( $pairs_hi $code )
  end
end

* tune corners (0, 0), (0, max), (max, max) and (max, 0), the pairs of a run
* forwards and backwards in turn so that each corner starts on the code of
* the one before
alterparam lo_on = 1
alterparam hi_on = 1
set run = 0
set first = 1
while $first le $#pairs_lo
  let second = $first + 1
  if second gt $#pairs_lo
    let second = $first
  end
  set second = "$&second"
  set codes_lo = ( $pairs_lo[$first] $pairs_lo[$second] $pairs_lo[$second] $pairs_lo[$first]
+ $pairs_lo[$first] $pairs_lo[$second] $pairs_lo[$second] $pairs_lo[$first] )
  set codes_hi = ( $pairs_hi[$first] $pairs_hi[$second] $pairs_hi[$second] $pairs_hi[$first]
+ $pairs_hi[$first] $pairs_hi[$second] $pairs_hi[$second] $pairs_hi[$first] )
  set corners = ( 1 1 2 2 3 3 4 4 )
  set last = 8
  if $second = $first
    set corners = ( 1 2 3 4 4 4 4 4 )
    set last = 4
  end

  let value = $t_en + $t_start + $t_window
  set ends = ( "$&value" )
  foreach slot 2 3 4 5 6 7 8
    let previous = $slot - 1
    set corner = $corners[$slot]
    if $corner = $corners[$&previous]
      let value = value + $t_code + $t_window
    else
      if $corner = 4
        let value = value + $t_down + $t_window
      else
        let value = value + $t_up + $t_window
      end
      if $corner = 2
        alterparam hi_rise = $ends[$&previous]
      end
      if $corner = 3
        alterparam lo_rise = $ends[$&previous]
      end
      if $corner = 4
        alterparam hi_fall = $ends[$&previous]
      end
    end
    set ends = ( $ends "$&value" )
  end
  foreach slot $slots
    alterparam lo{$slot} = $codes_lo[$slot]
    alterparam hi{$slot} = $codes_hi[$slot]
  end
  foreach slot 1 2 3 4 5 6 7
    alterparam b{$slot} = $ends[$slot]
  end

  let run = $run + 1
  set run = "$&run"
  echo tune concurrent run $run: lo codes $codes_lo, hi codes $codes_hi
  reset
  tran 2p $ends[$last] 0 2p
  write tune_con_{$run}.raw $outputs $sources $stress
  destroy all
  let first = $second + 1
  set first = "$&first"
end

* ----------------------------------------------------------------------------
* Low codes of the pairs alone beside the best high code
* ----------------------------------------------------------------------------
if $best_hi <> 2
  alterparam lo_on = 1
  alterparam hi_on = 0
  alterparam hi_rise = 1
  alterparam hi_fall = 2
  set codes = ( $near_lo )
  set reverse = ( )
  foreach code $near_lo
    set reverse = ( $code $reverse )
  end
  set codes = ( $codes $reverse )
  set half = $#near_lo
  let last = 2*$half
  set last = "$&last"
  let value = $t_en + $t_start + $t_window
  set ends = ( "$&value" )
  foreach slot 2 3 4 5 6 7 8
    if $slot = $half + 1
      alterparam lo_rise = $ends[$half]
      let value = value + $t_up + $t_window
    else
      let value = value + $t_code + $t_window
    end
    set ends = ( $ends "$&value" )
  end
  foreach slot $slots
    if $slot le $last
      alterparam lo{$slot} = $codes[$slot]
    else
      alterparam lo{$slot} = $codes[$last]
    end
    alterparam hi{$slot} = $best_hi
  end
  foreach slot 1 2 3 4 5 6 7
    alterparam b{$slot} = $ends[$slot]
  end
  echo tune low codes $codes alone beside high code $best_hi
  reset
  tran 2p $ends[$last] 0 2p
  write tune_single_pairs.raw $outputs $sources $stress
  destroy all
end
.endc
.end
