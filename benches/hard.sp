* ----------------------------------------------------------------------------
* hard.sp  both bands from off at the hardest rectangle corner
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp
.include hard_search.sp

* ============================================================================
* Record of the corner
* ============================================================================
* The run with both tones near goes on for t_tones past its look. Without
* one, the last run goes on if it came nearest to the corner, and else the
* nearest point is run again from off.
.control
setplot const
let code = best_code
let tune = best_tune
if (found = 0) and (best_step lt step)
  destroy $run
  let value = code[0]
  alterparam code_lo = $&value
  let value = code[1]
  alterparam code_hi = $&value
  let value = tune[0]
  alterparam tune_lo = $&value
  let value = tune[1]
  alterparam tune_hi = $&value
  let record_end = best_look + $t_tones
  set record_end = "$&record_end"
  echo search $corners[$corner] nearest code $&code tune $&tune
  reset
  delete all
  stop when time > $record_end
  tran 2p 60n 0 2p
else
  let record_end = $look + $t_tones
  set record_end = "$&record_end"
  echo search $corners[$corner] record code $&code tune $&tune near $&found
  setplot $run
  delete all
  stop when time > $record_end
  resume
end
write hard_both.raw $outputs $sources $stress
destroy all
.endc
.end
