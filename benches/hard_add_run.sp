* ----------------------------------------------------------------------------
* hard_add_run.sp  one band added at the searched hardest corner
* ----------------------------------------------------------------------------
* Included after hard_search.sp by hard_add_lo.sp and hard_add_hi.sp, whose
* added_order picks the sequence of hard_search.sp's table.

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
setplot const
let order = added_order
alterparam order = $&order
reset
tran 2p 47n 0 2p
let index = $&order + 1
write hard_add_{$sequences[$&index]}.raw $outputs $sources $stress
destroy all
.endc
