slicegm: gm of one gm_slice through its main output at 0.5 uA bias
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
vout out cm 0
vout2 out2 cm 0

ibias ibm 0 0.5u
vibias ibias ibm 0
ven en 0 {vdd}
ven2 en2 0 {vdd}

xslice vdd 0 inp inn out out2 ibias en en2 gm_slice

* the bias diode sits about a threshold and a half below the supply
.nodeset v(ibias)={vdd-1.3}

.control
op

* working state: bias diode conducting, slice current within its budget
let vbias = v(vdd) - v(ibias)
let idd = 1e6*(-i(vdd) - i(vibias))
echo "slicegm: vdd - v(ibias) = $&vbias V, slice current = $&idd uA"
if (vbias < 0.5) | (vbias > 2.5) | (idd < 1) | (idd > 10)
  echo "slicegm: operating point is not the working state, no figure"
  quit 1
end

ac lin 1 1k 1k
let gm = 1e6*real(i(vout))
echo "gm_us = $&gm"
.endc
.end
