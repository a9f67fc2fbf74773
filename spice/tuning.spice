* tuning: bias_core, gm_tune, the tap string and four replica slices

.subckt tuning vdd vss vcm t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23

xcore vdd vss ib_buf ib_servo irp bottom bias_core

xloop vdd vss vcm irp top sa sb sa
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23
+ ibr0 ibr1 ibr2 ibr3 gm_tune

* the replicas' inputs on the tap pair that the code picks
xtaps vdd vss vcm top bottom t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ra rb ref_taps

* replicas on sb have their inputs swapped, so the output offset cancels in sa - sb
xreplica0 vdd vss ra rb sa sa ibr0 vdd vss gm_slice
xreplica1 vdd vss ra rb sa sa ibr1 vdd vss gm_slice
xreplica2 vdd vss rb ra sb sb ibr2 vdd vss gm_slice
xreplica3 vdd vss rb ra sb sb ibr3 vdd vss gm_slice

.ends tuning
