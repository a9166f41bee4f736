* ----------------------------------------------------------------------------
* hard_search.sp  stimulus and tune search at the hardest corner
* ----------------------------------------------------------------------------
.param vdd=1.2 vtune_max=1.2
.param order=2
.param code_lo=2 code_hi=2 tune_lo=0.6 tune_hi=0.6

* ============================================================================
* Sequence timing
* ============================================================================
* order   sequence     en_lo rises   en_hi rises   ibias steps       record ends
* 0       lo_then_hi   t_en          t_add         t_up and t_down   t_stop
* 1       hi_then_lo   t_add         t_en          none              t_add + t_after
* 2       both         t_en          t_en          none              look + t_tones
*
* The search runs order 2, and its last run goes on into the record from
* off. Each span after an edge outlasts the 20 ns start-up limit by a few
* ns, so a tone that never settles is timed past the limit. In order 0 the
* host's generator steps from 100 to 110 uA at t_up, once both tones have
* held for a few ns, and back at t_down, with 200 ps edges. Each step is
* judged up to the next edge or t_stop.
.param t_en=1n t_add=24n t_after=23n t_edge=100p
.param t_up=50n t_down=71n t_ramp=200p i_step=10u
.param t_lo={order==1 ? t_add : t_en}
.param t_hi={order==0 ? t_add : t_en}
.param i_top={order==0 ? i_step : 0}

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_lo} 0 {t_lo+t_edge} {vdd})
ven_hi en_hi_s 0 pwl(0 0 {t_hi} 0 {t_hi+t_edge} {vdd})

* step of the host's generator, in parallel with its 100 uA and 1 Mohm
istep 0 ibias pwl(0 0 {t_up} 0 {t_up+t_ramp} {i_top} {t_down} {i_top} {t_down+t_ramp} 0)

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
* Search filters
* ============================================================================
* The search counts each tone's crossings on a band-pass copy of its drain
* pair. At the hardest corner the low tone's share on the high drains comes
* near the high tone itself, and on the bare drains it steers the count, so
* two resonators of Q 5 at each corner edge take the other tone down by
* about 15 dB. They load nothing in the circuit.
.param q_search=5 c_search=1p
.param w_lo={2*3.141593*5.3e9} w_hi={2*3.141593*6.6e9}
.param r_lo={q_search/(w_lo*c_search)} l_lo={1/(w_lo*w_lo*c_search)}
.param r_hi={q_search/(w_hi*c_search)} l_hi={1/(w_hi*w_hi*c_search)}
bflo1 0 flo1 i={1/r_lo}*(v(xdut.dlo_p)-v(xdut.dlo_n))
rflo1 flo1 0 {r_lo}
lflo1 flo1 0 {l_lo}
cflo1 flo1 0 {c_search}
bflo2 0 flo2 i={1/r_lo}*v(flo1)
rflo2 flo2 0 {r_lo}
lflo2 flo2 0 {l_lo}
cflo2 flo2 0 {c_search}
bfhi1 0 fhi1 i={1/r_hi}*(v(xdut.dhi_p)-v(xdut.dhi_n))
rfhi1 fhi1 0 {r_hi}
lfhi1 fhi1 0 {l_hi}
cfhi1 fhi1 0 {c_search}
bfhi2 0 fhi2 i={1/r_hi}*v(fhi1)
rfhi2 fhi2 0 {r_hi}
lfhi2 fhi2 0 {l_hi}
cfhi2 fhi2 0 {c_search}


* ============================================================================
* Search
* ============================================================================
* The search leaves its point in best_code and best_tune of the const plot,
* and its last run in $run when that run found the corner or came nearest.
* found is 1 when the run's look at the record's end still held both tones
* near, and continued is 1 when the run already reaches the record's end.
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
set trim = ( v(xdut.xaaclo.vf) v(xdut.xaaclo.vtop) v(xdut.xaaclo.vfloor)
+ v(xdut.xaachi.vf) v(xdut.xaachi.vtop) v(xdut.xaachi.vfloor) )
set sequences = ( lo_then_hi hi_then_lo both )

op
let value = v(tune_max)
set vmax = "$&value"
destroy all

* ----------------------------------------------------------------------------
* Hardest corner and first guess
* ----------------------------------------------------------------------------
* The first guess lies near the point found at tt on the extracted cores,
* and the code spacings are those of tt.
set corners       = ( lo5p3_hi6p6 )
set edges_lo      = ( 5.3e9 )
set edges_hi      = ( 6.6e9 )
set above_lo      = ( 1 )
set above_hi      = ( 0 )
set guess_code_lo = ( 0 )
set guess_tune_lo = ( 0.55 )
set guess_code_hi = ( 2 )
set guess_tune_hi = ( 0.3 )

