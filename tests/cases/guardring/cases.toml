# Each case is drawn from the parts in parts.toml into a cell named after the case, unless cell is
# given. swap replaces a part, wherever it is used, by another. status is the command's exit status,
# and says is a piece of its last line (status 0 and 1) or of its error (status 2).

[good]
parts = ["contacted_ring", "tie_vss", "device"]
status = 0
says = "pass"

[label_on_li]
parts = ["contacted_ring", "tie_vss", "device_wiring", "in_label_on_li"]
status = 0
says = "pass"

[no_ring]
parts = ["tie_vss", "device"]
status = 1
says = "no closed ring of p+ tap"

[ring_gap]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["ring", "ring_gap"]]
status = 1
says = "open, with a gap of about 0.500 um"

[ring_on_vref]
parts = ["contacted_ring", "tie_vref", "device"]
status = 1
says = "the ring's net carries no vss label (it carries vref)"

[device_outside]
parts = ["contacted_ring", "tie_vss", "device", "device_outside"]
status = 1
says = "9 shapes of in or its devices lie outside the ring or on it, the first diff"

[wire_on_ring]
parts = ["contacted_ring", "tie_vss", "device", "wire_on_ring"]
status = 1
says = "1 shape of in or its devices lies outside the ring or on it, the first met2"

[met1_open]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["ring_met1", "ring_met1_open"]]
status = 1
says = "the ring's met1 does not close round the ring"

[licon_gap_within]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["licon_right", "licon_right_gap_0980"]]
status = 0
says = "pass"

[licon_gap_past]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["licon_right", "licon_right_gap_1020"], ["mcon_right", "mcon_right_gap_0980"]]
status = 1
says = "1.020 um of the ring has no licon cut"

[mcon_gap_past]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["licon_right", "licon_right_gap_0980"], ["mcon_right", "mcon_right_gap_1020"]]
status = 1
says = "1.020 um of the ring has no mcon cut"

[licon_gaps_long_left]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["licon_left", "licon_left_gap_1020"], ["licon_right", "licon_right_gap_0600"]]
status = 1
says = "1.020 um of the ring has no licon cut"

[licon_gaps_long_right]
parts = ["contacted_ring", "tie_vss", "device"]
swap = [["licon_left", "licon_left_gap_0600"], ["licon_right", "licon_right_gap_1020"]]
status = 1
says = "1.020 um of the ring has no licon cut"

[inner_ring_bare]
parts = ["contacted_ring", "inner_bare_ring", "tie_vss", "device"]
status = 1
says = "the ring's net carries no vss label"

[outer_ring_bare]
parts = ["outer_bare_ring", "contacted_ring", "tie_vss", "device"]
status = 0
says = "pass"

[no_cell]
parts = ["contacted_ring", "tie_vss", "device"]
cell = "other"
status = 2
says = "no cell no_cell (top cells: other)"

[no_in_label]
parts = ["contacted_ring", "tie_vss", "device_wiring"]
status = 2
says = "no label in in the cell"

[in_label_on_met5]
parts = ["contacted_ring", "tie_vss", "device_wiring", "in_label_on_met5"]
status = 2
says = "is on a layer the check does not read"

[in_label_off_metal]
parts = ["contacted_ring", "tie_vss", "device_wiring", "in_label_off_metal"]
status = 2
says = "lies on no met2 shape"

[met5_drawn]
parts = ["contacted_ring", "tie_vss", "device", "met5_wire"]
status = 2
says = "the cell draws via4 (71/44), a layer the check does not read"

[in_split]
parts = ["contacted_ring", "tie_vss", "device", "second_in_label"]
status = 1
says = "the labels of in lie on 2 separate nets"
