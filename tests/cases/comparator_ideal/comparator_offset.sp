* ==============================================================
* comparator_offset.sp  Bisection of an ideal comparator, +1.234 mV offset
* ==============================================================
.param ts = 1.18e-6
.param vdd = 1.8

* outputs low through precharge, decided from the second rising edge
Vdiff    diff     0        0
Braise   raise    0        v = (time > 1.5*ts && v(diff) > 1.234e-3) ? vdd : 0
Blower   lower    0        v = (time > 1.5*ts && v(diff) <= 1.234e-3) ? vdd : 0
Rraise   raise    0        1meg
Rlower   lower    0        1meg

.csparam ts = {ts}

.control
set num_threads=1
let low   = -20m
let high  = 20m
let steps = 16
let stop  = 2*ts
let idle  = 1.5*ts - 20n
let judge = 2*ts - 20n

* a rerun in the same folder starts the record afresh
echo > comparator_offset.txt
let k = 0
while k < steps
  let mid = (low + high)/2
  alter vdiff dc = $&mid
  tran 10n $&stop
  meas tran raise_idle find v(raise) at=$&idle
  meas tran lower_idle find v(lower) at=$&idle
  meas tran raise_end  find v(raise) at=$&judge
  meas tran lower_end  find v(lower) at=$&judge
  echo "decision $&k $&mid $&raise_idle $&lower_idle $&raise_end $&lower_end" >> comparator_offset.txt
  let up = raise_end gt lower_end
  setplot const
  if tran1.up
    let high = mid
  else
    let low = mid
  end
  destroy all
  let k = k + 1
end
.endc
.end