* ----------------------------------------------------------------------------
* Search limits
* ----------------------------------------------------------------------------
* Each search run starts both bands from off and stops at a look, which
* counts the rising zero crossings of each filtered drain pair over the
* last t_count. A tone is missing when either half of that span holds fewer
* than five crossings or less than 0.1 V of swing on the drains, when the
* halves differ by more than 2% or when it lies outside its band. It is still when its halves
* differ by less than still_swing in swing and still_freq in frequency.
* A run whose tones are missing or not yet still goes on to the next look,
* up to look_last. A tone near_min to near_max past its corner edge is
* near, and a run with both tones near goes on to the record's end, where
* a second look must find them near again, because the tones still pull
* with amplitude after the first one.
set look_first  = 16e-9
set look_next   = 4e-9
set look_last   = 28e-9
set t_count     = 4e-9
set t_tones     = 20e-9
set still_swing = 0.03
set still_freq  = 5e6
set steps       = 5
set aim         = 25e6
set near_min    = 10e6
set near_max    = 50e6
compose band_low  values 4.0e9 6.0e9
compose band_high values 6.0e9 8.5e9

* ----------------------------------------------------------------------------
* Steps of the search
* ----------------------------------------------------------------------------
alterparam order = 2
set corner = 1
setplot const
compose edge      values $edges_lo[$corner] $edges_hi[$corner]
compose above     values $above_lo[$corner] $above_hi[$corner]
let sense = 2*above - 1
compose code      values $guess_code_lo[$corner] $guess_code_hi[$corner]
compose tune      values $guess_tune_lo[$corner] $guess_tune_hi[$corner]
compose spacing   values 0.2e9 0.25e9
compose good      values 0 0
compose good_code values 0 0
compose good_tune values 0 0
compose good_freq values 0 0
compose blocked   values 0 0
compose pair_code values 0 0
compose pair_tune values 0 0
let paired = 0
compose best_code values $guess_code_lo[$corner] $guess_code_hi[$corner]
compose best_tune values $guess_tune_lo[$corner] $guess_tune_hi[$corner]
let best_score = 1e12
let best_look = $look_first
let best_step = 0
let best_continued = 0
let found = 0
let continued = 0
let step = 0

