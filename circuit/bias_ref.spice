.subckt bias_ref vdd vss en trim0 trim1 trim2 trim3 ib1 ib2

* beta multiplier, weak inversion
xm1 vgn vgn vss vss sg13_lv_nmos w=27u l=12u ng=18 ; 18 unit fingers, so 35 units carry twice the core current
xm2 vgp vgn nr vss sg13_lv_nmos w=108u l=12u ng=72 ; 4x m1, about 50 mv across the resistor
xm3 vgp vgp ps3 vdd sg13_lv_pmos w=3u l=8u ; long l for 1:1 branch ratio over 0.4 v of vsd difference
xm4 vgn vgp ps4 vdd sg13_lv_pmos w=3u l=8u ; matches xm3
xr1 nr nr1 vss rppd w=0.5u l=31.9u b=0 ; about 100 kohm in all, sets 0.5 ua a branch
xr2 nr1 nr2 vss rppd w=0.5u l=31.9u b=0
xr3 nr2 nr3 vss rppd w=0.5u l=31.9u b=0
xr4 nr3 nr4 vss rppd w=0.5u l=31.9u b=0
xr5 nr4 nr5 vss rppd w=0.5u l=31.9u b=0
xr6 nr5 vss vss rppd w=0.5u l=31.9u b=0

* start-up
xms1 vgp ns vgn vss sg13_lv_nmos w=1u l=1u ; pulls current from vgp into vgn, vgs below -0.1 v once running
xms2 ns vgn vss vss sg13_lv_nmos w=12u l=12u ; 8 units, sinks several times the pull-up current
xms3 ns enb nsu vdd sg13_lv_pmos w=0.15u l=100u ; weak pull-up, about 30 na with xms4
xms4 nsu enb vdd vdd sg13_lv_pmos w=0.15u l=100u ; second half of the pull-up

* power-down
xmi1 enb en vdd vdd sg13_lv_pmos w=0.5u l=1u ; enable inverter, each device at its least leakage
xmi2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; a tenth of the 1 um leakage, because long nmos have the lower threshold
xmp1 ps3 enb vdd vdd sg13_lv_pmos w=2u l=1u ; cuts both branches, so the 72 fingers of xm2 leak no current in power-down
xmp4 ps4 enb vdd vdd sg13_lv_pmos w=2u l=1u ; matches xmp1, few mv drop
xmp2 vgn enb vss vss sg13_lv_nmos w=1u l=1u ; holds vgn and every mirror unit off
xmp3 ns enb vss vss sg13_lv_nmos w=1u l=1u ; keeps xms1 off

* trim bit complements, NOR with enb
* They go low in power-down, because the steering switches that they hold on draw 3 nA of gate current per
* um2 at ff_hot (44 nA in all at code 1000). The nmos are short and the pmos long, where each kind leaks least.
xmi30 trim3b trim3 nor3 vdd sg13_lv_pmos w=0.5u l=1u
xmi32 nor3 enb vdd vdd sg13_lv_pmos w=0.5u l=1u
xmi31 trim3b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi33 trim3b enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi20 trim2b trim2 nor2 vdd sg13_lv_pmos w=0.5u l=1u
xmi22 nor2 enb vdd vdd sg13_lv_pmos w=0.5u l=1u
xmi21 trim2b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi23 trim2b enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi10 trim1b trim1 nor1 vdd sg13_lv_pmos w=0.5u l=1u
xmi12 nor1 enb vdd vdd sg13_lv_pmos w=0.5u l=1u
xmi11 trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi13 trim1b enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi00 trim0b trim0 nor0 vdd sg13_lv_pmos w=0.5u l=1u
xmi02 nor0 enb vdd vdd sg13_lv_pmos w=0.5u l=1u
xmi01 trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi03 trim0b enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* cascode bias, holds the unit drains at the vds of xm1
xm5 vcas vgp ps5 vdd sg13_lv_pmos w=0.3u l=16u ; about 40 na, a small share of the supply
xmp5 ps5 enb vdd vdd sg13_lv_pmos w=0.5u l=1u ; power-down
xmcd vcas vcas ncr vss sg13_lv_nmos w=0.5u l=8u ; 1.5x the current density of the output cascodes, lifts their sources above vgn
xmcr ncr ncr vss vss sg13_lv_nmos w=1.5u l=12u ; one unit at 1.3x the unit current, ncr sits just above vgn
xmp6 vcas enb vss vss sg13_lv_nmos w=0.5u l=1u ; turns the output cascodes off in power-down
* The output cascodes still leak 9 na (ff_hot) out of ib1 and ib2 in power-down, which each ota's bias diode would
* mirror 3.1 times into its branches, so both pins are pulled to vdd while en is low.
xmq1 ib1 en vdd vdd sg13_lv_pmos w=0.5u l=1u
xmq2 ib2 en vdd vdd sg13_lv_pmos w=0.5u l=1u

