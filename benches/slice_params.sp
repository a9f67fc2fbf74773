slice_params: gm_slice terminal figures for the behavioural model
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vout out cm 0 ac 0
vout2 out2 cm 0

ibias ibm 0 0.5u
vibias ibias ibm 0
ven en 0 {vdd}
ven2 en2 0 {vdd}

xslice vdd 0 inp inn out out2 ibias en en2 gm_slice

.control
op
let idd=1e6*(-i(vdd)-i(vibias))
echo "idd_ua = $&idd"

* gm at 1 kHz, excess phase at 500 kHz against it
ac lin 1 1k 1k
let gm=1e6*real(i(vout))
let phase_low=ph(i(vout))
echo "gm_us = $&gm"
ac lin 1 500k 500k
let phase=-1000*(ph(i(vout))-ac1.phase_low)
echo "phase_mrad = $&phase"

* input capacitance at inp, inn held
alter vinp ac=1
alter vinn ac=0
ac lin 1 1meg 1meg
let cin=1e15*imag(-i(vinp))/(2*pi*1e6)
echo "cin_ff = $&cin"

* output admittance at out
alter vinp ac=0
alter vout ac=1
ac lin 1 1k 1k
let rout=1e-6/real(-i(vout))
echo "rout_mohm = $&rout"
ac lin 1 1meg 1meg
let cout=1e15*imag(-i(vout))/(2*pi*1e6)
echo "cout_ff = $&cout"
.endc
.end
