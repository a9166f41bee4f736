* ----------------------------------------------------------------------------
* tune.sp  coarse codes against the tune range, best code pair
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
* Every source is rewritten as a PWL list before each run.
ven_lo en_lo_s 0 pwl(0 0 1 0)
ven_hi en_hi_s 0 pwl(0 0 1 0)
vtlo vtune_lo_s 0 pwl(0 0 1 0)
vthi vtune_hi_s 0 pwl(0 0 1 0)
vclo0 cb_lo0_s 0 pwl(0 0 1 0)
vclo1 cb_lo1_s 0 pwl(0 0 1 0)
vchi0 cb_hi0_s 0 pwl(0 0 1 0)
vchi1 cb_hi1_s 0 pwl(0 0 1 0)

* top of the tune DAC's range and the supply, read back by the runs
vtmax tune_max 0 {vtune_max}
rtmax tune_max 0 1meg
vvdd  vdd_level 0 {vdd}
rvdd  vdd_level 0 1meg

* ============================================================================
* Runs
* ============================================================================
* A coarse code is applied only while its band's enable is low, and every
* run starts with both enables low and its codes in place. Tune pins move
* while a band runs.
*
* Screens run each band alone at its tune ends, one code of each band a
* screen. The first takes code 1 in both bands, and each band's next code
* moves towards the edge with the smaller margin, until the code it wants
* has been screened or lies outside 0 to 3, within three screens. The low
* band's code 3 at tune 0 and code 0 at tune max, the ends of its tuning
* range, are added where a screen has not run them. The best pair then runs
* concurrently, started from off with each tune at a set point inside its
* band and taken to the four tune corners in one run of 100 ns. Where the
* best low code alone ends above 5.3 GHz, the best high code runs again
* beside the next low code up, through the four tune corners in a second
* concurrent run of 74 ns, and the high cover takes the better pair.
*
* Within a run a code only ever turns bits on. A bit turned off leaves its
* nodes near 0 V to recharge to vbank through the rest resistor for tens of
* ns, and a band restarted sooner swings them under vss (-0.27 V at tt 8 ns
* after the release, scratch run, schematic).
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

* levels read back before the save list narrows what is kept
op
let value = v(tune_max)
set vmax = "$&value"
let value = v(vdd_level)
set vsup = "$&value"
destroy all
save $outputs $sources $stress

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Each window ends a still span of every source. A fall of a tune pin to
* 0 V gets the long settle, because the well's capacitance behind the
* 1 kohm DAC and the steep end of the varactor leave the tone tens of MHz
* high for the first 20 ns. A band stopped for a code change or a tune fall
* is restarted within t_gap where it can be, so that no single-band span of
* the other band forms meanwhile.
set t_en     = 1e-9
set t_edge   = 100e-12
set t_start  = 14e-9
set t_both   = 20e-9
set t_up     = 10e-9
set t_down   = 21e-9
set t_gap    = 4e-9
set t_window = 3e-9
set t_set    = 5e-9
set t_last   = 100e-9

set bottom_1 = 4.9e9
set top_1    = 5.3e9
set bottom_2 = 6.6e9
set top_2    = 7.2e9

* ----------------------------------------------------------------------------
* Screens
* ----------------------------------------------------------------------------
* Bands are numbered 1 (low) and 2 (high), and a window's kind is 0 at
* tune 0 and 1 at tune max. A screen runs the high band alone from tune 0
* up, then the low band alone: its code from tune 0 up, then code 3 at
* tune 0 where the bottom of the low range is still missing. Where only
* the top of that range (code 0 at tune max) is missing, it goes first,
* since later screens often reach code 0 anyway. Code 0 before and code 3
* after any other code turn bits on only. A visit that would end past
* t_last waits for the next screen.
set next_1 = 1
set next_2 = 1
set done_1 = 0
set done_2 = 0
set codes_1 = ( )
set codes_2 = ( )
set lows_1 = ( )
set lows_2 = ( )
set highs_1 = ( )
set highs_2 = ( )
set have_top = 0
set have_bottom = 0
set screen = 0

