* ----------------------------------------------------------------------------
* startup.sp  enable sequences from off, no initial condition
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.param vdd=1.2 vtune_max=1.2
.param order=0 pair=0

* ============================================================================
* Sequence timing
* ============================================================================
* The second edge waits 40 ns, because a band alone still creeps by about 1%
* in 3 ns at 35 ns after its edge (startup bench at tt, schematic). That
* leaves 39 ns for the added band within 80 ns.
*
* order   sequence     en_lo rises   en_hi rises
* 0       lo_then_hi   t_en          t_add
* 1       hi_then_lo   t_add         t_en
* 2       both         t_en          t_en
.param t_en=1n t_add=41n t_edge=100p
.param t_lo={order==1 ? t_add : t_en}
.param t_hi={order==0 ? t_add : t_en}

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_lo} 0 {t_lo+t_edge} {vdd})
ven_hi en_hi_s 0 pwl(0 0 {t_hi} 0 {t_hi+t_edge} {vdd})

* pair 0 at mid-tune, pair 1 with the tanks closest
vtlo vtune_lo_s 0 {pair==0 ? vtune_max/2 : vtune_max}
vthi vtune_hi_s 0 {pair==0 ? vtune_max/2 : 0}

* nominal codes 10 in both bands
vclo0 cb_lo0_s 0 0
vclo1 cb_lo1_s 0 {vdd}
vchi0 cb_hi0_s 0 0
vchi1 cb_hi1_s 0 {vdd}

* ============================================================================
* Runs
* ============================================================================
* Every sequence at both tune pairs, one raw file a run.
.control
set num_threads=1
option method=gear reltol=1e-4

set pairs = ( mid close )
set sequences = ( lo_then_hi hi_then_lo both )

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) )
set stress = ( v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n) v(xdut.xlo.tail)
+ v(xdut.xlo.vgate_p) v(xdut.xlo.vgate_n) v(vtune_lo) v(cb_lo0) v(cb_lo1)
+ v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n) v(xdut.ntail_lo)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n) v(xdut.xhi.tail)
+ v(xdut.xhi.vgate_p) v(xdut.xhi.vgate_n) v(vtune_hi) v(cb_hi0) v(cb_hi1)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) v(xdut.ntail_hi) )

foreach pair 0 1
  foreach order 0 1 2
    alterparam pair = $pair
    alterparam order = $order
    reset
    tran 2p 80n 0 2p
    let ipair = $pair + 1
    let iorder = $order + 1
    write startup_{$pairs[$&ipair]}_{$sequences[$&iorder]}.raw $outputs $sources $stress
    destroy all
  end
end
.endc
.end
