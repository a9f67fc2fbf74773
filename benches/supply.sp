supply current at each q setting
.include benches/filter_bench.inc
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save i(vsupply)
tran 100n 60u 0 100n
meas tran idd avg i(vsupply) from=40u to=60u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
