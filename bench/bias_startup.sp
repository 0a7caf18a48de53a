bias_startup: bias_ref start-up from all nodes at zero, loaded by both otas

* via_en 0 ramps the supply with en following it, via_en 1 ramps en at a steady supply
.param tsup={via_en*1u + (1-via_en)*tramp}
.param ten={via_en*20u + 1n}

* supply behind 10 ohm
vsup sup 0 pwl(0 0 {tsup} {vdd})
rsup sup vdd 10
vidd vdd vddref 0

* static pins through 10 kohm, code 1000
ven enr 0 pwl(0 0 {ten} 0 {ten+tramp} {vdd})
ren enr en 10k
rt3 vdd trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

xdut vddref 0 en trim0 trim1 trim2 trim3 ib1 ib2 bias_ref

* both otas as loads at full rate, inputs at agnd
vreference reference 0 {vagnd}
rreference reference agnd 1k
xload1 vdd 0 agnd agnd out1 nd1 0 ota
xload2 vdd 0 agnd agnd out2 nd2 0 ota
cload1 out1 0 7p
cload2 out2 0 10p
vm1 nd1 ib1 0
vm2 nd2 ib2 0

.options method=gear reltol=1e-4
.tran {(ten+tramp+300u)/2000} {ten+tramp+300u} uic

* settled current, averaged over the last 50 us
.meas tran iref_avg avg i(vm1) from={ten+tramp+250u} to={ten+tramp+300u}
.meas tran iref_ua param='iref_avg*1e6'
.end
