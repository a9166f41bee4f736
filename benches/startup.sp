* ----------------------------------------------------------------------------
* startup.sp  enable sequences at mid-tune, no initial condition
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.param vdd=1.2
.param order=2
.param code_lo=2 code_hi=2 tune_lo=0.6 tune_hi=0.6

* ============================================================================
* Sequence timing
* ============================================================================
* order   sequence     en_lo rises   en_hi rises   record ends
* 0       lo_then_hi   t_en          t_add         t_add + t_after
* 1       hi_then_lo   t_add         t_en          t_add + t_after
* 2       both         t_en          t_en          t_en + t_after
*
* Each span after an edge outlasts the 20 ns start-up limit by a few ns, so
* a tone that never settles is timed past the limit.
.param t_en=1n t_add=24n t_after=23n t_edge=100p
.param t_lo={order==1 ? t_add : t_en}
.param t_hi={order==0 ? t_add : t_en}

* ============================================================================
* Stimulus
* ============================================================================
ven_lo en_lo_s 0 pwl(0 0 {t_lo} 0 {t_lo+t_edge} {vdd})
ven_hi en_hi_s 0 pwl(0 0 {t_hi} 0 {t_hi+t_edge} {vdd})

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

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) v(vtune_lo_s) v(vtune_hi_s) v(cb_lo0_s) v(cb_lo1_s)
+ v(cb_hi0_s) v(cb_hi1_s) )
set stress = ( v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n) v(xdut.xlo.tail)
+ v(xdut.xlo.vgate_p) v(xdut.xlo.vgate_n) v(vtune_lo) v(cb_lo0) v(cb_lo1)
+ v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n) v(xdut.ntail_lo)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n) v(xdut.xhi.tail)
+ v(xdut.xhi.vgate_p) v(xdut.xhi.vgate_n) v(vtune_hi) v(cb_hi0) v(cb_hi1)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) v(xdut.ntail_hi) )
set sequences = ( lo_then_hi hi_then_lo both )

foreach order 0 1 2
  alterparam order = $order
  reset
  if $order = 2
    tran 2p 24n 0 2p
  else
    tran 2p 47n 0 2p
  end
  let index = $order + 1
  write startup_mid_{$sequences[$&index]}.raw $outputs $sources $stress
  destroy all
end
.endc
.end
