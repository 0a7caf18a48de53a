* loop gain of each OTA in the held filter, broken at its inverting gate; no margin unless u1 and u2 sit
* within 0.2 to 0.7 V at the operating point
.control
op
let u1_op = v(u1)
let u2_op = v(vout)
echo "u1_op_v = $&u1_op"
echo "u2_op_v = $&u2_op"
if (u1_op < 0.2) or (u1_op > 0.7) or (u2_op < 0.2) or (u2_op > 0.7)
  echo "u1 or u2 lies outside 0.2 to 0.7 V at the operating point, no margin printed"
  quit 1
end

alter @vbreak1[acmag] = 1
ac dec 50 10 100meg
let loop1 = -v(vg1) / v(gate1)
let loop1_db = db(loop1)
let loop1_deg = 180 / pi * cph(loop1)
meas ac ugf_int1_hz when loop1_db=0 fall=1
meas ac phase1_deg find loop1_deg at=ugf_int1_hz
let pm1 = 180 + phase1_deg
echo "pm_int1_deg = $&pm1"

alter @vbreak1[acmag] = 0
alter @vbreak2[acmag] = 1
ac dec 50 10 100meg
let loop2 = -v(vg2) / v(gate2)
let loop2_db = db(loop2)
let loop2_deg = 180 / pi * cph(loop2)
meas ac ugf_int2_hz when loop2_db=0 fall=1
meas ac phase2_deg find loop2_deg at=ugf_int2_hz
let pm2 = 180 + phase2_deg
echo "pm_int2_deg = $&pm2"
.endc
