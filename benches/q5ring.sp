q=5 ring-down after a 4 mV input step
.include benches/filter_bench.inc
.param q=5

* newton does not converge on the whole filter, so the run starts at power-up
vstep step 0 pwl(0 0 300u 0 300.01u 4m)
rstep step in 1k
.option method=gear reltol=1e-4
.control
save bp vcm
* gear damps a 500 khz ring unless the step stays near 50 ns
tran 10n 340u 0 50n uic
let bp_out = v(bp) - v(vcm)
wrdata ring.txt bp_out
.endc
.end
