operating point of the whole filter, written out for scripts/nodesets.py
.include benches/filter_bench.inc
.include benches/operating_point.inc
vsignal signal 0 dc 0 ac 1
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
op
.include benches/working_state.inc
echo "op_supply_ua = $&idd_ua"
write opstate.raw
.endc
.end
