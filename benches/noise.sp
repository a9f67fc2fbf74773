bp output noise at q=1, 1 khz to 5 mhz
.include benches/filter_bench.inc
.include benches/coil.inc
vquiet drive 0 dc 0 ac 1
xcoil drive in coil
.control
noise v(bp, vcm) vquiet dec 40 1k 5meg
let bp_noise_uv = sqrt(onoise_total) * 1e6
echo "bp_noise_uv = $&bp_noise_uv"
.endc
.end
