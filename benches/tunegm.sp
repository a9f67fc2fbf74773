tunegm: tuned gm of one slice against 1/(n r_ref) at one trim code
.param code=18
.include spice/tuning.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* the measured slice's signal ground, through the buffer's output resistance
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

* measured slice on ib0, output held at vcm, own supply for its current
vslice vdd sdd 0
vinp inp vcm dc 0 ac 0
vinn inn vcm dc 0 ac 0
vout out vcm 0
xmeasure sdd 0 inp inn out out ib0 sdd 0 gm_slice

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

* small-signal current through the tap string, for r_ref
iladder xtune.bottom xtune.top dc 0 ac 0

.include benches/tuning_op.inc
.nodeset v(ib0)={vdd-0.94}

.control
* where newton misses, ngspice falls back to a transient from zero; 300 us lets every loop
* settle there, and the check on rz below tells an equilibrium from a slewing state
optran 1 1 1 100n 300u 0
op

* working state: core running, sa and sb at the reference, slice biased, bank off its clamp;
* a transient operating point, which ngspice falls back to, leaves current in ci and so in rz
let icore = v(xtune.xcore.rb)/100k
let islice = i(vslice)
let ibias = v(vdd) - v(ib0)
let clamp = v(xtune.xloop.cl) - v(vdd)/2
let offa = abs(v(xtune.sa) - v(xtune.ref))
let offb = abs(v(xtune.sb) - v(xtune.ref))
let rest = abs(v(xtune.xloop.zi) - v(xtune.sa))
let good = (icore gt 0.5u) & (icore lt 2u) & (offa lt 20m) & (offb lt 50m) & (rest lt 100u)
let good = good & (islice gt 1u) & (islice lt 12u) & (ibias gt 0.5) & (ibias lt 2.5) & (clamp gt 0) & (v(xtune.xloop.ch) lt 0.3)
echo "tunegm: core $&icore A, slice $&islice A, sa $&v(xtune.sa) sb $&v(xtune.sb) ref $&v(xtune.ref) rz $&rest V cl $&v(xtune.xloop.cl) vg $&v(xtune.vg) ch $&v(xtune.xloop.ch) gh $&v(xtune.xloop.gh) ph $&v(xtune.xloop.ph)"
if good eq 1
  echo "tunegm: working state"
  write tunegm_op.raw
else
  echo "tunegm: operating point is not the working state, no figure"
  quit 1
end
let dv = v(xtune.ra) - v(xtune.rb)
let half = dv/2
let nhalf = -dv/2
let sliceua = islice*1e6
set dv = "$&dv"
set half = "$&half"
set nhalf = "$&nhalf"
set slice = "$&sliceua"
let gate = v(xtune.vg)
set gate = "$&gate"

* small-signal gm of the measured slice
alter vinp ac=0.5
alter vinn ac=-0.5
ac lin 1 1k 1k
let gm = real(i(vout))
set gm = "$&gm"
alter vinp ac=0
alter vinn ac=0

* r_ref, the tap pair's resistance over the six to one of comparison and string current
alter iladder ac=1u
ac lin 1 1k 1k
let rref = real(v(xtune.ra) - v(xtune.rb))/1u/6
set rref = "$&rref"
alter iladder ac=0

* gm over the replicas' input step
alter vinp dc=$half
alter vinn dc=$nhalf
op
let iplus = i(vout)
let moved = abs(v(xtune.vg) - $gate)
let offa = abs(v(xtune.sa) - v(xtune.ref))
let rest = abs(v(xtune.xloop.zi) - v(xtune.sa))
if (moved lt 1m) & (offa lt 20m) & (rest lt 100u)
  echo "tunegm: loop still locked"
else
  echo "tunegm: the loop left its working state in a measurement step, no figure"
  quit 1
end
set iplus = "$&iplus"
alter vinp dc=$nhalf
alter vinn dc=$half
op
let iminus = i(vout)
let moved = abs(v(xtune.vg) - $gate)
let offa = abs(v(xtune.sa) - v(xtune.ref))
let rest = abs(v(xtune.xloop.zi) - v(xtune.sa))
if (moved lt 1m) & (offa lt 20m) & (rest lt 100u)
  echo "tunegm: loop still locked"
else
  echo "tunegm: the loop left its working state in a measurement step, no figure"
  quit 1
end

let eps = (1 - ($iplus - iminus)/(2*$dv*$gm))*100
let gmus = $gm*1e6
let rk = $rref*1e-3
let error = (4*$gm*$rref - 1)*100
let dvmv = $dv*1e3
echo "gm_us = $&gmus"
echo "r_ref_kohm = $&rk"
echo "error_pct = $&error"
echo "eps_pct = $&eps"
echo "dv_mv = $&dvmv"
echo "slice_ua = $slice"
.endc
.end
