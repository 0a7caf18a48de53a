.subckt mirror vdd vss in out
xm1 in in vss vss sg13_lv_nmos w=4u l=2u ng=2
xm2 out in vss vss sg13_lv_nmos w=8u l=2u ng=4
xm3 out in vss vss sg13_lv_nmos w=2u l=2u ng=1
xr1 in vss vss rppd w=0.5u l=10u b=0
.ends mirror
