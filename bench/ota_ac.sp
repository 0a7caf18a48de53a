ota loop gain in a capacitive integrator loop
.param loop=1
.param half=0
.param vout={vagnd}

* loop 1 is the first integrator holding (feedback factor 0.93), loop 2 the second integrating (0.57)
.param cf={loop == 1 ? 6.89p : 5.75p}
.param cs={loop == 1 ? 0.52p : 4.3p}
.param cl={loop == 1 ? 6.89p : 7.5p}
.param cwire=0.1p
.param rdc=50Meg

* supplies and bias
vdd vdd 0 {vdd}
vag agsrc 0 {vagnd}
rag agsrc agnd 1k
iref ib 0 1u
vhalf half_level 0 {vdd * half}
rhalf half_level half 10k

* device under test
xdut vdd 0 inp x out ib half ota
rin agnd inp 1k

* loop break at the inverting gate; its dc value moves out to {vout}
vbrk x fb dc {vagnd - vout} ac 1

* feedback network as square mim capacitors
xcf out fb cap_cmim w={sqrt(cf/1.5e-3)} l={sqrt(cf/1.5e-3)}
xcs fb agnd cap_cmim w={sqrt(cs/1.5e-3)} l={sqrt(cs/1.5e-3)}
xcl out agnd cap_cmim w={sqrt(cl/1.5e-3)} l={sqrt(cl/1.5e-3)}
cwire out 0 {cwire}

* dc path across the feedback capacitor, bench only, three decades below crossover
rdc out fb {rdc}

.option method=gear reltol=1e-4
.control
op
let vo = v(out)
let idd = -i(vdd) * 1e6
let tail_vsd = (v(vdd) - v(xdut.tail)) * 1000
echo "out_v = $&vo"
echo "idd_ua = $&idd"
echo "tail_vsd_mv = $&tail_vsd"
if (vo < 0.2) or (vo > 0.7)
  echo "out is outside 0.2 to 0.7 V at the operating point, no margin printed"
  quit 1
end

ac dec 100 1 100Meg
let t = -v(fb) / v(x)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let a = -v(out) / v(x)
let adb = db(a)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
meas ac gbw_hz when adb=0 fall=1
meas ac dcgain_db find adb at=1
let pm = 180 + ph_ugf
echo "pm_deg = $&pm"
.endc
.end
