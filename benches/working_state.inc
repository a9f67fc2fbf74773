* the operating point must be the working one before anything is measured;
* the test is written so that a value that is not a number fails it too
let vcm_share = v(vcm) / v(vdd)
let hp_off = abs(v(hp) - v(vcm))
let bp_off = abs(v(bp) - v(vcm))
let lp_off = abs(v(lp) - v(vcm))
let idd_ua = -i(vsupply) * 1e6
if vcm_share > 0.47 & vcm_share < 0.53 & hp_off < 0.05 & bp_off < 0.05 & lp_off < 0.05 & idd_ua > 50 & idd_ua < 300
  echo "working state: vcm $&v(vcm) V, hp $&hp_off V, bp $&bp_off V, lp $&lp_off V off vcm, supply $&idd_ua uA"
else
  echo "error: the operating point is not the working state: vcm $&v(vcm) V, hp $&v(hp) V, bp $&v(bp) V, lp $&v(lp) V, supply $&idd_ua uA"
  quit 1
end
