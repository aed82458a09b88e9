v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {csa.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -100 -40 0 1 {name=p1 lab=n_in}
C {opin.sym} 100 0 0 0 {name=p2 lab=n_out}
C {ipin.sym} -100 0 0 0 {name=p3 lab=n_ibias}
C {ipin.sym} -100 40 0 0 {name=p4 lab=n_ikrum}
C {iopin.sym} 0 -100 0 0 {name=p5 lab=n_vdd}
C {iopin.sym} 0 100 0 0 {name=p6 lab=n_vss}
