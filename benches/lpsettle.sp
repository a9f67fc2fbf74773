lp settling after power-up
.include benches/filter_bench.inc
.param powerup=1
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4

.control
save v(lp) v(vcm) v(vdd)
* every node starts at zero and the supply ramps in 1 us; the 1 ns print step sets
* ngspice's first time step to 0.1 ns, since from 0.1 us (a 1 us print step) the
* decoder's nodes stopped the run at 200 ns at slow_cold (time step too small)
tran 1n 3m 0 2u uic

* supply crossing kept as a variable
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let j = 0
while v(vdd)[j] < 0.9*vdd_final
  let j = j + 1
end
let t90 = time[j-1] + (time[j] - time[j-1])*(0.9*vdd_final - v(vdd)[j-1])/(v(vdd)[j] - v(vdd)[j-1])
set t90 = $&t90
set vdd_final = $&vdd_final

* final value: the mean of the time points in the last 100 us, which lie on ngspice's
* largest step of 2 us once the filter has settled
let n = length(time)
let first = n - 1
while time[first - 1] > time[n - 1] - 100u
  let first = first - 1
end
let final = mean(v(lp)[first, n - 1])
let vcm_final = mean(v(vcm)[first, n - 1])
let error_mv = 1000*(final - vcm_final)
let centre = abs(vcm_final - $vdd_final/2)
if abs(error_mv) < 20 & centre < 0.1
  echo "settled state: lp $&error_mv mV off vcm"
else
  echo "error: filter not at its working state, lp - vcm = $&error_mv mV"
  quit 1
end

* last sample outside 1 mV of the final value
let k = n - 1
while abs(v(lp)[k] - final) < 1e-3 & k > 0
  let k = k - 1
end
if time[k] > time[n - 1] - 1m
  echo "error: lp has not settled 1 ms before the end of the run"
  quit 1
end
let settle_us = max(1e6*(time[k] - $t90), 0)
echo "settle_us = $&settle_us"
.endc
.end
