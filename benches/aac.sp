* ----------------------------------------------------------------------------
* aac.sp  ibias step with both bands running at mid-tune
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
* t_stop (.control). The steps at the hardest corner run in the hard bench.
.param t_en=1n t_edge=100p t_up=50n t_down=71n t_ramp=200p i_step=10u

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ven_hi en_hi_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})

* step of the host's generator, in parallel with its 100 uA and 1 Mohm
istep 0 ibias pwl(0 0 {t_up} 0 {t_up+t_ramp} {i_step} {t_down} {i_step} {t_down+t_ramp} 0)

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
set trim = ( v(xdut.xaaclo.vf) v(xdut.xaaclo.vtop) v(xdut.xaaclo.vfloor)
+ v(xdut.xaachi.vf) v(xdut.xaachi.vtop) v(xdut.xaachi.vfloor) )

* ----------------------------------------------------------------------------
* Step at mid-tune
* ----------------------------------------------------------------------------
tran 2p $t_stop 0 2p
write aac_mid.raw $outputs $sources $trim
destroy all
.endc
.end
