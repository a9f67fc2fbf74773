* dowsefilter top level

.subckt dowsefilter vdd vss in hp bp lp vcm trim0 trim1 trim2 trim3 trim4 qsel0 qsel1

* control decode
xdecode vdd vss qsel0 qsel1 trim0 trim1 trim2 trim3 trim4 q05 q05_b q1 q1_b gmc_en5 gmc_en10
+ t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b q_decoder

* tuned bias and signal ground
xtune vdd vss t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ib_buf ib_servo
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19
+ ib20 ib21 ib22 ib23 tuning
xbuffer vdd vss vcm vcm ib_buf vcm_buffer

* biquad core: n is hp, z is bp, x is lp
xvdga vdd vss vcm hp bp w lp gmc_en5 gmc_en10
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19
+ ib20 ib21 ib22 ib23 vdga
xr1 vdd vss hp w q05 q05_b q1 q1_b r1_string
xservo vdd vss lp lp vcm ib_servo lp_servo

* c1 bottom plate faces the input so that its substrate capacitance loads the coil, not n
xc1 hp in cap_cmim w=51.6u l=51.6u m=1
xc2a c2 vss cap_cmim w=58.6u l=58.6u m=1
xc2b c2 vss cap_cmim w=58.6u l=58.6u m=1

* rz leads by w0*rz*c2 at every q setting and cancels the slices' mirror lag, sized on q at q=1
* rppd with 8% rhigh as in r_ref, so that its phase advance follows the trim
* four 13.2 kohm units in parallel, because one 3.3 kohm unit leaves its rhigh too short to draw
xrz0 bp rz0 vss rppd w=0.5e-6 l=23.64e-6 b=0 m=1
xrzh0 rz0 c2 vss rhigh w=1e-6 l=0.61e-6 b=0 m=1
xrz1 bp rz1 vss rppd w=0.5e-6 l=23.64e-6 b=0 m=1
xrzh1 rz1 c2 vss rhigh w=1e-6 l=0.61e-6 b=0 m=1
xrz2 bp rz2 vss rppd w=0.5e-6 l=23.64e-6 b=0 m=1
xrzh2 rz2 c2 vss rhigh w=1e-6 l=0.61e-6 b=0 m=1
xrz3 bp rz3 vss rppd w=0.5e-6 l=23.64e-6 b=0 m=1
xrzh3 rz3 c2 vss rhigh w=1e-6 l=0.61e-6 b=0 m=1

* c3 follows the code as gmC does, so that lp's gain stays put
xc3 vss lp t0 t1 t2 t3 t4 c3_bank

* cb across r1 cancels the lag of w, sized on q at q=5
xcb hp w cap_cmim w=20u l=20u m=1

* wire load estimates: mim bottom plates to substrate and the top-level routing
cin_bottom in vss 30f
cw_bottom w vss 5f
chp_wire hp vss 10f
cbp_wire bp vss 15f
clp_wire lp vss 15f
cvcm_wire vcm vss 20f

.ends dowsefilter
