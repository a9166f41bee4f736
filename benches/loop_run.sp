* ----------------------------------------------------------------------------
* loop_run.sp  circuit, gate drive and runs of the loop benches
* ----------------------------------------------------------------------------
* Included by loop.sp, loop_lo.sp and loop_hi.sp after the transformer model
* and any cells that the configuration does not list. Their gate_runs and
* sweep_first to sweep_last pick the gate-loop AC runs and the swept modes.

.param vdd=1.2 vtune_max=1.2
.param aac_lo=0 aac_hi=0
.csparam t_settle=45n

* ============================================================================
* Circuit with both loops opened at the pair gates
* ============================================================================
* The gate windings end on replica cores, whose drains sit on vdd, so each
* winding sees a pair's gate load. The real pairs' gates are driven instead.
* Both bias enables stay high and both amplitude loops run, as they do once
* a band is enabled. The starting tone is small on its own drains, so its
* loop drives that core's tail trim to its top, the current with which an
* added tone starts, while the running tone's loop regulates. Holding the
* starting loop's en low would cut its trim, a state the macro never has
* with its band enabled.
vsup  vreg 0 {vdd}
rsup  vreg vdd 0.2
iref  0 ibias 100u
rref  ibias 0 1meg
ven_lo en_lo 0 {vdd}
ven_hi en_hi 0 {vdd}
vaen_lo aen_lo_s 0 {aac_lo*vdd}
vaen_hi aen_hi_s 0 {aac_hi*vdd}
raen_lo aen_lo_s aen_lo 200
raen_hi aen_hi_s aen_hi 200
vtlo  vtune_lo 0 {vtune_max/2}
vthi  vtune_hi 0 {vtune_max/2}
vclo0 cb_lo0 0 0
vclo1 cb_lo1 0 {vdd}
vchi0 cb_hi0 0 0
vchi1 cb_hi1 0 {vdd}

xbias ibias en_lo en_hi ntail_lo ntail_hi vg_lo vg_hi nbuf_lo nbuf_hi vvar vbank vamp_lo vamp_hi
+     vdd 0 bias
xlo   dlo_p dlo_n drvlo_p drvlo_n vtune_lo vvar vbank cb_lo0 cb_lo1 ntail_lo vdd 0 core_lo
xhi   dhi_p dhi_n drvhi_p drvhi_n vtune_hi vvar vbank cb_hi0 cb_hi1 ntail_hi vdd 0 core_hi
xxfmr dlo_p dlo_n dtap_lo glo_p glo_n vg_lo dhi_p dhi_n dtap_hi ghi_p ghi_n vg_hi xfmr
xrtap_lo dtap_lo vdd 0 rsil w=4e-6 l=8.6e-6
xrtap_hi dtap_hi vdd 0 rsil w=4e-6 l=8.6e-6
xrlo  vdd vdd glo_p glo_n vtune_lo vvar vbank cb_lo0 cb_lo1 ntail_lo vdd 0 core_lo
xrhi  vdd vdd ghi_p ghi_n vtune_hi vvar vbank cb_hi0 cb_hi1 ntail_hi vdd 0 core_hi
xaaclo dlo_p dlo_n ntail_lo vamp_lo aen_lo tone_hi tone_lo vdd 0 aac
xaachi dhi_p dhi_n ntail_hi vamp_hi aen_hi tone_lo tone_hi vdd 0 aac
xbuflo dlo_p dlo_n out_lo_p out_lo_n nbuf_lo vdd 0 buf
xbufhi dhi_p dhi_n out_hi_p out_hi_n nbuf_hi vdd 0 buf
cplp out_lo_p 0 250f
cpln out_lo_n 0 250f
cphp out_hi_p 0 250f
cphn out_hi_n 0 250f
rllp out_lo_p 0 50
rlln out_lo_n 0 50
rlhp out_hi_p 0 50
rlhn out_hi_n 0 50

* ============================================================================
* Two-tone gate drive
* ============================================================================
* mode 0: the low tone at a_small, the high tone swept as b_big and its
* amplitude loop running; mode 1 the other way round. Each tone reaches the other core's gates in the ratio of
* its mode shape from the resonance script (gate over gate, differential).
.param mode=0 a_small=0.05 b_big=0.2 f_lo=5.1e9 f_hi=7.0e9 ac_lo=0 ac_hi=0
.param r_hl=-0.365 r_lh=0.274
.param a_lo={mode==0 ? a_small : b_big}
.param a_hi={mode==0 ? b_big : a_small}

