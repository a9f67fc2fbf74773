startup: the bias chain powered up with the supply ramped
.param ramp_us=1
.csparam ramp_us={ramp_us}
.include spice/tuning.spice
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

* signal ground through the buffer's output resistance, following the supply
vcmsource cmsrc 0 dc {vdd/2} pwl(0 0 {ramp_us*1u} {vdd/2})
rcm cmsrc vcm 200

* trim code 18 from drivers on the ramping supply
vhigh high 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
rtrim0 t0 0 1k
rtrimb0 high t0_b 1k
rtrim1 high t1 1k
rtrimb1 t1_b 0 1k
rtrim2 t2 0 1k
rtrimb2 high t2_b 1k
rtrim3 t3 0 1k
rtrimb3 high t3_b 1k
rtrim4 high t4 1k
rtrimb4 t4_b 0 1k

xtune vdd 0 vcm t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo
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

.nodeset v(xtune.xcore.vn)=0.79 v(xtune.xcore.vp)={vdd-1.09} v(xtune.xcore.su)=0.005 v(xtune.xcore.rb)=0.1
.nodeset v(xtune.irp)={vdd-1.1} v(xtune.ra)={vdd/2+0.04} v(xtune.rb)={vdd/2-0.036} v(xtune.sa)={vdd/2} v(xtune.sb)={vdd/2-0.008}
.nodeset v(xtune.xloop.vg)=0.82 v(xtune.xloop.zi)={vdd/2} v(xtune.xloop.tail)={vdd/2+0.68} v(xtune.xloop.dn)=0.79
.nodeset v(xtune.xloop.ctail)={vdd/2+0.62} v(xtune.xloop.cg)=0.66 v(xtune.xloop.cl)={vdd-0.08} v(xtune.xloop.clb)=0.15
.nodeset v(xtune.xloop.ph)={vdd-0.93} v(xtune.xloop.gh)={vdd/2+0.9} v(xtune.xloop.dh)=0.62 v(xtune.xloop.ch)=0.05 v(xtune.xloop.kd)=0.6
.nodeset v(xtune.ibr0)={vdd-0.94} v(xtune.ibr1)={vdd-0.94} v(xtune.ibr2)={vdd-0.94} v(xtune.ibr3)={vdd-0.94}
.nodeset v(ib0)={vdd-0.94}
.save v(vdd) i(vsense) v(vcm) v(xtune.xcore.rb) v(xtune.sa) v(xtune.xloop.cl) v(xtune.xloop.ch)

.control
op

* final state: an operating point in the working state
let icore = v(xtune.xcore.rb)/100k
let ibias = i(vsense)
let offa = abs(v(xtune.sa) - v(vcm))
let clamp = v(xtune.xloop.cl) - v(vdd)/2
let good = (icore gt 0.5u) & (icore lt 2u) & (offa lt 20m) & (ibias gt 0.2u) & (ibias lt 2u) & (clamp gt 0) & (v(xtune.xloop.ch) lt 0.3)
echo "startup: core $&icore A, slice bias $&ibias A, sa $&v(xtune.sa) vcm $&v(vcm)"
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
alter vsupply dc=0
alter vcmsource dc=0
alter vhigh dc=0
op
let window = $&ramp_us + 40
let tstop = window*1e-6
tran 10n $&tstop 0 20n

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
