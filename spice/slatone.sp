* ----------------------------------------------------------------------------
* slatone.sp  concurrent dual-band VCO macro assembly
* ----------------------------------------------------------------------------

.subckt slatone vdd vss ibias en_lo en_hi cb_lo0 cb_lo1 cb_hi0 cb_hi1
+ vtune_lo vtune_hi out_lo_p out_lo_n out_hi_p out_hi_n

* ============================================================================
* Blocks
* ============================================================================
xbias ibias en_lo en_hi ntail_lo ntail_hi vg_lo vg_hi nbuf_lo nbuf_hi vvar vbank vamp_lo vamp_hi
+     vdd vss bias

xlo   dlo_p dlo_n glo_p glo_n vtune_lo vvar vbank cb_lo0 cb_lo1 ntail_lo vdd vss core_lo
xhi   dhi_p dhi_n ghi_p ghi_n vtune_hi vvar vbank cb_hi0 cb_hi1 ntail_hi vdd vss core_hi

xxfmr dlo_p dlo_n dtap_lo glo_p glo_n vg_lo dhi_p dhi_n dtap_hi ghi_p ghi_n vg_hi xfmr

* Drain centre taps reach vdd through 15 ohm of silicided poly, which damps
* the drains' common-mode resonance near 21.5 GHz. Without it the pairs
* sustain that mode at ff_cold and it starves the high tone.
xrtap_lo dtap_lo vdd vss rsil w=4e-6 l=8.6e-6
xrtap_hi dtap_hi vdd vss rsil w=4e-6 l=8.6e-6

xaaclo dlo_p dlo_n ntail_lo vamp_lo en_lo tone_hi tone_lo vdd vss aac
xaachi dhi_p dhi_n ntail_hi vamp_hi en_hi tone_lo tone_hi vdd vss aac

xbuflo dlo_p dlo_n out_lo_p out_lo_n nbuf_lo vdd vss buf
xbufhi dhi_p dhi_n out_hi_p out_hi_n nbuf_hi vdd vss buf

* ============================================================================
* Wire loads of the undrawn cells
* ============================================================================
* tank taps to the followers, 40 um of Metal5 each
cwlop dlo_p vss 6f
cwlon dlo_n vss 6f
cwhip dhi_p vss 6f
cwhin dhi_n vss 6f

* follower outputs to the pads, 150 um of TopMetal1
cwolp out_lo_p vss 20f
cwoln out_lo_n vss 20f
cwohp out_hi_p vss 20f
cwohn out_hi_n vss 20f

* bias lines across the macro, 300 um of Metal3
cwtlo ntail_lo vss 30f
cwthi ntail_hi vss 30f
cwblo nbuf_lo  vss 30f
cwbhi nbuf_hi  vss 30f
cwglo vg_lo    vss 30f
cwghi vg_hi    vss 30f
cwvar vvar     vss 30f
.ends slatone
