[[cell]]
name = "csa"
ports = "in out ibias ikrum vdd vss"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "sensitivity"
figure = "tran.gain_mv_per_ke"
min = 11.25
max = 18.75
unit = "mV/ke-"
about = "peak output per collected charge"

[[spec]]
name = "sensitivity_mc"
figure = "tran.gain_mv_per_ke"
min = 11.25
max = 18.75
samples = 3
unit = "mV/ke-"
about = "every one of 3 mismatch samples at tt"

[[spec]]
name = "current"
figure = "op.idd_ua"
max = 5
unit = "uA"
about = "current from the vdd supply"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 200
unit = "e- rms"
about = "equivalent noise charge with the pad network"

[[spec]]
name = "width"
figure = "$top.width_um"
max = 50
unit = "um"
stretch = true
