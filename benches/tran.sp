bp transient from the coil-driven carrier
.include benches/filter_bench.inc
.include benches/operating_point.inc
.include benches/coil.inc

* 260 mV at the drive gives about 100 mV peak at in, where the tank sits at 6.3 kohm
vcarrier drive 0 dc 0 sin(0 0.26 500k)
xcoil drive in coil
.option method=gear reltol=1e-4
.control
op
.include benches/working_state.inc
save in bp vcm
* the tank's envelope settles with a 12.7 us time constant; the last ten cycles are measured
tran 10n 100u 0 20n
let bp_out = v(bp) - v(vcm)
let in_wave = v(in)
wrdata tran.txt in_wave bp_out
.endc
.end
