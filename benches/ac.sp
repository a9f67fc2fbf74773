ac response at the corner's trim code against the ideal biquad
.include benches/filter_bench.inc
* the calculator's code at each corner: 27 at the slow corners, which run at 3.0 v,
* 5 at the fast ones, at 3.6 v, and 18 at typical
.param code={vdd < 3.15 ? 27 : (vdd > 3.45 ? 5 : 18)}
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