vlop1 slo_p  vg_lo   dc 0 ac {ac_lo/2}  sin(0 {a_lo/2} {f_lo})
vlop2 drvlo_p slo_p  dc 0 sin(0 {r_hl*a_hi/2} {f_hi})
vlon1 slo_n  vg_lo   dc 0 ac {-ac_lo/2} sin(0 {-a_lo/2} {f_lo})
vlon2 drvlo_n slo_n  dc 0 sin(0 {-r_hl*a_hi/2} {f_hi})
vhip1 shi_p  vg_hi   dc 0 ac {ac_hi/2}  sin(0 {a_hi/2} {f_hi})
vhip2 drvhi_p shi_p  dc 0 sin(0 {r_lh*a_lo/2} {f_lo})
vhin1 shi_n  vg_hi   dc 0 ac {-ac_hi/2} sin(0 {-a_hi/2} {f_hi})
vhin2 drvhi_n shi_n  dc 0 sin(0 {-r_lh*a_lo/2} {f_lo})

* ============================================================================
* Runs
* ============================================================================
.control
option method=gear reltol=1e-4

* gate-loop mode, both pairs' gates driven in turn, both loops at start-up
* and then both at the top current that the DC point gives them
if gate_runs
  foreach state 0 1
    alterparam aac_lo=$state
    alterparam aac_hi=$state
    alterparam ac_lo=1
    alterparam ac_hi=0
    reset
    ac lin 721 12e9 30e9
    write gate_{$state}_lo.raw v(glo_p) v(glo_n) v(drvlo_p) v(drvlo_n) v(ghi_p) v(ghi_n) v(drvhi_p) v(drvhi_n)
    alterparam ac_lo=0
    alterparam ac_hi=1
    reset
    ac lin 721 12e9 30e9
    write gate_{$state}_hi.raw v(glo_p) v(glo_n) v(drvlo_p) v(drvlo_n) v(ghi_p) v(ghi_n) v(drvhi_p) v(drvhi_n)
    destroy all
  end
end
alterparam aac_lo=1
alterparam aac_hi=1
alterparam ac_hi=0

* tone frequencies where each small-signal loop has zero phase
alterparam ac_lo=1
reset
ac lin 801 4e9 6.5e9
let loop_lo = (v(glo_p)-v(glo_n))/(v(drvlo_p)-v(drvlo_n))
let phase_lo = cph(loop_lo)
let gain_lo = mag(loop_lo)
meas ac f_lo_zero when phase_lo=0
meas ac gain_lo_small find gain_lo when phase_lo=0
set f_lo_found = $&f_lo_zero
alterparam ac_lo=0
alterparam ac_hi=1
reset
ac lin 801 6e9 8.5e9
let loop_hi = (v(ghi_p)-v(ghi_n))/(v(drvhi_p)-v(drvhi_n))
let phase_hi = cph(loop_hi)
let gain_hi = mag(loop_hi)
meas ac f_hi_zero when phase_hi=0
meas ac gain_hi_small find gain_hi when phase_hi=0
set f_hi_found = $&f_hi_zero
alterparam ac_hi=0
alterparam f_lo=$f_lo_found
alterparam f_hi=$f_hi_found
echo "f_lo_loop_hz = $f_lo_found"
echo "f_hi_loop_hz = $f_hi_found"

* swept tone through its running swing, both amplitude loops still on. At
* ff_cold the running core's loop still rings by about 5% of gain at 30 ns
* and settles by about 40 ns (scratch 60 ns runs, schematic), so each run
* lasts 45 ns and the sweep takes four swings to stay within the bench's
* time.
foreach mode 0 1
  if $mode >= sweep_first and $mode <= sweep_last
    alterparam mode=$mode
    foreach big 0.6 1.0 1.4 1.8
      alterparam b_big=$big
      reset
      tran 2p $&t_settle 0 2p
      write loop_{$mode}_{$big}.raw v(glo_p) v(glo_n) v(drvlo_p) v(drvlo_n) v(ghi_p) v(ghi_n) v(drvhi_p) v(drvhi_n) v(xaaclo.vf) v(xaachi.vf)
      destroy all
    end
  end
end
.endc
