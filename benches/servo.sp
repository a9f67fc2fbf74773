servo phase margin, loop broken at the sense input, in normal and power-up mode and between them
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias ibias 0 0.5u
x1 vdd 0 sense x vcm ibias lp_servo

* node x as in the filter: gmB's second outputs with z and w at vcm, c3 and the wiring
vz z vcm dc 0
vw w vcm dc 0
xb0 vdd 0 z vcm w x ib0 vdd vdd gm_slice
xb1 vdd 0 z vcm w x ib1 vdd vdd gm_slice
xb2 vdd 0 z vcm w x ib2 vdd vdd gm_slice
xb3 vdd 0 z vcm w x ib3 vdd vdd gm_slice
xb4 vdd 0 z vcm w x ib4 vdd vdd gm_slice
ib0 ib0 0 0.5u
ib1 ib1 0 0.5u
ib2 ib2 0 0.5u
ib3 ib3 0 0.5u
ib4 ib4 0 0.5u
* c3 at code 31, its largest, where the margin is least (70.0 deg against
* 74.2 at code 0, fast_hot)
xc3 0 x t0 t1 t2 t3 t4 c3_bank
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
xload x vcm cap_cmim w=5.8u l=5.8u m=1
cwire x 0 25f

* the sense gate is the only load on the break, so a series source breaks the loop exactly
vbreak sense x dc 0 ac 1

* the timer node is held: at vdd the power-up mode is over, at 0 it is in force,
* and the steps between walk the fast tail down through its decay
vmode x1.tm 0 dc {vdd}

.nodeset v(x)={vdd/2}
.csparam supply={vdd}

.control
let levels = vector(10)
let levels[0] = supply
let levels[1] = 0
let levels[2] = supply - 1.6
let levels[3] = supply - 1.2
let levels[4] = supply - 1.0
let levels[5] = supply - 0.9
let levels[6] = supply - 0.8
let levels[7] = supply - 0.7
let levels[8] = supply - 0.6
let levels[9] = supply - 0.5
let pm_transition = 1000
let pm_worst = 1000
let step = 0
while step < 10
  let level = levels[step]
  alter vmode dc=$&level
  op
  let error_mv = 1000*(v(x) - v(vcm))
  if abs(error_mv) > 20
    echo "error: servo not at its working state with the timer at $&level V, x - vcm = $&error_mv mV"
    quit 1
  end
  ac dec 50 1 100meg
  let loop = -v(x)/v(sense)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
* the 0 db crossing is interpolated by hand, since meas would print more figures
  let n = length(loop_db)
  let k = 1
  while loop_db[k] > 0 & k < n - 1
    let k = k + 1
  end
  if k >= n - 1 | loop_db[0] < 0
    echo "error: no unity-gain crossing with the timer at $&level V"
    quit 1
  end
  let a = loop_db[k-1]/(loop_db[k-1] - loop_db[k])
  let pm = 180 + loop_ph[k-1] + a*(loop_ph[k] - loop_ph[k-1])
  let fc_khz = real(frequency[k-1] + a*(frequency[k] - frequency[k-1]))/1000
  set pm_text = "$&pm"
  set fc_text = "$&fc_khz"
  setplot const
  let pm = $pm_text
  let fc_khz = $fc_text
  if step = 0
    echo "phase_margin_normal_deg = $&pm"
    echo "crossover_normal_khz = $&fc_khz"
  end
  if step = 1
    echo "phase_margin_powerup_deg = $&pm"
    echo "crossover_powerup_khz = $&fc_khz"
  end
  if step > 1
    let pm_transition = min(pm_transition, pm)
  end
  let pm_worst = min(pm_worst, pm)
  let step = step + 1
end
echo "phase_margin_transition_deg = $&pm_transition"
echo "phase_margin_deg = $&pm_worst"
.endc
.end
