bias_ref trim steps through the 16 codes at a steady supply

.param tcode=10u tstart=60u

* supply behind 10 ohm, fast defined start
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdd 10
vidd vdd vddref 0

* static pins through 10 kohm; the code counts up from 0 every tcode after tstart
ren vdd en 10k
vt0 t0 0 pulse(0 {vdd} {tstart+1*tcode} 10n 10n {1*tcode-10n} {2*tcode})
vt1 t1 0 pulse(0 {vdd} {tstart+2*tcode} 10n 10n {2*tcode-10n} {4*tcode})
vt2 t2 0 pulse(0 {vdd} {tstart+4*tcode} 10n 10n {4*tcode-10n} {8*tcode})
vt3 t3 0 pulse(0 {vdd} {tstart+8*tcode} 10n 10n {8*tcode-10n} {16*tcode})
rt0 t0 trim0 10k
rt1 t1 trim1 10k
rt2 t2 trim2 10k
rt3 t3 trim3 10k

xdut vddref 0 en trim0 trim1 trim2 trim3 ib1 ib2 bias_ref

* ota bias diodes, bench only
xpl1 nd1 nd1 vdd vdd sg13_lv_pmos w=2u l=4u
vm1 nd1 ib1 0
xpl2 nd2 nd2 vdd vdd sg13_lv_pmos w=2u l=4u
vm2 nd2 ib2 0

.options method=gear reltol=1e-4
.control
save i(vm1) i(vm2) i(vidd) v(ib1) v(vdd)
tran 100n 220u uic
* the window times repeat tstart and tcode, which .control cannot read
let c = 0
while c < 16
  let t2 = 60u + (c + 1) * 10u - 0.5u
  let t1 = t2 - 4u
  meas tran icode avg i(vm1) from=$&t1 to=$&t2
  let iua = icode * 1e6
  set name = "iref{$&c}_ua"
  echo $name = $&iua
  if c = 8
    meas tran i2code avg i(vm2) from=$&t1 to=$&t2
    meas tran iddcode avg i(vidd) from=$&t1 to=$&t2
    meas tran vibcode avg v(ib1) from=$&t1 to=$&t2
    let i2ua = i2code * 1e6
    let iddua = iddcode * 1e6
    meas tran vddcode avg v(vdd) from=$&t1 to=$&t2
    let vibcode = vddcode - vibcode
    echo "iref_ib2_ua = $&i2ua"
    echo "idd_ref_ua = $&iddua"
    echo "vdd_minus_ib1 = $&vibcode"
  end
  let c = c + 1
end
.endc
.end
