vcm_params buffer figures for the behavioural model
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias ibias 0 1u
x1 vdd 0 vcm vcm ibias vcm_buffer
iprobe 0 vcm dc 0 ac 1

.control
op
let vcm_v = v(vcm)
let idd_ua = -1e6*i(vdd)
echo "vcm_v = $&vcm_v"
echo "idd_ua = $&idd_ua"

* the buffer's own output impedance, without the external load
ac lin 1 500k 500k
let rout_ohm = mag(v(vcm))
echo "rout_ohm = $&rout_ohm"

noise v(vcm) iprobe lin 1 1meg 1meg
setplot noise1
let noise_nv = 1e9*onoise_spectrum
echo "noise_nv = $&noise_nv"
.endc
.end
