* ----------------------------------------------------------------------------
* hard.sp  starts, added bands and ibias steps at the hardest corner
* ----------------------------------------------------------------------------
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/xfmr.sp
.include ../spice/slatone.sp
.include harness.sp
.include hard_search.sp

* ============================================================================
* Record from off
* ============================================================================
* The run whose look at its end found both tones near is the record. Without
* one, the last run is the record if it came nearest to the corner, going on
* to its end where it has not reached it yet, and else the nearest point is
* run again from off.
.control
setplot const
let code = best_code
let tune = best_tune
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
if (found = 0) and (best_step lt step)
  destroy $run
  echo search $corners[$corner] nearest code $&code tune $&tune
  reset
  delete all
  stop when time > $record_end
  tran 2p 60n 0 2p
else
  echo search $corners[$corner] record code $&code tune $&tune near $&found
  if best_continued lt 0.5
    setplot $run
    delete all
    stop when time > $record_end
    resume
  else
    setplot $run
  end
end
write hard_both.raw $outputs $sources $stress
destroy all

* ============================================================================
* Added bands at the same point
* ============================================================================
* The low band alone, the high band added and then both ibias steps run in
* one record, and the high band alone with the low band added in another.
setplot const
alterparam order = 0
reset
tran 2p 99n 0 2p
write hard_lo_then_hi.raw $outputs $sources $stress $trim
destroy all

setplot const
alterparam order = 1
reset
tran 2p 47n 0 2p
write hard_hi_then_lo.raw $outputs $sources $stress
destroy all
.endc
.end
