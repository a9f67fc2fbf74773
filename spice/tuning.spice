* tuning: bias_core, gm_tune, the tap string and four replicas

* the ladder's midpoint sits on a stiff divider of its own, about 0.5 Mohm,
* because with it on vcm or on a 2 Mohm divider newton found no operating point
.subckt tuning_reference vdd vss ref
xrtu0 vdd rtu vss rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrtu1 rtu ref vss rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrtd0 ref rtd vss rhigh w=0.5e-6 l=169e-6 m=1 b=0
xrtd1 rtd vss vss rhigh w=0.5e-6 l=169e-6 m=1 b=0
xctu ref vss cap_cmim w=20u l=20u m=1
.ends tuning_reference

.subckt tuning vdd vss t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23

xref vdd vss ref tuning_reference
xcore vdd vss ib_buf ib_servo irp bottom bias_core

xloop vdd vss ref irp top sa sb sa sb vg vg
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23
+ ibr0 ibr1 ibr2 ibr3 gm_tune

* the replicas' inputs on the tap pair that the code picks
xtaps vdd vss ref top bottom t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ra rb ref_taps

* replicas on sb have their inputs swapped, so the output offset cancels in sa - sb
xreplica0 vdd vss ra rb sa ibr0 gm_replica
xreplica1 vdd vss ra rb sa ibr1 gm_replica
xreplica2 vdd vss rb ra sb ibr2 gm_replica
xreplica3 vdd vss rb ra sb ibr3 gm_replica

.ends tuning
