bp supply rejection at 100 khz
.include benches/filter_bench.inc
vsignal signal 0 dc 0
rsignal signal in 1k
.option method=gear reltol=1e-4
.control
save bp vcm supply
alter vsupply ac = 1
ac lin 1 100k 100k
let ripple = abs(v(bp) - v(vcm)) / abs(v(supply))
let psrr_db = -db(ripple)
echo "psrr_db = $&psrr_db"
.endc
.end
