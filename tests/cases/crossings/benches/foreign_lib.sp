* ----------------------------------------------------------------------------
* foreign_lib.sp  a model library outside the kit
* ----------------------------------------------------------------------------
.lib ../spice/own_models.lib typical
vsup vdd 0 {vdd}
.end
