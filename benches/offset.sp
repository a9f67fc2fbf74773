lp output offset against vcm, one mismatch sample
.include benches/filter_bench.inc
.include benches/operating_point.inc
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4

.control
op
.include benches/working_state.inc
* the servo's timer rests at vdd once its power-up mode is over
let timer = v(vdd) - v(xdut.xservo.tm)
if timer > 0.2
  echo "error: the servo is still in its power-up mode, timer $&timer V short of vdd"
  quit 1
end
let lp_offset_mv = 1000*(v(lp) - v(vcm))
echo "lp_offset_mv = $&lp_offset_mv"
.endc
.end
