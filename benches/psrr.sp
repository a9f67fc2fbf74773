bp supply rejection at 100 khz
.include benches/filter_bench.inc
.include benches/operating_point.inc
.param ripple=1
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4 keepopinfo
.control
ac lin 1 100k 100k
let rejection = abs(v(supply)) / abs(v(bp) - v(vcm))
let psrr_db = 20 * log10(rejection)
set psrr = $&psrr_db
* the ac run keeps its operating point as a plot (keepopinfo), so the working
* state is checked there rather than solved once more in an op before the ac
setplot previous
.include benches/working_state.inc
echo "psrr_db = $psrr"
.endc
.end
