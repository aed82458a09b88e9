* csa, extracted by Magic
.subckt csa in out ibias ikrum vdd vss
X0 fold__a_1t0 in__label0xt1 vss__label5xt0 vss__label5xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=1
X1 out__label1xt0 gp fold__a_1t1 vdd__label4xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=1.1 pd=8.5 as=1.1 ps=8.5 w=4 l=0.5
X2 in__label0xt2 out__label1xt1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Rw0 vdd vdd__label4xn0 0.4
Rw1 vdd__label4xn0 vdd__label4xt0 0.3
Rw2 vdd vdd__label4xt0 0.5
Rw3 vss vss__label5xt0 0.2
Rw4 vss__label5xt0 vss__label5xt1 0.2
Rw5 in in__label0xt1 210.5
Rw6 in in__label0xt2 7.3
Rw7 out out__label1xt0 80.0
Rw8 out out__label1xt1 9.3
Rw9 fold__a_1t0 fold__a_1t1 12.0
C0 in__label0xt1 vss 2.1f
C1 out__label1xt0 vdd__label4xn0 1.5f
C2 fold__a_1t1 vss__label5xt1 3.0f
C3 vdd__label4xn0 vss__label5xt0 4.0f
C4 vdd vdd__label4xt0 0.1f
.ends csa
