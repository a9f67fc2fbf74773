q=5 ring-down after a 4 mV input step
.include benches/filter_bench.inc
.param q=5
vstep step 0 pwl(0 0 1u 0 1.01u 4m)
rstep step in 1k
.option method=gear reltol=1e-4
.control
save bp vcm
tran 5n 40u 0 5n
let bp_out = v(bp) - v(vcm)
wrdata ring.txt bp_out
.endc
.end
