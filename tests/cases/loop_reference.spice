* two-pole transconductor loop with the CSA's ports
.subckt csa in out ibias ikrum vdd vss
Xgm out gate vss vss sky130_fd_pr__nfet_g5v0d10v5 gm=10u
Xro out vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 r=1g
Cf in out 100f
Rin in vss 1t

* DC FEEDBACK
Xk vss out in vss sky130_fd_pr__nfet_g5v0d10v5 gm=1n

* SECOND POLE
Ebuffer buffered vss in vss 1
R2 buffered gate 10k
C2 gate vss 1p

* BIAS INPUTS
Rbias ibias vdd 1meg
Rkrum ikrum vdd 1meg
.ends csa
