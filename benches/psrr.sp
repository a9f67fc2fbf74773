bp supply rejection at 100 khz
.include benches/filter_bench.inc
.param ripple=10m
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save bp vcm supply
* newton does not converge on the whole filter, so the run starts at power-up
tran 10n 330u 0 100n uic
let bp_out = v(bp) - v(vcm)
let rail = v(supply)
wrdata psrr.txt rail bp_out
.endc
.end
