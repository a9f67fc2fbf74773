lp output offset against vcm, one mismatch sample
.include benches/filter_bench.inc
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save lp vcm
op
let offset_mv = (v(lp) - v(vcm)) * 1000
echo "lp_offset_mv = $&offset_mv"
.endc
.end