while step lt $steps
  setplot const
  let value = code[0]
  alterparam code_lo = $&value
  let value = code[1]
  alterparam code_hi = $&value
  let value = tune[0]
  alterparam tune_lo = $&value
  let value = tune[1]
  alterparam tune_hi = $&value
  let continued = 0
  reset
  delete all
  set look = $look_first
  set first_look = $look_first
  stop when time > $look
  tran 2p 60n 0 2p
  set run = $curplot

  * ------------------------------------------------------------------
  * Looks at the running tones
  * ------------------------------------------------------------------
  set looking = 1
  while $looking
    let times = time
    let last_index = length(times) - 1
    let early = times[0, last_index - 1]
    let late = times[1, last_index]
    let from = $look - $t_count
    let middle = $look - $t_count/2
    foreach band lo hi
      let drain = v(xdut.d{$band}_p) - v(xdut.d{$band}_n)
      let filtered = v(f{$band}2)
      let before = filtered[0, last_index - 1]
      let after = filtered[1, last_index]
      let change = after - before
      let cross = early - before*(late - early)/(change + (change eq 0))
      let rise = (before le 0) and (after gt 0) and (early ge from)
      let rise_a = rise and (early lt middle)
      let rise_b = rise and (early ge middle)
      let count = mean(rise)*length(rise)
      let count_a = mean(rise_a)*length(rise_a)
      let count_b = mean(rise_b)*length(rise_b)
      let span = vecmax(cross*rise) - vecmin(cross*rise + (1 - rise))
      let span_a = vecmax(cross*rise_a) - vecmin(cross*rise_a + (1 - rise_a))
      let span_b = vecmax(cross*rise_b) - vecmin(cross*rise_b + (1 - rise_b))
      let {$band}_freq = (count - 1)/(span + (count lt 2))
      let freq_a = (count_a - 1)/(span_a + (count_a lt 2))
      let freq_b = (count_b - 1)/(span_b + (count_b lt 2))
      let swing_a = vecmax(abs(drain)*(times ge from)*(times lt middle))
      let swing_b = vecmax(abs(drain)*(times ge middle))
      let {$band}_tone = (count_a ge 5) and (count_b ge 5) and (swing_a ge 0.1)
      let {$band}_tone = {$band}_tone and (swing_b ge 0.1) and (abs(freq_a - freq_b) lt 0.02*freq_b)
      let {$band}_still = (abs(swing_a - swing_b) lt $still_swing*swing_b)
      let {$band}_still = {$band}_still and (abs(freq_a - freq_b) lt $still_freq)
    end
    setplot const
    compose freq values {$run}.lo_freq {$run}.hi_freq
    compose tone values {$run}.lo_tone {$run}.hi_tone
    compose still values {$run}.lo_still {$run}.hi_still
    let tone = tone and (freq gt band_low) and (freq lt band_high)
    let margin = sense*(freq - edge)
    let near = tone and (margin ge $near_min) and (margin le $near_max)
    let more = $look + $look_next
    if continued gt 0.5
      set looking = 0
    else
      if (vecmin(tone*still) gt 0.5) or (more gt $look_last + 1e-12)
        if vecmin(near) gt 0.5
          echo search $corners[$corner] near code $&code tune $&tune freq $&freq look $look
          let continued = 1
          set first_look = $look
          let record_end = $look + $t_tones
          set look = "$&record_end"
          setplot $run
          delete all
          stop when time > $look
          resume
        else
          set looking = 0
        end
      else
        set look = "$&more"
        set first_look = $look
        setplot $run
        delete all
        stop when time > $look
        resume
      end
    end
  end

  * ------------------------------------------------------------------
  * Step of each band
  * ------------------------------------------------------------------
  * A point at or beyond the corner in both bands scores ahead of any
  * point short of it, however near, because the corner rows ask for
  * the tones at or beyond the corner.
  * A band with a tone follows the secant towards its aim, and a tune
  * beyond the DAC's range takes the next code towards it. The varactor
  * is steep near 0 V and flat near the top, so a secant far from that
  * prior is taken for noise. A band that lost its tone goes halfway back
  * to its last point with one, and a code change that lost it is not
  * tried again.
  let step = step + 1
  let distance = ($near_min - margin)*(margin lt $near_min) + (margin - $near_max)*(margin gt $near_max)
  let score = vecmax(distance*tone) + 1e9*(2 - tone[0] - tone[1]) + 5e8*(vecmin(margin) lt 0)
  echo search $corners[$corner] step $&step code $&code tune $&tune freq $&freq tone $&tone look $look
  if score lt best_score
    let best_score = score
    let best_code = code
    let best_tune = tune
    let best_look = $first_look
    let best_step = step
    let best_continued = continued
  end
  if vecmin(near) gt 0.5
    let found = 1
    let step = $steps
  else
    let same = good and tone and (good_code eq code) and (abs(tune - good_tune) gt 0.05)
    let measured = (freq - good_freq)/(tune - good_tune + (same lt 0.5))
    let prior = 1.4e9*exp(-(tune + good_tune*same)/(0.45*(1 + same))) + 0.1e9
    let fit = same and (measured gt prior/2.5) and (measured lt prior*2.5)
    let slope = measured*fit + prior*(1 - fit)
    let moved = good and tone and (good_code ne code)
    let shift = (freq - good_freq - slope*(tune - good_tune))*(good_code - code)
    let fit = moved and (shift gt 0.1e9) and (shift lt 0.8e9)
    let spacing = shift*fit + spacing*(1 - fit)
    let lost = good and (1 - tone) and (good_code ne code)
    let blocked = blocked or lost

    * Only the low band changes code where both would, so that a lost tone
    * tells which change lost it.
    let estimate = tune + (edge + sense*$aim - freq)/slope
    let faster = (estimate gt $vmax) and (code gt 0) and (1 - blocked)
    let slower = (estimate lt 0) and (code lt 3) and (1 - blocked)
    let change = faster + slower
    let allowed = 1 - change[0]*change[1]*(vector(2) eq 1)
    let faster = faster*allowed
    let slower = slower*allowed
    let estimate = estimate + spacing/slope*(slower - faster)
    let next_code = code + slower - faster
    let rail = $vmax*(good_code gt code)
    let back_tune = (tune + good_tune)/2*(good_code eq code) + (good_tune + rail)/2*(good_code ne code)
    let back_tune = back_tune*good + (tune + 0.6)/2*(1 - good)
    let back_code = good_code*good + 2*(1 - good)
    let next_tune = estimate*tone + back_tune*(1 - tone)
    let next_code = next_code*tone + back_code*(1 - tone)

    * A tone lost after a step usually follows the other band's move, so
    * both bands go halfway back to the last point that held both tones.
    let both = tone[0]*tone[1]
    let back_both = paired*(1 - both)
    let pair_back = (tune + pair_tune)/2*(pair_code eq code) + pair_tune*(pair_code ne code)
    let next_tune = next_tune*(1 - back_both) + pair_back*back_both
    let next_code = next_code*(1 - back_both) + pair_code*back_both
    let pair_code = code*both + pair_code*(1 - both)
    let pair_tune = tune*both + pair_tune*(1 - both)
    let paired = paired or both

    let next_tune = next_tune*(next_tune gt 0)
    let next_tune = next_tune - (next_tune - $vmax)*(next_tune gt $vmax)
    let good = good or tone
    let good_code = code*tone + good_code*(1 - tone)
    let good_tune = tune*tone + good_tune*(1 - tone)
    let good_freq = freq*tone + good_freq*(1 - tone)
    let code = next_code
    let tune = next_tune
  end
  if (found = 0) and (step lt $steps)
    destroy $run
  end
end
.endc
