* tuned slice for the behavioural model: the tuning block at one code, one
* slice on its bias bank with every terminal held through a source, and an
* idle slice as the idle gmC slices sit at w, and the vcm buffer; the slices'
* vcm source stands for the buffer's output, while the tuning block makes its own reference
.include spice/tuning.spice

vsupply vdd 0 {vdd}
vcmsource cmsrc 0 {vdd/2}
rcm cmsrc vcm 200

* trim pins, driven to the rails
.param b0={floor(code/1) - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
vtrim0 t0 0 {b0*vdd}
vtrimb0 t0_b 0 {(1 - b0)*vdd}
vtrim1 t1 0 {b1*vdd}
vtrimb1 t1_b 0 {(1 - b1)*vdd}
vtrim2 t2 0 {b2*vdd}
vtrimb2 t2_b 0 {(1 - b2)*vdd}
vtrim3 t3 0 {b3*vdd}
vtrimb3 t3_b 0 {(1 - b3)*vdd}
vtrim4 t4 0 {b4*vdd}
vtrimb4 t4_b 0 {(1 - b4)*vdd}

xtune vdd 0 t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23 tuning

* measured slice on ib0
vslice vdd sdd 0
vinp inp vcm dc 0 ac 0
vinn inn vcm dc 0 ac 0
vout out vcm dc 0 ac 0
vout2 out2 vcm dc 0 ac 0
ven2 en2 0 {vdd}
xmeasure sdd 0 inp inn out out2 ib0 sdd en2 gm_slice

* short-circuit output current into a noiseless sense node, 1 V per uA
hsense sense 0 vout 1e6

* idle slice on ib23 with inn, out and out2 tied
vidle idle vcm dc 0 ac 0
xidle vdd 0 vcm idle idle idle ib23 0 0 gm_slice

* the vcm buffer on its own bias, its output apart from the slices' vcm
xbuffer vdd 0 vbuf vbuf ib_buf vcm_buffer

* the other bank outputs and the servo's bias input, as their own pmos diodes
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

* small-signal current through the tap string, for r_ref
iladder xtune.bottom xtune.top dc 0 ac 0

.include benches/tuning_op.inc
.nodeset v(ib0)={vdd-0.94}
