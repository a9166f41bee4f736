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
* Both bands start at t_en. After a start from off the amplitude loops ring
* for up to 45 ns (hardest corner at tt, schematic), so the host's generator
* steps from 100 to 110 uA only at t_up and back at t_down, with 200 ps
* edges. Each step is judged up to the next edge or the record's end at
* t_stop (.control). The search looks at the tones before t_up, so its runs
* are the records' first ns.
.param t_en=1n t_edge=100p t_up=50n t_down=71n t_ramp=200p i_step=10u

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
set t_stop = 99n

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) v(vtune_lo_s) v(vtune_hi_s) v(cb_lo0_s) v(cb_lo1_s)
+ v(cb_hi0_s) v(cb_hi1_s) v(ibias) )

op
let value = v(tune_max)
set vmax = "$&value"
destroy all

* ----------------------------------------------------------------------------
* Step at mid-tune
* ----------------------------------------------------------------------------
tran 2p $t_stop 0 2p
write aac_mid.raw $outputs $sources
destroy all

* ----------------------------------------------------------------------------
* Hardest corner and first guess
* ----------------------------------------------------------------------------
* The first guess and code spacings are those of tt.
set corners       = ( lo5p3_hi6p6 )
set edges_lo      = ( 5.3e9 )
set edges_hi      = ( 6.6e9 )
set above_lo      = ( 1 )
set above_hi      = ( 0 )
set guess_code_lo = ( 1 )
set guess_tune_lo = ( 0.55 )
set guess_code_hi = ( 2 )
set guess_tune_hi = ( 0.35 )

* ----------------------------------------------------------------------------
* Search limits
* ----------------------------------------------------------------------------
* Each search run starts both bands from off and stops at a look, which
* counts the rising zero crossings of each drain over the last t_count. A
* tone is missing when either half of that span holds fewer than five
* crossings or less than 0.1 V of swing, when the halves differ by more
* than 2% or when it lies outside its band, and the run then goes on to the
* next look up to look_last. A tone near_min to near_max past its corner
* edge is near.
set look_first = 20e-9
set look_next  = 4e-9
set look_last  = 24e-9
set t_count    = 6e-9
set steps      = 5
set aim        = 45e6
set near_min   = 10e6
set near_max   = 80e6
compose band_low  values 4.0e9 6.0e9
compose band_high values 6.0e9 8.5e9

foreach corner 1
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
  compose best_code values $guess_code_lo[$corner] $guess_code_hi[$corner]
  compose best_tune values $guess_tune_lo[$corner] $guess_tune_hi[$corner]
  let best_score = 1e12
  let best_look = $look_first
  let best_step = 0
  let found = 0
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
    reset
    delete all
    set look = $look_first
    stop when time > $look
    tran 2p $t_stop 0 2p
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
        let before = drain[0, last_index - 1]
        let after = drain[1, last_index]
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
      end
      setplot const
      compose freq values {$run}.lo_freq {$run}.hi_freq
      compose tone values {$run}.lo_tone {$run}.hi_tone
      let tone = tone and (freq gt band_low) and (freq lt band_high)
      let more = $look + $look_next
      if (vecmin(tone) gt 0.5) or (more gt $look_last + 1e-12)
        set looking = 0
      else
        set look = "$&more"
        setplot $run
        delete all
        stop when time > $look
        resume
      end
    end

    * ------------------------------------------------------------------
    * Step of each band
    * ------------------------------------------------------------------
    * A band with a tone follows the secant towards its aim, and a tune
    * beyond the DAC's range takes the next code towards it. The varactor
    * is steep near 0 V and flat near the top, so a secant far from that
    * prior is taken for noise. A band that lost its tone goes halfway back
    * to its last point with one, and a code change that lost it is not
    * tried again.
    let step = step + 1
    let margin = sense*(freq - edge)
    let near = tone and (margin ge $near_min) and (margin le $near_max)
    let distance = ($near_min - margin)*(margin lt $near_min) + (margin - $near_max)*(margin gt $near_max)
    let score = vecmax(distance*tone) + 1e9*(2 - tone[0] - tone[1])
    echo search $corners[$corner] step $&step code $&code tune $&tune freq $&freq tone $&tone look $look
    if score lt best_score
      let best_score = score
      let best_code = code
      let best_tune = tune
      let best_look = $look
      let best_step = step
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

  * ------------------------------------------------------------------
  * Step at the hardest corner
  * ------------------------------------------------------------------
  * The run with both tones near goes on to the end of the record. Without
  * one, the last run goes on if it came nearest to the corner, and else the
  * nearest point is run again from off.
  setplot const
  let code = best_code
  let tune = best_tune
  if (found = 0) and (best_step lt step)
    destroy $run
    let value = code[0]
    alterparam code_lo = $&value
    let value = code[1]
    alterparam code_hi = $&value
    let value = tune[0]
    alterparam tune_lo = $&value
    let value = tune[1]
    alterparam tune_hi = $&value
    echo search $corners[$corner] nearest code $&code tune $&tune
    reset
    delete all
    tran 2p $t_stop 0 2p
  else
    echo search $corners[$corner] record code $&code tune $&tune near $&found
    setplot $run
    delete all
    resume
  end
  write aac_hard.raw $outputs $sources
  destroy all
end
.endc
.end
