* ----------------------------------------------------------------------------
* tune.sp  coarse codes against the tune range, concurrent and single-band
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp

.param vdd=1.2 vtune_max=1.2
.param code_lo=2 code_hi=2

* ============================================================================
* Segment timing
* ============================================================================
* Each segment settles, then holds still for one measure window at its end.
* A fall of a tune pin to 0 V gets the long settle, because the well's
* capacitance behind the 1 kohm DAC and the steep end of the varactor leave
* the tone tens of MHz high for the first 10 ns.
.param t_en=1n t_edge=100p t_window=3n
.param t_start=14n t_up=10n t_down=22n t_enable=6n t_swap=14n

.param s1={t_en+t_start+t_window}
.param s2={s1+t_up+t_window}
.param s3={s2+t_up+t_window}
.param s4={s3+t_down+t_window}
.param s5={s4+t_enable+t_window}
.param s6={s5+t_down+t_window}
.param s7={s6+t_swap+t_window}

* ============================================================================
* Stimulus
* ============================================================================
* segment   lo    hi    vtune_lo   vtune_hi   ends
* 1         on    on    0          0          s1
* 2         on    on    0          max        s2
* 3         on    on    max        max        s3
* 4         on    on    max        0          s4
* 5         on    off   max        0          s5
* 6         on    off   0          0          s6
* 7         off   on    0          0          s7
* 8         off   on    0          max        133 ns
ven_lo en_lo_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {s6} {vdd} {s6+t_edge} 0)
ven_hi en_hi_s 0 pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd} {s4} {vdd} {s4+t_edge} 0
+                    {s6} 0 {s6+t_edge} {vdd})

vtlo vtune_lo_s 0 pwl(0 0 {s2} 0 {s2+t_edge} {vtune_max} {s5} {vtune_max} {s5+t_edge} 0)
vthi vtune_hi_s 0 pwl(0 0 {s1} 0 {s1+t_edge} {vtune_max} {s3} {vtune_max} {s3+t_edge} 0
+                     {s7} 0 {s7+t_edge} {vtune_max})

* coarse code k is cb1 cb0 in binary
vclo0 cb_lo0_s 0 {vdd*(code_lo-2*floor(code_lo/2))}
vclo1 cb_lo1_s 0 {vdd*floor(code_lo/2)}
vchi0 cb_hi0_s 0 {vdd*(code_hi-2*floor(code_hi/2))}
vchi1 cb_hi1_s 0 {vdd*floor(code_hi/2)}

* ============================================================================
* Runs
* ============================================================================
* Each low code with the high code nominal, then each other high code with
* the low code nominal, one raw file a run.
.control
set num_threads=1
option method=gear reltol=1e-4

set outputs = ( v(load_lo_p) v(load_lo_n) v(load_hi_p) v(load_hi_n) )
set sources = ( v(en_lo_s) v(en_hi_s) v(vtune_lo_s) v(vtune_hi_s) )
set stress = ( v(xdut.dlo_p) v(xdut.dlo_n) v(xdut.glo_p) v(xdut.glo_n) v(xdut.xlo.tail)
+ v(xdut.xlo.vgate_p) v(xdut.xlo.vgate_n) v(vtune_lo) v(cb_lo0) v(cb_lo1)
+ v(xdut.xlo.b0_p) v(xdut.xlo.b0_n) v(xdut.xlo.b1_p) v(xdut.xlo.b1_n) v(xdut.ntail_lo)
+ v(xdut.dhi_p) v(xdut.dhi_n) v(xdut.ghi_p) v(xdut.ghi_n) v(xdut.xhi.tail)
+ v(xdut.xhi.vgate_p) v(xdut.xhi.vgate_n) v(vtune_hi) v(cb_hi0) v(cb_hi1)
+ v(xdut.xhi.b0_p) v(xdut.xhi.b0_n) v(xdut.xhi.b1_p) v(xdut.xhi.b1_n) v(xdut.ntail_hi) )

foreach code 0 1 2 3
  alterparam code_lo = $code
  alterparam code_hi = 2
  reset
  tran 2p 133n 0 2p
  write tune_lo{$code}_hi2.raw $outputs $sources $stress
  destroy all
end

foreach code 0 1 3
  alterparam code_lo = 2
  alterparam code_hi = $code
  reset
  tran 2p 133n 0 2p
  write tune_lo2_hi{$code}.raw $outputs $sources $stress
  destroy all
end
.endc
.end
