bp output noise at q=1, 1 khz to 5 mhz
.include benches/filter_bench.inc
.include benches/operating_point.inc
.include benches/coil.inc
vquiet drive 0 dc 0 ac 1
xcoil drive in coil
.control
op
.include benches/working_state.inc
noise v(bp, vcm) vquiet dec 40 1k 5meg
* onoise_total is already the integrated rms value, in volts
let bp_noise_uv = onoise_total * 1e6
echo "bp_noise_uv = $&bp_noise_uv"
.endc
.end
