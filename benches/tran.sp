bp transient from the coil-driven carrier
.include benches/filter_bench.inc
.include benches/coil.inc

* newton does not converge on the whole filter, so the run starts at power-up
* 260 mV at the drive gives about 100 mV peak at in, where the tank sits at 6.3 kohm
vcarrier drive 0 dc 0 sin(0 0.26 500k 250u)
xcoil drive in coil
.option method=gear reltol=1e-4
.control
save in bp vcm
tran 10n 350u 0 20n uic
let bp_out = v(bp) - v(vcm)
let in_wave = v(in)
wrdata tran.txt in_wave bp_out
.endc
.end
