# The first cut of designs/csa.toml with C_K at half its width, a loop case whose
# opened loop has right-half-plane poles near DC.
# Sizes are in um. A device with fingers > 1 is that many equal instances in
# parallel, and one with stack > 1 is that many equal instances in series.

[design]
cell = "csa"
cdet_ff = 100
ibias_na = 300
ikrum_na = 20

# GAIN STAGE
[device.m4]
kind = "nfet"
w = 5.0
l = 1.0
fingers = 4
role = "input transistor"

[device.m5]
kind = "pfet"
w = 0.42
l = 18.0
fingers = 12
role = "current source into the folding node"

[device.m6]
kind = "pfet"
w = 4.0
l = 0.5
role = "PMOS cascode"

[device.m7]
kind = "pfet"
w = 1.0
l = 4.0
role = "booster of the PMOS cascode"

[device.m8]
kind = "nfet"
w = 0.6
l = 8.0
role = "sink loading M7"

[device.m9]
kind = "nfet"
w = 2.0
l = 1.0
role = "NMOS cascode"

[device.m10]
kind = "nfet"
w = 0.6
l = 8.0
fingers = 4
role = "sink of the folded branch"

[device.m11]
kind = "nfet"
w = 2.0
l = 1.0
role = "booster of the NMOS cascode"

[device.m12]
kind = "pfet"
w = 0.42
l = 18.0
stack = 2
role = "source loading M11"

# KRUMMENACHER NETWORK
[device.m1]
kind = "nfet"
w = 0.42
l = 1.0
fingers = 2
role = "pair device on V_REF"

[device.m2]
kind = "nfet"
w = 0.42
l = 1.0
fingers = 2
role = "pair device on out"

[device.m3]
kind = "pfet"
w = 0.42
l = 20.0
stack = 4
role = "leakage source"

[device.m13]
kind = "nfet"
w = 0.42
l = 8.0
role = "tail sink of the pair"

[device.m14]
kind = "pfet"
w = 0.42
l = 8.0
stack = 2
role = "source into node K"

# BIAS MIRRORS
[device.mpb]
kind = "pfet"
w = 0.42
l = 18.0
role = "diode on ibias"

[device.mpn]
kind = "pfet"
w = 0.42
l = 18.0
stack = 2
role = "leg into the NMOS bias diode"

[device.mnb]
kind = "nfet"
w = 0.6
l = 8.0
role = "NMOS bias diode"

[device.mkp]
kind = "pfet"
w = 0.42
l = 8.0
role = "diode on ikrum"

[device.mkl]
kind = "pfet"
w = 0.42
l = 8.0
role = "leg into the tail bias diode"

[device.mkd]
kind = "nfet"
w = 0.42
l = 8.0
role = "tail bias diode"

# V_REF REPLICA
[device.mpr]
kind = "pfet"
w = 0.42
l = 18.0
stack = 3
role = "replica leg"

[device.mr]
kind = "nfet"
w = 0.42
l = 20.0
role = "replica diode, sets V_REF"

# CAPACITORS
[capacitor.cf]
w = 2.0
l = 2.0
role = "feedback capacitor C_F"

[capacitor.ck]
w = 9.5
l = 19.0
fingers = 2
role = "filter capacitor C_K on node K"

[capacitor.ctail]
w = 15.0
l = 15.0
role = "filter on the tail mirror gate, keeps mirror noise off the input"

[capacitor.cref]
w = 15.0
l = 15.0
role = "filter on V_REF"

# PARASITICS
# Wiring and drain junctions on each node in fF, from the extraction by signoff
# run at tt of the layout with the tail sink beside the pair (capacitors of the
# extracted netlist, and the junction capacitance that ngspice gives its devices
# at the operating point). The coupling between in and out acts as part of C_F
# and is left off both nodes.
[parasitics]
in = 10.2
out = 9.6
fold = 20.6
tail = 5.0
nk = 127.9
cf = 1.01

# LAYOUT
# Roles that the floorplan reads: the net inside the guard ring, the output,
# the input transistor, and the common-centroid pair.
[layout]
floorplan = "csa"

[layout.nets]
guarded = "in"
output = "out"

[layout.devices]
input = "m4"
pair = ["m1", "m2"]
