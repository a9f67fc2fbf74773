bias_core figures for the behavioural model
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* trim drivers, set per code below
vtrim0 drive0 0 0
vtrimb0 driveb0 0 {vdd}
rtrim0 drive0 t0 1k
rtrimb0 driveb0 t0_b 1k
vtrim1 drive1 0 0
vtrimb1 driveb1 0 {vdd}
rtrim1 drive1 t1 1k
rtrimb1 driveb1 t1_b 1k
vtrim2 drive2 0 0
vtrimb2 driveb2 0 {vdd}
rtrim2 drive2 t2 1k
rtrimb2 driveb2 t2_b 1k
vtrim3 drive3 0 0
vtrimb3 driveb3 0 {vdd}
rtrim3 drive3 t3 1k
rtrimb3 driveb3 t3_b 1k
vtrim4 drive4 0 0
vtrimb4 driveb4 0 {vdd}
rtrim4 drive4 t4 1k
rtrimb4 driveb4 t4_b 1k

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

* replicas of the core diode mn1 at its own bias, gate moved by +-1 mv
edrain drain 0 xdut.vn 0 1
egatehi gatehi 0 vol='v(xdut.vn) + 1m'
egatelo gatelo 0 vol='v(xdut.vn) - 1m'
vrephi drain drainhi 0
vreplo drain drainlo 0
xrephi drainhi gatehi 0 0 sg13_hv_nmos w=6u l=20u ng=4 m=1
xreplo drainlo gatelo 0 0 sg13_hv_nmos w=6u l=20u ng=4 m=1

.control
op
let supply = v(vdd)
set supply = $&supply

* ladder resistance from node voltages, as a multiple of its fixed part
foreach code 0 31 18
  let c = $code
  let k = 0
  while k < 5
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    let high = bit*$supply
    let low = (1 - bit)*$supply
    alter vtrim$&k dc=$&high
    alter vtrimb$&k dc=$&low
    let k = k + 1
  end
  op
  let ladder = v(xdut.rtop)/(v(xdut.rtop) - v(xdut.r5))
  set ladder_$code = $&ladder
end

let r_code0 = $ladder_0/$ladder_18
let r_code31 = $ladder_31/$ladder_18
let ib_ua = i(vsense)*1e6
let idd_ua = -i(vsupply)*1e6
* gm/id of the replica times the ladder voltage assumes equal currents in the two core
* branches, which reads about 0.15% low at typical
let gm_over_id = (i(vrephi) - i(vreplo))/(2m*0.5*(i(vrephi) + i(vreplo)))
let gmrb = gm_over_id*v(xdut.rtop)

echo "ib_ua = $&ib_ua"
echo "r_code0 = $&r_code0"
echo "r_code31 = $&r_code31"
echo "idd_ua = $&idd_ua"
echo "gmrb = $&gmrb"
.endc
.end
