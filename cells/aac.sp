* ----------------------------------------------------------------------------
* aac.sp  amplitude loop, mean-square detector and held start
* ----------------------------------------------------------------------------
* The loop filter vf sets the trim current into the band's tail line, higher
* vf giving more tail current. vtop, vfloor and vstart are the vf levels at
* which the trim gives its top, floor and start currents.

.subckt aac d_p d_n ntail vamp en other tone vdd vss

* ============================================================================
* Threshold line and replica
* ============================================================================
* vminus sits near threshold, so the detector's standing current is well
* under half its reading at the target. Its capacitor keeps the detector
* gates' RF off the levels below.
xr1   vamp vminus vss rppd w=1e-6 l=20e-6 m=1 b=0
xm1   vminus vminus vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xc6   vminus vss cap_cmim w=8e-6 l=8e-6 m=1
xm6   rep vamp   vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm7   rep vminus vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ============================================================================
* Square-law detector
* ============================================================================
* coupling only, no divider, so the gates see about 0.8 of the drain swing
xc1   d_p gdp cap_cmim w=6.3e-6 l=6.3e-6 m=1
xc2   d_n gdn cap_cmim w=6.3e-6 l=6.3e-6 m=1
xr3   gdp vminus vss rppd w=0.5e-6 l=10e-6 m=1 b=0
xr4   gdn vminus vss rppd w=0.5e-6 l=10e-6 m=1 b=0
xm2   det gdp vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm3   det gdn vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ============================================================================
* Mirrors
* ============================================================================
* Both diodes carry 25 uA more than their branch, so that the detector path
* stays fast with no tone. The replica side carries DC only, so its PMOS
* devices are 1 um long for output resistance at the swing of vf.
xm4   det det vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm91  det vminus vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm11  rep rep vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm92  rep vminus vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* detector current to the filter's sink
xm5   nd det vdd vdd sg13_lv_pmos w=6u l=0.3u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm13  nd nd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica current as an NMOS line, for the onset margin
xm12  nr rep vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm14  nr nr vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ============================================================================
* Loop filter
* ============================================================================
* error current rep - det, cut while the filter is held
xm15  sup rep vdd vdd sg13_lv_pmos w=12u l=1u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm16  vf hold sup vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17  sdn nd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm18  vf run sdn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrator and zero
xc3   vf vz cap_cmim w=11.5e-6 l=11.5e-6 m=1
xr5   vz vss vss rppd w=1e-6 l=19e-6 m=1 b=0

* held at vstart until onset or time-out
xm19  vf hold vstart vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm20  vf run  vstart vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Trim
* ============================================================================
* degenerated transconductor, 60 uA at vtop, 1 mA into the tail line
xm21  q vf st vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr6   st vss vss rppd w=1e-6 l=15e-6 m=1 b=0

* sixteen times into the tail line, whose diode takes it four times to the tail
xm22  q q vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm23  ntail q strim vdd sg13_lv_pmos w=64u l=0.3u ng=16 m=1 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xm24  strim en_b vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 m=1 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* ============================================================================
* Levels of vf
* ============================================================================
* each level is a quarter-size copy of the transconductor carrying a quarter
* of its trim current, so vf at that level gives that current
xm25  nb vminus vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm26  nb nb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc7   nb vdd cap_cmim w=8e-6 l=8e-6 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top, 15 uA
xm27  vtop nb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm28  vtop vtop stop vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr7   stop vss vss rppd w=1e-6 l=60e-6 m=1 b=0

* start, 3.9 uA, over the holding level at ff_cold and under it elsewhere
xm29  vstart nb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm30  vstart vstart sstart vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr8   sstart vss vss rppd w=1e-6 l=60e-6 m=1 b=0
xc8   vstart vss cap_cmim w=6e-6 l=6e-6 m=1

* floor, 1.5 uA, fed through the floor clamp's diode
xm32  vfloor vfloor sfloor vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr9   sfloor vss vss rppd w=1e-6 l=60e-6 m=1 b=0

* ============================================================================
* Clamps of vf
* ============================================================================
* each clamp matches a diode that carries 1.5 uA at its level, and is eight
* times wider, so it takes the error current close to that level
xm33  gtop gtop vtop vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm34  gtop vminus vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm35  vss gtop vf vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

xm36  gfl nb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm37  gfl gfl vfloor vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm38  vdd gfl vf vss sg13_lv_nmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ============================================================================
* Onset
* ============================================================================
* Four times the detector current is stored on xm42's gate while the band
* is off, and onset (node tone) is a rise above it by a twentieth of the
* replica diode's current, so the standing current and the other tone's
* share drop out.
xm41  on det vdd vdd sg13_lv_pmos w=24u l=0.3u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm42  on hg vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=1 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xm43  on en_b hg vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc4   hg vss cap_cmim w=5e-6 l=5e-6 m=1
xm44  on nr smargin vss sg13_lv_nmos w=0.8u l=0.5u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm45  smargin en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xm46  on_b on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm47  on_b on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tone = not on_b and en
xm48  tone on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm49  tone en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm50  tone on_b stone vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm51  stone en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Time-out
* ============================================================================
* releases the filter about 6 ns after the enable where no onset is seen
xr10  en tslow vss rppd w=0.5e-6 l=80e-6 m=1 b=0
xc5   tslow vss cap_cmim w=12e-6 l=12e-6 m=1
xm52  tslow_b tslow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm53  tslow_b tslow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* timeout = not tslow_b and en
xm54  timeout tslow_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm55  timeout en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm56  timeout tslow_b stmo vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm57  stmo en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Release latch
* ============================================================================
* hold = nor(tone, timeout, run), run = nor(en_b, hold)
xm58  hold tone    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm59  hold timeout vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm60  hold run     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm61  h1 tone    vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm62  h2 timeout h1  vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm63  hold run   h2  vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xm64  run en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm65  run hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm66  r1 en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm67  run hold r1  vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Raise against the running other tone
* ============================================================================
* While the other tone is detected and this band is held, the tail line gets
* a raise of about 75 uA, cut at onset.
xm68  raise_b other vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm69  raise_b hold  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm70  raise_b en    vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm71  raise_b other r2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm72  r2 hold  r3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm73  r3 en    vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm74  sraise nb vdd vdd sg13_lv_pmos w=96u l=0.5u ng=16 m=1 as=20.04p ad=18.24p ps=114.68u pd=102.08u
xm75  ntail raise_b sraise vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ============================================================================
* Enable
* ============================================================================
xm76  en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm77  en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends aac
