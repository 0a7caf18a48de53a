.subckt ota vdd vss inp inn out ib half

* bias mirror, 0.5 uA per 4u/4u unit
xmb ib ib vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xmt tail ib vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xm7 out ib vdd vdd sg13_lv_pmos w=20u l=4u ng=5
xmcp vbc ib vdd vdd sg13_lv_pmos w=1u l=4u ng=1 ; a quarter unit, 0.125 uA: the cascode gate draws nothing

* half rate: two more units join the bias diode, so every branch carries half its current
* the switch sits at the source, where its gate swings the whole supply whatever ib sits at; it drops under
* 1 mv at 0.5 uA, so the added units take their share and the branches halve within 1 % at tt
xmbh ib ib sh vdd sg13_lv_pmos w=8u l=4u ng=2
xmsh sh halfb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
* static inverter, each device at the length where its kind leaks least (0.9 na nmos at 0.13 um, 0.1 na pmos
* at 1 um, ff_hot), because long nmos here have the lower threshold
xmhp halfb half vdd vdd sg13_lv_pmos w=0.5u l=1u
xmhn halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode bias, 0.125 uA
* the narrow long xmxb sets x near 3.5 ut, so xm6 and xm6c both stay saturated down to out = 0.2 v
xmcb vbc vbc x vss sg13_lv_nmos w=1u l=1u ng=1
xmxb x vbc vss vss sg13_lv_nmos w=0.25u l=8u ng=1

* input pair, weak inversion for gm and 40 um2 each for flicker
* bulks on the tail to keep vsg low at ss_cold
xm1 d1 inn tail tail sg13_lv_pmos w=20u l=2u ng=2
xm2 n1 inp tail tail sg13_lv_pmos w=20u l=2u ng=2

* mirror load, long for output resistance
xm3 d1 d1 vss vss sg13_lv_nmos w=2u l=12u ng=1
xm4 n1 d1 vss vss sg13_lv_nmos w=2u l=12u ng=1

* second stage, 2.5 uA
* xm6 is shorter than the mirror to keep n1 light, and narrow enough that n1 sits
* above the mirror's knee at ff_hot; the cascode carries the gain at out = 0.2 v
xm6 s6 n1 vss vss sg13_lv_nmos w=10u l=4u ng=5
xm6c out vbc s6 vss sg13_lv_nmos w=20u l=1u ng=10

* miller compensation, about 2 pF and 83 kohm
* the zero sits just below the output pole with 10 pF on out
xrz n1 nz vss rppd w=0.5u l=160u b=0
xcc nz out cap_cmim w=36u l=36u

.ends ota
