servo phase margin, loop broken at the sense input
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias ibias 0 0.5u
x1 vdd 0 sense x vcm ibias lp_servo

* node x as in the filter
xc3 x 0 cap_cmim w=61.6u l=61.6u m=1
rgmb x vcm 6meg
cpin x 0 50f

vbreak sense x dc 0 ac 1

.control
ac dec 50 1 100meg
let loop = -v(x)/v(sense)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
* interpolate the 0 db crossing by hand, since meas would print more figures
let n = length(loop_db)
let k = 1
while loop_db[k] > 0 & k < n - 1
  let k = k + 1
end
let a = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
let pm = 180 + loop_ph[k-1] + a*(loop_ph[k] - loop_ph[k-1])
echo "phase_margin_deg = $&pm"
.endc
.end
