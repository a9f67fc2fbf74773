ac response at the nominal code against the ideal biquad
.include benches/filter_bench.inc
.include benches/operating_point.inc
vsignal signal 0 dc 0 ac 1
rsignal signal in 1k
.option method=gear reltol=1e-4 keepopinfo
.control
ac dec 80 20k 20meg
let hp_rel = (v(hp) - v(vcm)) / v(in)
let bp_rel = (v(bp) - v(vcm)) / v(in)
let lp_rel = (v(lp) - v(vcm)) / v(in)
wrdata ac.txt hp_rel bp_rel lp_rel
* the ac run keeps its operating point as a plot (keepopinfo), so the working
* state is checked there rather than solved once more in an op before the ac
setplot previous
.include benches/working_state.inc
.endc
.end
