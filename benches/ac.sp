ac response at the nominal code against the ideal biquad
.include benches/filter_bench.inc
vsignal signal 0 dc 0 ac 1
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
* newton does not converge on the whole filter, so the operating point is a 1 ms power-up transient
optran 0 0 0 20u 1m 0
save hp bp lp vcm in
ac dec 80 20k 20meg
let hp_rel = (v(hp) - v(vcm)) / v(in)
let bp_rel = (v(bp) - v(vcm)) / v(in)
let lp_rel = (v(lp) - v(vcm)) / v(in)
wrdata ac.txt hp_rel bp_rel lp_rel
.endc
.end
