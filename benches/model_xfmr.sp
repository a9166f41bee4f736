* ----------------------------------------------------------------------------
* model_xfmr.sp  differential port admittance of the transformer model
* ----------------------------------------------------------------------------
* Each winding is driven differentially by a pair of sources whose AC
* magnitude the model bench sets one winding at a time, so the sources'
* currents give one column of the short-circuit admittance a run. Centre
* taps sit on AC ground.
.include ../spice/xfmr.sp

xxfmr dlo_p dlo_n 0 glo_p glo_n 0 dhi_p dhi_n 0 ghi_p ghi_n 0 xfmr

vdlop dlo_p 0 dc 0 ac 0
vdlon dlo_n 0 dc 0 ac 0
vglop glo_p 0 dc 0 ac 0
vglon glo_n 0 dc 0 ac 0
vdhip dhi_p 0 dc 0 ac 0
vdhin dhi_n 0 dc 0 ac 0
vghip ghi_p 0 dc 0 ac 0
vghin ghi_n 0 dc 0 ac 0
.end