* trim mirror of ib1
* each output has its own trimmed mirror, so no extra diode branch adds to the supply current
* Each trim group is one instance of 1.5u x 12u fingers (18 um2 a unit). The kit scales mismatch
* with the whole gate area of an instance, so groups draw apart as separate instances should.
xmc1 ib1 vcas s1 vss sg13_lv_nmos w=5u l=2u ; cascode, also the enable switch
xmk1 vdd vcas sd1 vss sg13_lv_nmos w=5u l=2u ; dump cascode, holds steered units at the drain voltage of the used ones
* 27 units, always on
xmt1b s1 en d1b vss sg13_lv_nmos w=27u l=1u ng=27 ; always on, so the base units see the drop of the switched ones
xmu1b d1b vgn vss vss sg13_lv_nmos w=40.5u l=12u ng=27
* 1 unit, steered by trim0
xmt1t0 s1 trim0 d1t0 vss sg13_lv_nmos w=1u l=1u ng=1 ; one 1u x 1u finger a unit keeps drop and off leakage in proportion
xmd1t0 sd1 trim0b d1t0 vss sg13_lv_nmos w=1u l=1u ng=1 ; steers an unused group to the dump cascode, so the off output switch sees a negative vgs and no vds
xmu1t0 d1t0 vgn vss vss sg13_lv_nmos w=1.5u l=12u ng=1
* 2 units, steered by trim1
xmt1t1 s1 trim1 d1t1 vss sg13_lv_nmos w=2u l=1u ng=2
xmd1t1 sd1 trim1b d1t1 vss sg13_lv_nmos w=2u l=1u ng=2
xmu1t1 d1t1 vgn vss vss sg13_lv_nmos w=3u l=12u ng=2
* 4 units, steered by trim2
xmt1t2 s1 trim2 d1t2 vss sg13_lv_nmos w=4u l=1u ng=4
xmd1t2 sd1 trim2b d1t2 vss sg13_lv_nmos w=4u l=1u ng=4
xmu1t2 d1t2 vgn vss vss sg13_lv_nmos w=6u l=12u ng=4
* 8 units, steered by trim3
xmt1t3 s1 trim3 d1t3 vss sg13_lv_nmos w=8u l=1u ng=8
xmd1t3 sd1 trim3b d1t3 vss sg13_lv_nmos w=8u l=1u ng=8
xmu1t3 d1t3 vgn vss vss sg13_lv_nmos w=12u l=12u ng=8

* trim mirror of ib2
xmc2 ib2 vcas s2 vss sg13_lv_nmos w=5u l=2u ; cascode, also the enable switch
xmk2 vdd vcas sd2 vss sg13_lv_nmos w=5u l=2u
* 27 units, always on
xmt2b s2 en d2b vss sg13_lv_nmos w=27u l=1u ng=27
xmu2b d2b vgn vss vss sg13_lv_nmos w=40.5u l=12u ng=27
* 1 unit, steered by trim0
xmt2t0 s2 trim0 d2t0 vss sg13_lv_nmos w=1u l=1u ng=1
xmd2t0 sd2 trim0b d2t0 vss sg13_lv_nmos w=1u l=1u ng=1
xmu2t0 d2t0 vgn vss vss sg13_lv_nmos w=1.5u l=12u ng=1
* 2 units, steered by trim1
xmt2t1 s2 trim1 d2t1 vss sg13_lv_nmos w=2u l=1u ng=2
xmd2t1 sd2 trim1b d2t1 vss sg13_lv_nmos w=2u l=1u ng=2
xmu2t1 d2t1 vgn vss vss sg13_lv_nmos w=3u l=12u ng=2
* 4 units, steered by trim2
xmt2t2 s2 trim2 d2t2 vss sg13_lv_nmos w=4u l=1u ng=4
xmd2t2 sd2 trim2b d2t2 vss sg13_lv_nmos w=4u l=1u ng=4
xmu2t2 d2t2 vgn vss vss sg13_lv_nmos w=6u l=12u ng=4
* 8 units, steered by trim3
xmt2t3 s2 trim3 d2t3 vss sg13_lv_nmos w=8u l=1u ng=8
xmd2t3 sd2 trim3b d2t3 vss sg13_lv_nmos w=8u l=1u ng=8
xmu2t3 d2t3 vgn vss vss sg13_lv_nmos w=12u l=12u ng=8

.ends bias_ref
