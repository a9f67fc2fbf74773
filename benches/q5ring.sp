q=5 ring-down after a 4 mV input step
.include benches/filter_bench.inc
.include benches/operating_point.inc
.param q=5
vstep step 0 dc 0 pwl(0 0 2u 0 2.01u 4m)
rstep step in 1k
.option method=gear reltol=1e-4
.control
op
.include benches/working_state.inc
save bp vcm
* gear damps a 500 khz ring unless the step stays near 50 ns
tran 10n 40u 0 50n
let bp_out = v(bp) - v(vcm)
wrdata ring.txt bp_out
.endc
.end
