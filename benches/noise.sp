bp output noise at q=1, 1 khz to 5 mhz
.include benches/filter_bench.inc
.include benches/coil.inc
vquiet drive 0 dc 0 ac 1
xcoil drive in coil
.control
* newton does not converge on the whole filter, so the operating point is a 1 ms power-up transient
optran 0 0 0 20u 1m 0
op
let centre = abs(v(vcm) - v(vdd) / 2) / v(vdd)
let settled = abs(v(bp) - v(vcm))
if centre > 0.05 or settled > 0.1
  echo "operating point is not the working one: vcm $&v(vcm) V, bp $&v(bp) V"
  quit 1
end
noise v(bp, vcm) vquiet dec 40 1k 5meg
let bp_noise_uv = sqrt(onoise_total) * 1e6
echo "bp_noise_uv = $&bp_noise_uv"
.endc
.end
