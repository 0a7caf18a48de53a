* pair, written by hand in the form of Magic's flat extraction of two mirror cells
.subckt pair vdd vss bias out
X0 bias bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=4.4u w=2u l=2u pre_layout=0
X1 vss bias bias vss sg13_lv_nmos ad=0.6p pd=4.4u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X2 mid bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X3 vss bias mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X4 mid bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X5 vss bias mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X6 mid bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X7 mid mid vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X8 vss mid mid vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X9 out mid vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X10 vss mid out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X11 out mid vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X12 vss mid out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X13 out mid vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u pre_layout=0
X14 bias vss vss rppd w=0.5u l=10u b=0
X15 mid vss vss rppd w=0.5u l=10u b=0
Cw0 mid vss 3.5e-15
.ends pair
