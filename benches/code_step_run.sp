* ----------------------------------------------------------------------------
* code_step_run.sp  stimulus and runs of the code-step benches
* ----------------------------------------------------------------------------
* Included by code_step_lo.sp and code_step_hi.sp after the circuit and the
* harness. Their band_index picks the band, 1 for low and 2 for high.

.param vdd=1.2 tune=0.6

* ============================================================================
* Stimulus
* ============================================================================
* Enables and codes are rewritten as PWL lists before each run.
ven_lo en_lo_s 0 pwl(0 0 1 0)
ven_hi en_hi_s 0 pwl(0 0 1 0)
vclo0 cb_lo0_s 0 pwl(0 0 1 0)
vclo1 cb_lo1_s 0 pwl(0 0 1 0)
vchi0 cb_hi0_s 0 pwl(0 0 1 0)
vchi1 cb_hi1_s 0 pwl(0 0 1 0)

vtlo vtune_lo_s 0 {tune}
vthi vtune_hi_s 0 {tune}

* supply and the harness's noise step, read back by the runs
vvdd   vdd_level  0 {vdd}
rvdd   vdd_level  0 1meg
vnoise noise_step 0 {ts_noise}
rnoise noise_step 0 1meg

* ============================================================================
* Runs
* ============================================================================
* The band runs alone at code 3 and mid-tune for t_run, with the other band
* off at code 2. Its enable then falls, and t_hold later both of its bits
* turn off (code 0). A bit's switch nodes were held at 0 V and recharge to
* vbank through the rest resistor and the weak pull-up of its inverter.
*
* t_hold is 2 ns because the tank still rings down after the enable falls.
* Bits turned off 0.5 ns after it took the switch nodes to -0.32 V at tt,
* and 1 ns after it to -0.16 V (scratch runs, extracted cores).
*
* The release run leaves the band off and finds the last instant at which
* any of its switch nodes lies under half of vbank, as it stood at the code
* edge. The restart run enables the band again that long after the code
* edge, rounded up to a whole ns, and follows its start for t_after. Both
* bits fall together, so the release run also times codes 3 to 1 and 3 to 2
* (one bit each).
.control
set num_threads=1
option method=gear reltol=1e-4

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) v(cb_lo0_s) v(cb_lo1_s) v(cb_hi0_s) v(cb_hi1_s)
+ v(vtune_lo_s) v(vtune_hi_s) )
set banks = ( v(xdut.vbank) v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) )

set bands = ( lo hi )
set others = ( hi lo )
let value = band_index
set index = "$&value"
set band = $bands[$index]
set other = $others[$index]

* levels read back before the save list narrows what is kept
op
let value = v(vdd_level)
set vsup = "$&value"
let value = v(noise_step)
set noise = "$&value"
destroy all
save $outputs $sources $banks

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
set t_en    = 1e-9
set t_edge  = 100e-12
set t_run   = 20e-9
set t_hold  = 2e-9
set t_rest  = 160e-9
set t_after = 20e-9
set share   = 0.5

let value = $t_en + $t_edge
set on_edge = "$&value"
let value = $t_en + $t_run
set off = "$&value"
let value = $off + $t_edge
set off_edge = "$&value"
let value = $off + $t_hold
set code = "$&value"
let value = $code + $t_edge
set code_edge = "$&value"
let value = $code + $t_rest
set release_stop = "$&value"

* ----------------------------------------------------------------------------
* Release
* ----------------------------------------------------------------------------
* This run steps the harness's tank noise every 1 ns instead of every 10 ps
* and allows 20 ps steps, because the noise's breakpoints would hold the
* stopped band to 1.25 ps steps for the whole recharge. The restart run,
* which the bank-node figures come from, keeps the harness's noise and 2 ps
* steps.
alterparam ts_noise = 1e-9
reset
alter @ven_{$band}[pwl] = [ 0 0 $t_en 0 $on_edge $vsup $off $vsup $off_edge 0 ]
alter @ven_{$other}[pwl] = [ 0 0 ]
alter @vc{$band}0[pwl] = [ 0 $vsup $code $vsup $code_edge 0 ]
alter @vc{$band}1[pwl] = [ 0 $vsup $code $vsup $code_edge 0 ]
alter @vc{$other}0[pwl] = [ 0 0 ]
alter @vc{$other}1[pwl] = [ 0 $vsup ]
echo code_step $band release: code 3 to 0 at $code s and record to $release_stop s
tran 20p $release_stop 0 20p
write code_step_{$band}_release.raw $outputs $sources $banks

* first sample of each node over the level for good after the code edge
let count = length(time)
let before = vecmax((time le $code)*vector(count))
let level = $share*v(xdut.vbank)[before]
let slowest = 0
foreach bit 0 1
  foreach side p n
    let node = v(xdut.x{$band}.b{$bit}_{$side})
    let under = (node lt level)*(time gt $code)
    let last = vecmax(under*vector(count))
    let next = last + 1 - (last eq count - 1)
    let recharge = (time[next] - $code)*(last gt 0)
    echo code_step $band bit $bit $side: over $&level V $&recharge s after the code edge
    if recharge gt slowest
      let slowest = recharge
    end
  end
end
let wait = (floor(slowest*1e9) + 1)*1e-9
set wait = "$&wait"
destroy all

* ----------------------------------------------------------------------------
* Restart
* ----------------------------------------------------------------------------
let value = $code + $wait
set back = "$&value"
let value = $back + $t_edge
set back_edge = "$&value"
let value = $back + $t_after
set restart_stop = "$&value"

alterparam ts_noise = $noise
reset
alter @ven_{$band}[pwl] = [ 0 0 $t_en 0 $on_edge $vsup $off $vsup $off_edge 0
+ $back 0 $back_edge $vsup ]
alter @ven_{$other}[pwl] = [ 0 0 ]
alter @vc{$band}0[pwl] = [ 0 $vsup $code $vsup $code_edge 0 ]
alter @vc{$band}1[pwl] = [ 0 $vsup $code $vsup $code_edge 0 ]
alter @vc{$other}0[pwl] = [ 0 0 ]
alter @vc{$other}1[pwl] = [ 0 $vsup ]
echo code_step $band restart: enable $wait s after the code edge and record to $restart_stop s
tran 2p $restart_stop 0 2p
write code_step_{$band}_restart.raw $outputs $sources $banks
.endc
