bias_core start-up with the supply ramped
.param ramp_us=1
.csparam ramp_us={ramp_us}
.option method=gear reltol=1e-4

vsupply vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

* trim code 18 from drivers on the ramping supply
edrive high 0 vdd 0 1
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

xdut vdd 0 t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 bias_core

* pmos diode loads
xload_ib_buf ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xload_ib_servo ib_servo ib_servo vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib0 load_ib0 load_ib0 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vsense load_ib0 ib0 0
xload_ib1 ib1 ib1 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib3 ib3 ib3 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib4 ib4 ib4 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib5 ib5 ib5 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib6 ib6 ib6 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib7 ib7 ib7 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib8 ib8 ib8 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib9 ib9 ib9 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib10 ib10 ib10 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib11 ib11 ib11 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib12 ib12 ib12 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib13 ib13 ib13 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib14 ib14 ib14 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib15 ib15 ib15 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib16 ib16 ib16 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib17 ib17 ib17 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib18 ib18 ib18 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib19 ib19 ib19 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib20 ib20 ib20 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib21 ib21 ib21 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib22 ib22 ib22 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ib23 ib23 ib23 vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

* the reference current comes from an operating point started near the running state,
* so a core that never leaves its zero-current state cannot pass
.nodeset v(xdut.vn)=1.0 v(xdut.vp)={vdd-1.25}
.save v(vdd) i(vsense)

.control
* working point
op
let vfinal = v(vdd)
let iwork = i(vsense)
set vfinal = $&vfinal
set iwork = $&iwork

* ramp
let window = $&ramp_us + 30
let tstep = window*1e-6/2000
let tstop = window*1e-6
tran $&tstep $&tstop uic

* last exit from the 1% band after the supply passes 90%
let iwork = $iwork
let err = abs(i(vsense)/iwork - 1)
let n = length(time)
let k = 0
let k90 = -1
let klast = -1
let v90 = 0.9*$vfinal
while k < n
  if k90 < 0
    if v(vdd)[k] > v90
      let k90 = k
    end
  end
  if err[k] > 0.01
    let klast = k
  end
  let k = k + 1
end
let settle = 1000
if iwork > 0.1u
  if err[n-1] < 0.01
    let settle = 0
    if klast >= k90
      let settle = (time[klast] - time[k90])*1e6
    end
  end
end
echo "settle_us = $&settle"
.endc
.end
