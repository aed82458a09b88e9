* ideal stand-ins for the two kit transistors of the loop reference cell
* The loop split knows a driver of out only by the kit's transistor names, so the ideal
* transconductor and output resistance take those names here.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b gm=10u
g1 d s g s {gm}
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b r=1g
r1 d s {r}
.ends sky130_fd_pr__pfet_g5v0d10v5