while $screen lt 3
  if ($done_1 = 1) and ($done_2 = 1) and ($have_top = 1) and ($have_bottom = 1)
    break
  end
  let screen = $screen + 1
  set screen = "$&screen"
  set code_1 = $next_1
  set code_2 = $next_2

  set en_1 = ( 0 0 )
  set en_2 = ( 0 0 )
  set tune_1 = ( 0 0 )
  set tune_2 = ( 0 0 )
  set window_ends = ( )
  set window_bands = ( )
  set window_codes = ( )
  set window_kinds = ( )
  let now = $t_en

  * high band alone
  if $done_2 = 0
    let on = now
    let on_edge = on + $t_edge
    let end_min = on + $t_start + $t_window
    let rise_edge = end_min + $t_edge
    let end_max = end_min + $t_up + $t_window
    let stop_edge = end_max + $t_edge
    set en_2 = ( 0 0 $&on 0 $&on_edge $vsup $&end_max $vsup $&stop_edge 0 )
    set tune_2 = ( 0 0 $&end_min 0 $&rise_edge $vmax )
    set window_ends = ( $window_ends $&end_min $&end_max )
    set window_bands = ( $window_bands 2 2 )
    set window_codes = ( $window_codes $code_2 $code_2 )
    set window_kinds = ( $window_kinds 0 1 )
    let now = end_max
  end

  * low band alone: which visits
  set top = 0
  set own = 0
  set bottom = 0
  if $done_1 = 0
    set own = 1
  end
  if ($have_bottom = 0) and (($done_1 = 1) or ($code_1 <> 3))
    set bottom = 1
  end
  if ($have_top = 0) and (($done_1 = 1) or ($code_1 <> 0)) and ($bottom = 0)
    set top = 1
  end
  set first_code = $code_1
  if $top = 1
    set first_code = 0
  end
  if ($own = 0) and ($top = 0)
    set first_code = 3
  end

  * low band alone: schedule, the tune at its level since the last fall
  set tune_level = 0
  if $top = 1
    set tune_1 = ( 0 $vmax )
    set tune_level = 1
  end
  let first_0 = $vsup*($first_code - 2*floor($first_code/2))
  let first_1 = $vsup*floor($first_code/2)
  set code_1_0 = ( 0 $&first_0 )
  set code_1_1 = ( 0 $&first_1 )
  set running = 0

  if $top = 1
    let on = now
    let on_edge = on + $t_edge
    let end_top = on + $t_start + $t_window
    set en_1 = ( 0 0 $&on 0 $&on_edge $vsup )
    set window_ends = ( $window_ends $&end_top )
    set window_bands = ( $window_bands 1 )
    set window_codes = ( $window_codes 0 )
    set window_kinds = ( $window_kinds 1 )
    let now = end_top
    set running = 1
  end

  if $own = 1
    if $running = 1
      * stop, take the code, let the tune fall, start again at tune 0
      let stop_edge = now + $t_edge
      let fall = now
      let fall_edge = fall + $t_edge
      let change = now + 5*$t_edge
      let change_edge = change + $t_edge
      let was_0 = $vsup*($first_code - 2*floor($first_code/2))
      let was_1 = $vsup*floor($first_code/2)
      let new_0 = $vsup*($code_1 - 2*floor($code_1/2))
      let new_1 = $vsup*floor($code_1/2)
      set code_1_0 = ( $code_1_0 $&change $&was_0 $&change_edge $&new_0 )
      set code_1_1 = ( $code_1_1 $&change $&was_1 $&change_edge $&new_1 )
      let on = now + $t_gap
      if on lt fall + $t_down - $t_start
        let on = fall + $t_down - $t_start
      end
      set en_1 = ( $en_1 $&now $vsup $&stop_edge 0 )
      set tune_1 = ( $tune_1 $&fall $vmax $&fall_edge 0 )
    else
      let on = now
    end
    let on_edge = on + $t_edge
    let end_min = on + $t_start + $t_window
    let rise_edge = end_min + $t_edge
    let end_max = end_min + $t_up + $t_window
    if end_max le $t_last
      if $running = 1
        set en_1 = ( $en_1 $&on 0 $&on_edge $vsup )
      else
        set en_1 = ( 0 0 $&on 0 $&on_edge $vsup )
      end
      set tune_1 = ( $tune_1 $&end_min 0 $&rise_edge $vmax )
      set window_ends = ( $window_ends $&end_min $&end_max )
      set window_bands = ( $window_bands 1 1 )
      set window_codes = ( $window_codes $code_1 $code_1 )
      set window_kinds = ( $window_kinds 0 1 )
      let now = end_max
      set running = 1
    else
      echo tune screen $screen: low code $code_1 waits for the next screen
      set own = 0
      set bottom = 0
    end
  end

  if $bottom = 1
    if $running = 1
      let stop_edge = now + $t_edge
      let fall = now
      let fall_edge = fall + $t_edge
      let change = now + 5*$t_edge
      let on = now + $t_gap
      if on lt fall + $t_down - $t_start
        let on = fall + $t_down - $t_start
      end
    else
      let fall = 0
      let change = -1
      let on = now
    end
    let on_edge = on + $t_edge
    let end_bottom = on + $t_start + $t_window
    if end_bottom le $t_last
      if $running = 1
        set en_1 = ( $en_1 $&now $vsup $&stop_edge 0 $&on 0 $&on_edge $vsup )
        set tune_1 = ( $tune_1 $&fall $vmax $&fall_edge 0 )
        let change_edge = change + $t_edge
        let was_0 = $vsup*($code_1 - 2*floor($code_1/2))
        let was_1 = $vsup*floor($code_1/2)
        if $own = 0
          let was_0 = $vsup*($first_code - 2*floor($first_code/2))
          let was_1 = $vsup*floor($first_code/2)
        end
        set code_1_0 = ( $code_1_0 $&change $&was_0 $&change_edge $vsup )
        set code_1_1 = ( $code_1_1 $&change $&was_1 $&change_edge $vsup )
      else
        set en_1 = ( 0 0 $&on 0 $&on_edge $vsup )
      end
      set window_ends = ( $window_ends $&end_bottom )
      set window_bands = ( $window_bands 1 )
      set window_codes = ( $window_codes 3 )
      set window_kinds = ( $window_kinds 0 )
      let now = end_bottom
    else
      echo tune screen $screen: low code 3 at tune 0 waits for the next screen
    end
  end

  let level_0 = $vsup*($code_2 - 2*floor($code_2/2))
  let level_1 = $vsup*floor($code_2/2)
  let stop = now
  set stop = "$&stop"

  reset
  alter @ven_lo[pwl] = [ $en_1 ]
  alter @ven_hi[pwl] = [ $en_2 ]
  alter @vtlo[pwl] = [ $tune_1 ]
  alter @vthi[pwl] = [ $tune_2 ]
  alter @vclo0[pwl] = [ $code_1_0 ]
  alter @vclo1[pwl] = [ $code_1_1 ]
  alter @vchi0[pwl] = [ 0 $&level_0 ]
  alter @vchi1[pwl] = [ 0 $&level_1 ]
  echo tune screen $screen: high code $code_2, window codes $window_codes, ends $window_ends
  tran 2p $stop 0 2p
  write tune_screen_{$screen}.raw $outputs $sources $stress

  * --------------------------------------------------------------------------
  * Frequency in each window, from rising zero crossings of the outputs
  * --------------------------------------------------------------------------
  let times = time
  let last_index = length(times) - 1
  let early = times[0, last_index - 1]
  let late = times[1, last_index]
  set freqs = ( )
  set count = 0
  foreach end $window_ends
    let count = $count + 1
    set count = "$&count"
    if $window_bands[$count] = 1
      let output = v(load_lo_p) - v(load_lo_n)
    else
      let output = v(load_hi_p) - v(load_hi_n)
    end
    let before = output[0, last_index - 1]
    let after = output[1, last_index]
    let change = after - before
    let cross = early - before*(late - early)/(change + (change eq 0))
    let from = $end - $t_window
    let rise = (before le 0) and (after gt 0) and (early ge from) and (late le $end)
    let number = mean(rise)*length(rise)
    let span = vecmax(cross*rise) - vecmin(cross*rise + (1 - rise))
    let freq = (number ge 8)*(number - 1)/(span*(number ge 2) + (number lt 2))
    if $window_bands[$count] = 1
      let freq = freq*(freq gt 4.0e9)*(freq lt 6.0e9)
    else
      let freq = freq*(freq gt 6.0e9)*(freq lt 8.5e9)
    end
    set freqs = ( $freqs "$&freq" )
  end
  destroy all

  * --------------------------------------------------------------------------
  * Margins and each band's next code
  * --------------------------------------------------------------------------
  * A higher code adds capacitance and lowers both ends, so the code above
  * helps the lower edge and the code below the upper one. A band is
  * bracketed once the code it wants is screened or lies outside 0 to 3.
  * A tone outside the band's search range (a high core alone at 5.7 GHz at
  * ff_cold, code 2, tune 0) or none at all counts as missing, and a missing
  * tone ends the band's screens once another code has been screened.
  foreach band 1 2
    if $band = 1
      set code = $code_1
      set done = $done_1
      set codes = ( $codes_1 )
      set lows = ( $lows_1 )
      set highs = ( $highs_1 )
      set edge_low = $bottom_1
      set edge_high = $top_1
    else
      set code = $code_2
      set done = $done_2
      set codes = ( $codes_2 )
      set lows = ( $lows_2 )
      set highs = ( $highs_2 )
      set edge_low = $bottom_2
      set edge_high = $top_2
    end
    set low = 0
    set high = 0
    set count = 0
    foreach end $window_ends
      let count = $count + 1
      set count = "$&count"
      if ($window_bands[$count] = 1) and ($window_codes[$count] = 0) and ($window_kinds[$count] = 1) and ($freqs[$count] gt 0)
        set have_top = 1
      end
      if ($window_bands[$count] = 1) and ($window_codes[$count] = 3) and ($window_kinds[$count] = 0) and ($freqs[$count] gt 0)
        set have_bottom = 1
      end
      if ($window_bands[$count] = $band) and ($window_codes[$count] = $code)
        if $window_kinds[$count] = 0
          set low = $freqs[$count]
        else
          set high = $freqs[$count]
        end
      end
    end
    set screened = 1
    if $done = 1
      set screened = 0
    end
    if ($band = 1) and ($own = 0)
      set screened = 0
    end
    if $screened = 1
      let below = -1e12
      let above = -1e12
      if ($low gt 0) and ($high gt 0)
        let lowest = $low*($low le $high) + $high*($low gt $high)
        let highest = $low + $high - lowest
        let below = ($edge_low - lowest)/1e6
        let above = (highest - $edge_high)/1e6
      end
      echo tune screen $screen band $band code $code: $low to $high Hz, margins $&below MHz below and $&above MHz above
      set codes = ( $codes $code )
      set lows = ( $lows "$&below" )
      set highs = ( $highs "$&above" )
      let wanted = $code + 1 - 2*(above lt below)
      set bracketed = 0
      if (wanted lt 0) or (wanted gt 3)
        set bracketed = 1
      end
      if (below lt -1e11) and ($#codes gt 1)
        set bracketed = 1
      end
      if (below lt -1e11) and ($#codes = 1)
        let wanted = $code - 1 + 2*($code eq 0)
      end
      foreach other $codes
        if $other = $&wanted
          set bracketed = 1
        end
      end
      set codes_{$band} = ( $codes )
      set lows_{$band} = ( $lows )
      set highs_{$band} = ( $highs )
      if $bracketed = 1
        set done_{$band} = 1
      else
        set next_{$band} = "$&wanted"
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Best pair
* ----------------------------------------------------------------------------
* Each band's best screened code, the smaller of its two margins the
* largest, the lower code on a tie
foreach band 1 2
  if $band = 1
    set codes = ( $codes_1 )
    set lows = ( $lows_1 )
    set highs = ( $highs_1 )
    set edge_low = $bottom_1
    set edge_high = $top_1
  else
    set codes = ( $codes_2 )
    set lows = ( $lows_2 )
    set highs = ( $highs_2 )
    set edge_low = $bottom_2
    set edge_high = $top_2
  end
  set best = $codes[1]
  set best_low = $lows[1]
  set best_high = $highs[1]
  let best_margin = -1e13
  set count = 0
  foreach code $codes
    let count = $count + 1
    set count = "$&count"
    let margin = $lows[$count]
    if $highs[$count] lt margin
      let margin = $highs[$count]
    end
    if (margin gt best_margin) or ((margin eq best_margin) and ($code lt $best))
      let best_margin = margin
      set best = $code
      set best_low = $lows[$count]
      set best_high = $highs[$count]
    end
  end

  * In-band set point, aimed at the band's centre. Between the code's ends
  * the tone is taken to follow 1 - exp(-v/0.35 V), the varactor's shape at
  * tt, where 0.6 V put both tones of pair (1, 1) 85% of the way up and the
  * low one 48 MHz over its band (tune bench, schematic). A code with a
  * missing tone gets mid-range.
  let set_point = $vmax/2
  if $best_low gt -1e11
    let start = $edge_low - $best_low*1e6
    let range = $edge_high + $best_high*1e6 - start
    let share = (($edge_low + $edge_high)/2 - start)/range
    let share = share*(share gt 0.05) + 0.05*(share le 0.05)
    let share = share*(share lt 0.95) + 0.95*(share ge 0.95)
    let set_point = -0.35*ln(1 - share*(1 - exp(-$vmax/0.35)))
  end
  set best_{$band} = $best
  set above_{$band} = $best_high
  set point_{$band} = "$&set_point"
end
echo tune best pair lo $best_1 hi $best_2, set points $point_1 and $point_2 V

let lo0 = $vsup*($best_1 - 2*floor($best_1/2))
let lo1 = $vsup*floor($best_1/2)
let hi0 = $vsup*($best_2 - 2*floor($best_2/2))
let hi1 = $vsup*floor($best_2/2)

* ----------------------------------------------------------------------------
* Best pair, concurrent
* ----------------------------------------------------------------------------
* Both enables from off at the set points, then both tunes up, then the high
* tune down while the high band is stopped, then the low tune down while the
* low band is stopped, then the high tune up.
let on = $t_en
let end_set = on + $t_both + $t_set
let end_top = end_set + $t_up + $t_window
let hi_restart = end_top + $t_gap
let end_hi_down = end_top + $t_down + $t_window
let lo_restart = end_hi_down + $t_gap
let end_both_down = end_hi_down + $t_down + $t_window
let end_cross = end_both_down + $t_up + $t_window
let on_edge = on + $t_edge
let set_edge = end_set + $t_edge
let top_edge = end_top + $t_edge
let hi_restart_edge = hi_restart + $t_edge
let hi_down_edge = end_hi_down + $t_edge
let lo_restart_edge = lo_restart + $t_edge
let cross_edge = end_both_down + $t_edge
set stop = "$&end_cross"

reset
alter @ven_lo[pwl] = [ 0 0 $&on 0 $&on_edge $vsup $&end_hi_down $vsup $&hi_down_edge 0
+ $&lo_restart 0 $&lo_restart_edge $vsup ]
alter @ven_hi[pwl] = [ 0 0 $&on 0 $&on_edge $vsup $&end_top $vsup $&top_edge 0
+ $&hi_restart 0 $&hi_restart_edge $vsup ]
alter @vtlo[pwl] = [ 0 $point_1 $&end_set $point_1 $&set_edge $vmax $&end_hi_down $vmax
+ $&hi_down_edge 0 ]
alter @vthi[pwl] = [ 0 $point_2 $&end_set $point_2 $&set_edge $vmax $&end_top $vmax $&top_edge 0
+ $&end_both_down 0 $&cross_edge $vmax ]
alter @vclo0[pwl] = [ 0 $&lo0 ]
alter @vclo1[pwl] = [ 0 $&lo1 ]
alter @vchi0[pwl] = [ 0 $&hi0 ]
alter @vchi1[pwl] = [ 0 $&hi1 ]
echo tune concurrent run: lo code $best_1, hi code $best_2, to $stop s
tran 2p $stop 0 2p
write tune_con_1.raw $outputs $sources $stress
destroy all

* ----------------------------------------------------------------------------
* High cover pair, concurrent
* ----------------------------------------------------------------------------
* The two tones compete when close: with vtune_lo at its top over 5.3 GHz
* and vtune_hi at 0 the high tone of the best pair can stop (5.40 with
* 6.6 GHz at tt, tune bench, schematic). The high cover takes the low code
* that suits it, the best one's neighbour above when the best low code
* alone ends above the band (its margin above, from the screens), so that
* the low tone's top sits lower. The pair starts from off at both tunes 0,
* then the high tune rises, then the low tune, then the high tune falls
* while the high band is stopped, which adds the high band to the running
* low band at the closest corner as in the run before. The codes stay as
* set from the start.
if ($above_1 gt 0) and ($best_1 lt 3)
  let cover_code = $best_1 + 1
  set cover_1 = "$&cover_code"
  let lo0 = $vsup*($cover_1 - 2*floor($cover_1/2))
  let lo1 = $vsup*floor($cover_1/2)
  let hi0 = $vsup*($best_2 - 2*floor($best_2/2))
  let hi1 = $vsup*floor($best_2/2)

  let on = $t_en
  let end_low = on + $t_both + $t_window
  let end_hi_up = end_low + $t_up + $t_window
  let end_top = end_hi_up + $t_up + $t_window
  let hi_restart = end_top + $t_gap
  let end_hi_down = end_top + $t_down + $t_window
  let on_edge = on + $t_edge
  let low_edge = end_low + $t_edge
  let hi_up_edge = end_hi_up + $t_edge
  let top_edge = end_top + $t_edge
  let hi_restart_edge = hi_restart + $t_edge
  set stop = "$&end_hi_down"

  reset
  alter @ven_lo[pwl] = [ 0 0 $&on 0 $&on_edge $vsup ]
  alter @ven_hi[pwl] = [ 0 0 $&on 0 $&on_edge $vsup $&end_top $vsup $&top_edge 0
+ $&hi_restart 0 $&hi_restart_edge $vsup ]
  alter @vtlo[pwl] = [ 0 0 $&end_hi_up 0 $&hi_up_edge $vmax ]
  alter @vthi[pwl] = [ 0 0 $&end_low 0 $&low_edge $vmax $&end_top $vmax $&top_edge 0 ]
  alter @vclo0[pwl] = [ 0 $&lo0 ]
  alter @vclo1[pwl] = [ 0 $&lo1 ]
  alter @vchi0[pwl] = [ 0 $&hi0 ]
  alter @vchi1[pwl] = [ 0 $&hi1 ]
  echo tune high cover run: lo code $cover_1 beside hi code $best_2, best lo code $best_1 ends $above_1 MHz above the band, to $stop s
  tran 2p $stop 0 2p
  write tune_con_2.raw $outputs $sources $stress
  destroy all
else
  echo tune high cover run skipped: best lo code $best_1 ends $above_1 MHz above the band
end
.endc
.end
