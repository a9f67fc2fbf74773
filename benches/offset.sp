lp output offset against vcm, one mismatch sample
.include benches/filter_bench.inc
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save lp vcm
* newton does not converge on the whole filter, so the run starts at power-up and waits for vcm
tran 1u 700u 0 2u uic
let offset = (v(lp) - v(vcm)) * 1000
let lp_offset_mv = offset[length(offset) - 1]
echo "lp_offset_mv = $&lp_offset_mv"
.endc
.end
