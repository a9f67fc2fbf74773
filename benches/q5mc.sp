q at the q=5 setting from the band-pass response, one mismatch sample
.include benches/filter_bench.inc
.include benches/operating_point.inc
.param q=5
vsignal signal 0 dc 0 ac 1
rsignal signal in 1k
.option method=gear reltol=1e-4 keepopinfo
.control
ac dec 400 200k 1.2meg
let bp_rel = (v(bp) - v(vcm)) / v(in)
wrdata q5.txt bp_rel
* the ac run keeps its operating point as a plot (keepopinfo), so the working
* state is checked there rather than solved once more in an op before the ac
setplot previous
.include benches/working_state.inc
.endc
.end
