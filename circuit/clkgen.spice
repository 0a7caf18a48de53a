* two-phase non-overlapping clock
* delays quoted are rows of the delay tables for the inverter (wn 0.3 um, wp 0.6 um), as tt / ss / ff

.subckt clkgen vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb

* clock and enable inputs
xm_ckp ckn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    $ small input inverter, 5 ns clk edges keep its crowbar short
xm_ckn ckn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_enp enn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     $ static level, minimum size
xm_enn enn en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* request x = clk and en, so en low forces phase 2
xm_xpa xm ckn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1     $ nor2 rows at l 0.13 um, series pull-up at twice the width
xm_xpb x enn xm vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_xna x ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_xnb x enn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_xbp xb x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_xbn xb x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* phase 1 latch gate, released only once p2 is low
xm_1gpa n1m xb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_1gpb n1 p2 n1m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_1gna n1 xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_1gnb n1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_1ap a1 n1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_1an a1 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* phase 1 non-overlap delay, slow on the rising edge only
* l 16 um, 400 fF: tplh 242 / 282 / 225 ns. The receiver trips below half supply, so the gap is
* 0.7 to 0.8 of that. 300 fF left the fast process at 1.32 V and -20 C just under 100 ns
xm_1dp d1 a1 vdd vdd sg13_lv_pmos w=0.6u l=16u ng=1       $ long channel sets the delay
xm_1dn d1 a1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      $ short channel, so phase 1 ends quickly
xc_1d d1 vss cap_cmim w=16.3u l=16.3u                      $ 400 fF
xm_1rp r1 d1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1         $ long receiver limits crowbar on the slow ramp
xm_1rn r1 d1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xm_1sp s1 r1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_1sn s1 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* early phase 1 drivers, 50 fF each
xm_1up u1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ extra inversion for the true phase, its delay is the skew
xm_1un u1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_1ebp p1eb s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ 50 fF is 25 fF on the table's inverter, under 0.5 ns
xm_1ebn p1eb s1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_1ep p1e u1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_1en p1e u1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* phase 1 early lead, slow on the falling edge of phase 1 only
* l 8 um, 200 fF: tplh 61 / 71 / 56 ns. 100 fF left only 25 ns of lead at ff_hot
xm_1fp f1 s1 vdd vdd sg13_lv_pmos w=0.6u l=8u ng=1        $ long channel sets the lead
xm_1fn f1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc_1f f1 vss cap_cmim w=11.5u l=11.5u                      $ 200 fF
xm_1gp g1 f1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1         $ long receiver limits crowbar on the slow ramp
xm_1gn g1 f1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* late phase 1 drivers, 100 fF each
xm_1vp v1 g1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      $ extra inversion, as above
xm_1vn v1 g1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_1bp p1b g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ 100 fF is 30 fF on the table's inverter, under 0.5 ns
xm_1bn p1b g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_1pp p1 v1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_1pn p1 v1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* phase 2 latch gate, released only once p1 is low
xm_2gpa n2m x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_2gpb n2 p1 n2m vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_2gna n2 x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_2gnb n2 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_2ap a2 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_2an a2 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* phase 2 non-overlap delay, as phase 1
xm_2dp d2 a2 vdd vdd sg13_lv_pmos w=0.6u l=16u ng=1
xm_2dn d2 a2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc_2d d2 vss cap_cmim w=16.3u l=16.3u
xm_2rp r2 d2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xm_2rn r2 d2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1
xm_2sp s2 r2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_2sn s2 r2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* early phase 2 drivers
xm_2up u2 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_2un u2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_2ebp p2eb s2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_2ebn p2eb s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xm_2ep p2e u2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xm_2en p2e u2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* phase 2 early lead, as phase 1
xm_2fp f2 s2 vdd vdd sg13_lv_pmos w=0.6u l=8u ng=1
xm_2fn f2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xc_2f f2 vss cap_cmim w=11.5u l=11.5u
xm_2gp g2 f2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xm_2gn g2 f2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* late phase 2 drivers, 110 fF each with the converter's sampling gate
xm_2vp v2 g2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm_2vn v2 g2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm_2bp p2b g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_2bn p2b g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm_2pp p2 v2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm_2pn p2 v2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends clkgen
