vcmbuf phase margin, loop broken at the output
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias ibias 0 1u
x1 vdd 0 vcm fb ibias vcm_buffer
cload vcm 0 0.4p

* series injection keeps the gate of fb on vcm as in the top
vbreak fb vcm dc 0 ac 1

.control
ac dec 50 10 1g
let loop = -v(vcm)/v(fb)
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
