* A small extracted csa for the allowance check. Node totals: in 7 fF, out 7 fF,
* fold 14 fF, gp 4 fF, nb 6 fF, tail 3 fF, nk 101 fF, and 1 fF between in and out.
.subckt csa in out ibias ikrum vdd vss
X0 in out sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 in vss 6.0e-15
Cw1 in nk 1.0e-15
Cw2 in out 1.0e-15
Cw3 out vss 5f
Cw4 fold vdd 12.0e-15
Cw5 fold out 2.0e-15
Cw6 tail vss 2.0e-15
Cw7 tail vref
+ 1.0e-15
Cw8 nk vdd 100.0e-15
Cw9 gp vdd 4f
Cw10 nb vss 6f
.ends csa
