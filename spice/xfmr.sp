* ----------------------------------------------------------------------------
* xfmr.sp  four-winding transformer, lumped coupled-inductor model
* ----------------------------------------------------------------------------
* Each winding is two halves around a centre tap, coupled 0.5 to each other,
* so a winding's differential inductance is three times a half's. A half of one
* winding couples to either half of another by 0.75 of the differential
* coefficient, which gives that coefficient between the differential windings.
* The gate windings run from _n to _p, so g_p moves against d_p.

.subckt xfmr dlo_p dlo_n dlo_c glo_p glo_n glo_c dhi_p dhi_n dhi_c ghi_p ghi_n ghi_c
+ ld_lo=1.0n ld_hi=0.89n beta=1.5 kdd=0.3 kdg=0.65 kgg=0.1 q=12 fq=6e9 clead=20f

* ============================================================================
* Winding values
* ============================================================================
.param ratio = {(beta/kdg)**2}
.param hd_lo = {ld_lo/3}      hd_hi = {ld_hi/3}
.param hg_lo = {ratio*ld_lo/3} hg_hi = {ratio*ld_hi/3}
.param rd_lo = {2*3.141593*fq*ld_lo/(2*q)}       rd_hi = {2*3.141593*fq*ld_hi/(2*q)}
.param rg_lo = {2*3.141593*fq*ratio*ld_lo/(2*q)} rg_hi = {2*3.141593*fq*ratio*ld_hi/(2*q)}

* ============================================================================
* Halves with their series loss
* ============================================================================
* top-metal temperature coefficient, 3.8e-3 per K from 27 C
rdlop dlo_p  dlo_p1 {rd_lo} tc1=3.8e-3
ldlop dlo_p1 dlo_c  {hd_lo}
ldlon dlo_c  dlo_n1 {hd_lo}
rdlon dlo_n1 dlo_n  {rd_lo} tc1=3.8e-3

rglon glo_n  glo_n1 {rg_lo} tc1=3.8e-3
lglon glo_n1 glo_c  {hg_lo}
lglop glo_c  glo_p1 {hg_lo}
rglop glo_p1 glo_p  {rg_lo} tc1=3.8e-3

rdhip dhi_p  dhi_p1 {rd_hi} tc1=3.8e-3
ldhip dhi_p1 dhi_c  {hd_hi}
ldhin dhi_c  dhi_n1 {hd_hi}
rdhin dhi_n1 dhi_n  {rd_hi} tc1=3.8e-3

rghin ghi_n  ghi_n1 {rg_hi} tc1=3.8e-3
lghin ghi_n1 ghi_c  {hg_hi}
lghip ghi_c  ghi_p1 {hg_hi}
rghip ghi_p1 ghi_p  {rg_hi} tc1=3.8e-3

* ============================================================================
* Couplings
* ============================================================================
* halves of one winding
kdlo  ldlop ldlon 0.5
kglo  lglon lglop 0.5
kdhi  ldhip ldhin 0.5
kghi  lghin lghip 0.5

* drain to own gate
kdg1  ldlop lglon {0.75*kdg}
kdg2  ldlop lglop {0.75*kdg}
kdg3  ldlon lglon {0.75*kdg}
kdg4  ldlon lglop {0.75*kdg}
kdg5  ldhip lghin {0.75*kdg}
kdg6  ldhip lghip {0.75*kdg}
kdg7  ldhin lghin {0.75*kdg}
kdg8  ldhin lghip {0.75*kdg}

* drain to drain
kdd1  ldlop ldhip {0.75*kdd}
kdd2  ldlop ldhin {0.75*kdd}
kdd3  ldlon ldhip {0.75*kdd}
kdd4  ldlon ldhin {0.75*kdd}

* gate to gate
kgg1  lglon lghin {0.75*kgg}
kgg2  lglon lghip {0.75*kgg}
kgg3  lglop lghin {0.75*kgg}
kgg4  lglop lghip {0.75*kgg}

* ============================================================================
* Lead capacitance
* ============================================================================
cdlop dlo_p 0 {clead}
cdlon dlo_n 0 {clead}
cdloc dlo_c 0 {clead}
cglop glo_p 0 {clead}
cglon glo_n 0 {clead}
cgloc glo_c 0 {clead}
cdhip dhi_p 0 {clead}
cdhin dhi_n 0 {clead}
cdhic dhi_c 0 {clead}
cghip ghi_p 0 {clead}
cghin ghi_n 0 {clead}
cghic ghi_c 0 {clead}
.ends xfmr
