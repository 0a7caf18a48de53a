* mirror, written by hand in the form of Magic's extraction
.subckt mirror vdd vss in out
X0 in in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=4.4u w=2u l=2u pre_layout=0
X1 vss in in vss sg13_lv_nmos ad=0.6p pd=4.4u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X3 vss in out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
+ 
X5 vss in out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X6 out in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X8 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X9 in vss vss rppd w=0.5u l=10u b=0
Cw0 in vss 1.5e-15
Cw1 out vss 2.5e-15
.ends mirror
