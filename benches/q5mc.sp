q at the q=5 setting from the band-pass response, one mismatch sample
.include benches/filter_bench.inc
.include benches/operating_point.inc
.param q=5
vsignal signal 0 dc 0 ac 1
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
op
.include benches/working_state.inc
save bp vcm in
ac dec 400 200k 1.2meg
let bp_rel = (v(bp) - v(vcm)) / v(in)
wrdata q5.txt bp_rel
.endc
.end
