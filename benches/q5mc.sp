q at the q=5 setting, one mismatch sample
.include benches/filter_bench.inc
.param q=5
vsignal signal 0 dc 0 ac 1
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save bp vcm in
ac dec 200 200k 1.25meg
let bp_rel = (v(bp) - v(vcm)) / v(in)
wrdata ac.txt bp_rel
.endc
.end
