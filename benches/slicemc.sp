slicemc: gm of one gm_slice through its main output, one mismatch sample
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* inputs through their source impedance
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5
rinp sp inp 20k
rinn sn inn 20k

* main output held at mid-supply, second output off as in gmA and gmC
vout out cm 0
vout2 out2 cm 0

ibias ibm 0 0.5u
vibias ibias ibm 0
ven en_src 0 {vdd}
ren en_src en 1k
ven2 en2_src 0 0
ren2 en2_src en2 1k

xslice vdd 0 inp inn out out2 ibias en en2 gm_slice

.control
op
ac lin 1 1k 1k
let vdiff=real(v(inp)-v(inn))
let gm=1e6*real(i(vout))/vdiff
echo "gm_us = $&gm"
.endc
.end
