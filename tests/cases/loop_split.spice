* two drivers, three loads and one unrelated device on out
.subckt amp in out bias vdd vss
Xn1 fold in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=1.0 nf=1
Xp1 out bias fold vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 nf=1
Xn2 nc bias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=1.0 nf=1
Xn3 out
+ bias nc vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=1.0 nf=1
Xn4 nk out vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6.0 nf=1
Xc1 in out sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
C1 out vss 1.5f
.ends amp
