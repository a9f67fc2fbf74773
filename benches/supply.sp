supply current at each q setting, after power-up
.include benches/filter_bench.inc
.param powerup=1
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save i(vsupply) vcm vdd
tran 1u 300u 0 2u uic
meas tran idd_avg avg i(vsupply) from=250u to=300u
meas tran vcm_end find v(vcm) at=300u
meas tran vdd_end find v(vdd) at=300u
let idd_ua = -idd_avg * 1e6
let vcm_share = vcm_end / vdd_end
if vcm_share > 0.47 & vcm_share < 0.53
  echo "idd_ua = $&idd_ua"
else
  echo "error: vcm is $&vcm_end V at the end of the power-up, not the working state"
  quit 1
end
.endc
.end
