tuneloop: return ratio of the tuning loop, by voltage and current injection in the bank's gate line, at codes 0, 18 and 31 and the corner's own
.param code=18

* the calculator's code at each corner: 27 at the slow corners, which run at 3.0 v,
* 5 at the fast ones, at 3.6 v, and 18 at typical
.param own={vdd < 3.15 ? 27 : (vdd > 3.45 ? 5 : 18)}
.csparam own={own}
.include spice/tuning.spice
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* signal ground through the buffer's output resistance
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

* the tuning level closed as in the product but for the probes in the gate line from the
* integrator to the bank, through which every path of the loop passes: the replicas'
* outputs at sa, and the replicas' and tap string's reach into ref, the integrator's reference
xref vdd 0 ref tuning_reference
xcore vdd 0 ib_buf ib_servo irp bottom bias_core
xloop vdd 0 ref irp top sa sb sa sb vg bank
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11
+ ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19 ib20 ib21 ib22 ib23
+ ibr0 ibr1 ibr2 ibr3 gm_tune
xtaps vdd 0 ref top bottom t0 t0_b t1 t1_b t2 t2_b t3 t3_b t4 t4_b ra rb ref_taps
xreplica0 vdd 0 ra rb sa ibr0 gm_replica
xreplica1 vdd 0 ra rb sa ibr1 gm_replica
xreplica2 vdd 0 rb ra sb ibr2 gm_replica
xreplica3 vdd 0 rb ra sb ibr3 gm_replica

* series voltage probe from the integrator's output to the bank, shunt current probe into vg
vprobe bank vg dc 0 ac 0
iprobe 0 vg dc 0 ac 0

xload0 ib0 ib0 vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1
* the slices' and the blocks' bias inputs, as their own pmos diodes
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

* the tuning level's parts from their typical operating point, with the bench's own nodes
.include benches/tuning_parts_op.inc
.nodeset v(ib0)={vdd-0.94}

.control
* each code from its own operating point, newton starting from that code's nodesets; a run
* keeps its mismatch sample across reset. where newton misses, ngspice falls back to a
* transient from zero; 300 us lets every loop settle there, and the check on rz below
* tells an equilibrium from a slewing state
optran 1 1 1 100n 300u 0
set codes = ( 0 18 31 )
if own ne 18
  set codes = ( 0 18 31 $&own )
end
set worst = 1000
foreach code $codes
  alterparam code=$code
  reset
  op

  * working state: core running, sa and sb at the reference, bank biased and off its clamp,
  * and no current in ci, which a transient operating point would leave
  let icore = v(xcore.rb)/100k
  let ibias = v(vdd) - v(ib0)
  let clamp = v(xloop.cl) - v(vdd)/2
  let offa = abs(v(sa) - v(ref))
  let offb = abs(v(sb) - v(ref))
  let rest = abs(v(xloop.zi) - v(sa))
  let good = (icore gt 0.5u) & (icore lt 2u) & (offa lt 20m) & (offb lt 50m) & (rest lt 100u)
  let good = good & (ibias gt 0.5) & (ibias lt 2.5) & (clamp gt 0) & (v(xloop.ch) lt 0.3)
  echo "tuneloop: code $code, core $&icore A, sa $&v(sa) sb $&v(sb) ref $&v(ref) vg $&v(vg)"
  if good eq 1
    echo "tuneloop: working state"
  else
    echo "tuneloop: operating point at code $code is not the working state, no figure"
    quit 1
  end

  * voltage injection, then current injection (middlebrook)
  alter vprobe ac=1
  alter iprobe ac=0
  ac dec 40 100 100meg
  let tv = -v(vg)/v(bank)
  set voltage_run = $curplot
  alter vprobe ac=0
  alter iprobe ac=1
  ac dec 40 100 100meg
  let ix = -i(vprobe)
  let ti = (1 - ix)/ix
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac crossover when gain=0 fall=1
  meas ac phase_x find phase at=crossover
  meas ac phase_low find phase at=1k

  * an integrator reads -90 degrees well below the crossover; any other reading is a sign error
  let low = phase_low
  if (low gt -120) & (low lt -60)
    echo "tuneloop: loop sign and integrator confirmed"
  else
    echo "tuneloop: loop phase at 1 khz is $&low degrees at code $code, not an integrator"
    quit 1
  end
  let margin = 180 + phase_x
  let crossover_khz = crossover/1e3
  echo "pm_code{$code}_deg = $&margin"
  echo "crossover_code{$code}_khz = $&crossover_khz"
  if margin lt $worst
    set worst = "$&margin"
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
