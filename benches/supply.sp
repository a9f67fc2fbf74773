supply current at each q setting
.include benches/filter_bench.inc
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save i(vsupply)
* newton does not converge on the whole filter, so the run starts at power-up and waits for vcm
tran 1u 700u 0 2u uic
meas tran idd_avg avg i(vsupply) from=600u to=700u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
