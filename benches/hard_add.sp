* ----------------------------------------------------------------------------
* hard_add.sp  each band added at the hardest rectangle corner
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp
.include hard_search.sp

* ============================================================================
* Sequences at the searched point
* ============================================================================
.control
setplot const
destroy all
let code = best_code
let tune = best_tune
echo search $corners[$corner] chosen code $&code tune $&tune near $&found
let value = code[0]
alterparam code_lo = $&value
let value = code[1]
alterparam code_hi = $&value
let value = tune[0]
alterparam tune_lo = $&value
let value = tune[1]
alterparam tune_hi = $&value
delete all
foreach order 0 1
  alterparam order = $order
  reset
  tran 2p 47n 0 2p
  let index = $order + 1
  write hard_add_{$sequences[$&index]}.raw $outputs $sources $stress
  destroy all
end
.endc
.end
