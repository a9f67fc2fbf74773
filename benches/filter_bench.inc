* filter under test with its pin drivers and loads

.include spice/tuning.spice
.include spice/vdga.spice
.include spice/dowsefilter.spice

.param code=18 q=1
.param qsel0_level={q > 0.25 && q < 0.75 ? 1 : 0}
.param qsel1_level={q > 3 ? 1 : 0}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

xdut vdd 0 in hp bp lp vcm trim0 trim1 trim2 trim3 trim4 qsel0 qsel1 dowsefilter

* supply through its own wiring resistance
* powerup=1 ramps it from zero in 1 us; otherwise it holds vdd from t=0, so that
* the operating point of op, ac, noise and tran sees the working supply
.param powerup=0 ripple=0
vsupply supply_ramp 0 dc {vdd} pwl(0 {vdd*(1-powerup)} 1u {vdd})
vripple supply supply_ramp dc 0 ac {ripple}
rsupply supply vdd 2

* control pins from the chip's level shifters
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rqsel0 qsel0_drive qsel0 1k
rqsel1 qsel1_drive qsel1 1k
etrim0 trim0_drive 0 vdd 0 {bit0}
etrim1 trim1_drive 0 vdd 0 {bit1}
etrim2 trim2_drive 0 vdd 0 {bit2}
etrim3 trim3_drive 0 vdd 0 {bit3}
etrim4 trim4_drive 0 vdd 0 {bit4}
eqsel0 qsel0_drive 0 vdd 0 {qsel0_level}
eqsel1 qsel1_drive 0 vdd 0 {qsel1_level}

* next-stage gates
xload_hp hp vcm cap_cmim w=5.8u l=5.8u m=1
xload_bp bp vcm cap_cmim w=5.8u l=5.8u m=1
xload_lp lp vcm cap_cmim w=5.8u l=5.8u m=1
xload_vcm vcm 0 cap_cmim w=8.2u l=8.2u m=1
