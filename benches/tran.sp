bp transient from the coil-driven carrier
.include benches/filter_bench.inc
.include benches/coil.inc

* 260 mV at the drive gives about 100 mV peak at in, where the tank sits at 6.3 kohm
vcarrier drive 0 dc 0 sin(0 0.26 500k) ac 1
xcoil drive in coil
.option method=gear reltol=1e-4
.control
save in bp vcm
ac dec 80 50k 5meg
let bp_rel = (v(bp) - v(vcm)) / v(in)
wrdata ac.txt bp_rel
tran 10n 70u 0 10n
let bp_out = v(bp) - v(vcm)
let in_wave = v(in)
wrdata tran.txt in_wave bp_out
.endc
.end
