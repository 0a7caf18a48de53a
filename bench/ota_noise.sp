ota input noise in unity feedback
.param cl=7.5p

vdd vdd 0 {vdd}
vag agnd 0 dc {vagnd} ac 1
iref ib 0 1u

* the source resistor is left noiseless so that only the ota is referred to the input
xdut vdd 0 inp out out ib 0 ota
rin agnd inp 1k noisy=0
xcl out 0 cap_cmim w={sqrt(cl/1.5e-3)} l={sqrt(cl/1.5e-3)}

.control
op
let vo = v(out)
echo "out_v = $&vo"

noise v(out) vag lin 2 1k 20k
setplot noise1
let d1k = inoise_spectrum[0] * 1e9
let d20k = inoise_spectrum[1] * 1e9
echo "vn_1k_nv = $&d1k"
echo "vn_20k_nv = $&d20k"

noise v(out) vag dec 50 1 4k
setplot noise4
let vn = inoise_total * 1e6
echo "vn_in_uv = $&vn"
.endc
.end
