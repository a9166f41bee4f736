* ----------------------------------------------------------------------------
* model_cores.sp  the assembly with port sources in place of the transformer
* ----------------------------------------------------------------------------
* Every winding terminal is held by a source, so each core's drain and gate
* ports can be offset and driven in AC with all that loads them in the
* assembly. Tail lines are held at the transient's levels through 1 H, open
* at the tones, so the amplitude loops still load them as while running.
.include ../spice/slatone.sp
.include harness.sp

* defaults, which the .param lines that the model bench appends replace
.param vtail_lo=0.45 vtail_hi=0.45 vcm_lo=1.15 vcm_hi=1.15
.param vtune_lo=0.6 vtune_hi=0.6 code_lo=2 code_hi=2

* ============================================================================
* Port sources
* ============================================================================
* drains about their common mode, gates about their bias line, taps left on
* the assembly's own rails
.subckt xfmr dlo_p dlo_n dlo_c glo_p glo_n glo_c dhi_p dhi_n dhi_c ghi_p ghi_n ghi_c
vdlop dlo_p 0 dc {vcm_lo} ac 0
vdlon dlo_n 0 dc {vcm_lo} ac 0
vglop glo_p glo_c dc 0 ac 0
vglon glo_n glo_c dc 0 ac 0
vdhip dhi_p 0 dc {vcm_hi} ac 0
vdhin dhi_n 0 dc {vcm_hi} ac 0
vghip ghi_p ghi_c dc 0 ac 0
vghin ghi_n ghi_c dc 0 ac 0
.ends xfmr

* ============================================================================
* Pins
* ============================================================================
ven_lo en_lo_s 0 {vdd}
ven_hi en_hi_s 0 {vdd}
vtlo  vtune_lo_s 0 {vtune_lo}
vthi  vtune_hi_s 0 {vtune_hi}
vclo0 cb_lo0_s 0 {vdd*(code_lo - 2*floor(code_lo/2))}
vclo1 cb_lo1_s 0 {vdd*floor(code_lo/2)}
vchi0 cb_hi0_s 0 {vdd*(code_hi - 2*floor(code_hi/2))}
vchi1 cb_hi1_s 0 {vdd*floor(code_hi/2)}

* ============================================================================
* Held tail lines
* ============================================================================
vhtlo htlo 0 {vtail_lo}
lhtlo htlo xdut.ntail_lo 1
vhthi hthi 0 {vtail_hi}
lhthi hthi xdut.ntail_hi 1
.end
