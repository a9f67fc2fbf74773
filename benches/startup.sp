startup: the bias chain powered up with the supply ramped, at the corner's trim code
.param ramp_us=1
.csparam ramp_us={ramp_us}
.include spice/tuning.spice
.option method=gear reltol=1e-4

* the sources hold their level until the power-up below gives them the ramp: ngspice's
* settling transient, the fallback where newton misses, follows a source's transient form,
* and with the ramp in it that transient settled at zero supply (design notes, start-up)
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* the slice's signal ground through the buffer's output resistance, following the supply
vcmsource cmsrc 0 dc {vdd/2} pwl(0 {vdd/2} 1 {vdd/2})
rcm cmsrc vcm 200

* the calculator's code at each corner, from drivers on the ramping supply: 27 at the
* slow corners, which run at 3.0 v, 5 at the fast ones, at 3.6 v, and 18 at typical
.param code={vdd < 3.15 ? 27 : (vdd > 3.45 ? 5 : 18)}
.param b0={floor(code/1) - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
vhigh high 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
etrim0 d0 0 high 0 {b0}
etrimb0 d0_b 0 high 0 {1 - b0}
etrim1 d1 0 high 0 {b1}
etrimb1 d1_b 0 high 0 {1 - b1}
etrim2 d2 0 high 0 {b2}
etrimb2 d2_b 0 high 0 {1 - b2}
etrim3 d3 0 high 0 {b3}
etrimb3 d3_b 0 high 0 {1 - b3}
etrim4 d4 0 high 0 {b4}
etrimb4 d4_b 0 high 0 {1 - b4}
rtrim0 d0 t0 1k
rtrimb0 d0_b t0_b 1k
rtrim1 d1 t1 1k
rtrimb1 d1_b t1_b 1k
rtrim2 d2 t2 1k
rtrimb2 d2_b t2_b 1k
rtrim3 d3 t3 1k
rtrimb3 d3_b t3_b 1k
rtrim4 d4 t4 1k
rtrimb4 d4_b t4_b 1k

xtune vdd 0 t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo
+ ibs ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 tuning

* one slice on ib0, its bias current sensed
vsense ib0 ibs 0
vinp inp vcm 0
xslice vdd 0 inp inp out out ib0 vdd 0 gm_slice
vout out vcm 0

* the other slices and the blocks' bias inputs, as their own pmos diodes
xload_buf ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xload_servo ib_servo ib_servo vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload1 ib1 ib1 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload2 ib2 ib2 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload3 ib3 ib3 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload4 ib4 ib4 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload5 ib5 ib5 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload6 ib6 ib6 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload7 ib7 ib7 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload8 ib8 ib8 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload9 ib9 ib9 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload10 ib10 ib10 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload11 ib11 ib11 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload12 ib12 ib12 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload13 ib13 ib13 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload14 ib14 ib14 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload15 ib15 ib15 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload16 ib16 ib16 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload17 ib17 ib17 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload18 ib18 ib18 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload19 ib19 ib19 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload20 ib20 ib20 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload21 ib21 ib21 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload22 ib22 ib22 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
xload23 ib23 ib23 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1

.include benches/tuning_op.inc
.nodeset v(ib0)={vdd-0.94}
.save v(vdd) i(vsense) v(vcm) v(xtune.ref) v(xtune.xcore.rb) v(xtune.sa) v(xtune.xloop.zi) v(xtune.xloop.cl) v(xtune.xloop.ch)

.control
* where newton misses, ngspice falls back to a transient from zero; 300 us lets every loop
* settle there, and the check on rz below tells an equilibrium from a slewing state
optran 1 1 1 100n 300u 0
op

* final state: an operating point in the working state
let icore = v(xtune.xcore.rb)/100k
let ibias = i(vsense)
let offa = abs(v(xtune.sa) - v(xtune.ref))
let rest = abs(v(xtune.xloop.zi) - v(xtune.sa))
let clamp = v(xtune.xloop.cl) - v(vdd)/2
let good = (icore gt 0.5u) & (icore lt 2u) & (offa lt 20m) & (rest lt 100u) & (ibias gt 0.2u) & (ibias lt 2u) & (clamp gt 0) & (v(xtune.xloop.ch) lt 0.3)
echo "startup: core $&icore A, slice bias $&ibias A, sa $&v(xtune.sa) ref $&v(xtune.ref)"
if good eq 1
  echo "startup: working state"
else
  echo "startup: operating point is not the working state, no figure"
  quit 1
end
let vfinal = v(vdd)
let ifinal = ibias
set vfinal = "$&vfinal"
set ifinal = "$&ifinal"

* power-up from the settled state at zero supply
* uic is avoided on purpose: at ss and -40 c its unsolved start state stops the first step
let ramp_end = $&ramp_us*1e-6
let vhalf = vfinal/2
alter vsupply dc=0
alter vcmsource dc=0
alter vhigh dc=0
alter @vsupply[pwl] = [ 0 0 $&ramp_end $&vfinal ]
alter @vcmsource[pwl] = [ 0 0 $&ramp_end $&vhalf ]
alter @vhigh[pwl] = [ 0 0 $&ramp_end $&vfinal ]
op
let window = $&ramp_us + 40
let tstop = window*1e-6
* a 20 ns step stopped at 165 ns of the 1 us ramp at fast_cold (timestep too small at the trim
* pins), so the fast ramp takes 5 ns; the slow one keeps 20 ns over its 140 us
let tmax = 5e-9
if $&ramp_us gt 10
  let tmax = 20e-9
end
tran 1n $&tstop 0 $&tmax

* last exit from the 1% band after the supply passes 90%
let err = abs(i(vsense)/$ifinal - 1)
let n = length(time)
let k = 0
let k90 = -1
let klast = -1
let v90 = 0.9*$vfinal
while k lt n
  if k90 lt 0
    if v(vdd)[k] gt v90
      let k90 = k
    end
  end
  if err[k] gt 0.01
    let klast = k
  end
  let k = k + 1
end
let last = err[n-1]
if (k90 ge 0) & (last lt 0.01)
  let settle = 0
  if klast ge k90
    let settle = (time[klast] - time[k90])*1e6
  end
  echo "settle_us = $&settle"
else
  echo "startup: bias not within 1% of its operating point at the end, no figure"
  quit 1
end
.endc
.end
