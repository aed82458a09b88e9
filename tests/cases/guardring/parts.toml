# Boxes are x0, y0, x1, y1 in um. A cut row fills its box with square cuts from the low end of its
# long side. A label is a text at a point, and a pin is a box on the pin datatype.

[layers]
nwell = [64, 20]
diff = [65, 20]
tap = [65, 44]
poly = [66, 20]
licon = [66, 44]
li = [67, 20]
mcon = [67, 44]
met1 = [68, 20]
via1 = [68, 44]
met2 = [69, 20]
met2_label = [69, 5]
met2_pin = [69, 16]
li_label = [67, 5]
met5_label = [72, 5]
via4 = [71, 44]
met5 = [72, 20]
nsdm = [93, 44]
psdm = [94, 20]

# RING
# 20 x 14 um outside, 0.41 um wide, with its centre line 0.205 um in from the outer edge

[contacted_ring]
parts = ["ring", "ring_li", "ring_met1", "licon_bottom_top", "licon_left", "licon_right",
         "mcon_bottom_top", "mcon_left", "mcon_right"]

[ring.boxes]
tap = [[0.0, 0.0, 20.0, 0.41], [0.0, 13.59, 20.0, 14.0], [0.0, 0.0, 0.41, 14.0], [19.59, 0.0, 20.0, 14.0]]
psdm = [[-0.125, -0.125, 20.125, 0.535], [-0.125, 13.465, 20.125, 14.125], [-0.125, -0.125, 0.535, 14.125],
        [19.465, -0.125, 20.125, 14.125]]

[ring_gap.boxes]
tap = [[0.0, 0.0, 20.0, 0.41], [0.0, 13.59, 20.0, 14.0], [0.0, 0.0, 0.41, 14.0], [19.59, 0.0, 20.0, 6.75],
       [19.59, 7.25, 20.0, 14.0]]
psdm = [[-0.125, -0.125, 20.125, 0.535], [-0.125, 13.465, 20.125, 14.125], [-0.125, -0.125, 0.535, 14.125],
        [19.465, -0.125, 20.125, 6.75], [19.465, 7.25, 20.125, 14.125]]

[ring_li.boxes]
li = [[0.07, 0.04, 19.93, 0.37], [0.07, 13.63, 19.93, 13.96], [0.04, 0.07, 0.37, 13.93], [19.63, 0.07, 19.96, 13.93]]

[ring_met1.boxes]
met1 = [[0.09, 0.06, 19.91, 0.35], [0.09, 13.65, 19.91, 13.94], [0.06, 0.09, 0.35, 13.91], [19.65, 0.09, 19.94, 13.91]]

[ring_met1_open.boxes]
met1 = [[0.09, 0.06, 19.91, 0.35], [0.09, 13.65, 19.91, 13.94], [0.06, 0.09, 0.35, 13.91], [19.65, 0.09, 19.94, 6.5],
        [19.65, 7.5, 19.94, 13.91]]

[outer_bare_ring.boxes]
tap = [[-3.0, -3.0, 23.0, -2.59], [-3.0, 16.59, 23.0, 17.0], [-3.0, -3.0, -2.59, 17.0], [22.59, -3.0, 23.0, 17.0]]
psdm = [[-3.125, -3.125, 23.125, -2.465], [-3.125, 16.465, 23.125, 17.125], [-3.125, -3.125, -2.465, 17.125],
        [22.465, -3.125, 23.125, 17.125]]

[inner_bare_ring.boxes]
tap = [[2.0, 2.0, 18.0, 2.41], [2.0, 11.59, 18.0, 12.0], [2.0, 2.0, 2.41, 12.0], [17.59, 2.0, 18.0, 12.0]]
psdm = [[1.875, 1.875, 18.125, 2.535], [1.875, 11.465, 18.125, 12.125], [1.875, 1.875, 2.535, 12.125],
        [17.465, 1.875, 18.125, 12.125]]

# RING CONTACTS
# licon 0.17 um at 0.34 um pitch, mcon 0.17 um at 0.36 um pitch, as the kit's cut rules place them

[[licon_bottom_top.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[0.15, 0.12, 19.85, 0.29], [0.15, 13.71, 19.85, 13.88]]

[[licon_left.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[0.12, 0.65, 0.29, 13.35]]

[[licon_left_gap_1020.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[0.12, 0.65, 0.29, 6.26], [0.12, 7.28, 0.29, 13.35]]

[[licon_left_gap_0600.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[0.12, 0.65, 0.29, 6.26], [0.12, 6.86, 0.29, 13.35]]

[[licon_right.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[19.71, 0.65, 19.88, 13.35]]

# the first row ends exactly at a cut edge, 6.26 um
[[licon_right_gap_1020.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[19.71, 0.65, 19.88, 6.26], [19.71, 7.28, 19.88, 13.35]]

[[licon_right_gap_0980.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[19.71, 0.65, 19.88, 6.26], [19.71, 7.24, 19.88, 13.35]]

[[licon_right_gap_0600.cuts]]
layer = "licon"
size = 0.17
space = 0.17
rows = [[19.71, 0.65, 19.88, 6.26], [19.71, 6.86, 19.88, 13.35]]

[[mcon_bottom_top.cuts]]
layer = "mcon"
size = 0.17
space = 0.19
rows = [[0.15, 0.12, 19.85, 0.29], [0.15, 13.71, 19.85, 13.88]]

[[mcon_left.cuts]]
layer = "mcon"
size = 0.17
space = 0.19
rows = [[0.12, 0.65, 0.29, 13.35]]

[[mcon_right.cuts]]
layer = "mcon"
size = 0.17
space = 0.19
rows = [[19.71, 0.65, 19.88, 13.35]]

# the first row's last cut ends at 6.22 um
[[mcon_right_gap_1020.cuts]]
layer = "mcon"
size = 0.17
space = 0.19
rows = [[19.71, 0.65, 19.88, 6.26], [19.71, 7.24, 19.88, 13.35]]

[[mcon_right_gap_0980.cuts]]
layer = "mcon"
size = 0.17
space = 0.19
rows = [[19.71, 0.65, 19.88, 6.26], [19.71, 7.20, 19.88, 13.35]]

# SUPPLY TIES
# met2 from the ring's left met1 out to a labelled trunk

[tie_vss.boxes]
via1 = [[0.13, 6.925, 0.28, 7.075]]
met2 = [[-3.0, 6.86, 0.345, 7.14]]
met2_pin = [[-3.0, 6.86, -2.0, 7.14]]

[[tie_vss.labels]]
text = "vss"
layer = "met2_label"
at = [-2.5, 7.0]

[tie_vref.boxes]
via1 = [[0.13, 6.925, 0.28, 7.075]]
met2 = [[-2.0, 6.86, 0.345, 7.14], [-3.5, 2.0, -3.22, 12.0]]
met2_pin = [[-3.5, 2.0, -3.22, 12.0]]

[[tie_vref.labels]]
text = "vref"
layer = "met2_label"
at = [-1.5, 7.0]

[[tie_vref.labels]]
text = "vss"
layer = "met2_label"
at = [-3.36, 3.0]

# DEVICES ON THE INPUT
# two nfets inside the ring: the drain of the lower one and the gate of the upper one are on in

[device]
parts = ["device_wiring", "in_label"]

[device_wiring.boxes]
diff = [[4.0, 4.0, 6.0, 5.0], [4.0, 9.0, 6.0, 10.0]]
nsdm = [[3.875, 3.875, 6.125, 5.125], [3.875, 8.875, 6.125, 10.125]]
poly = [[4.9, 3.8, 5.1, 5.2], [4.9, 8.8, 5.1, 10.8], [4.83, 10.8, 5.17, 11.14]]
licon = [[5.5, 4.415, 5.67, 4.585], [4.915, 10.885, 5.085, 11.055]]
li = [[5.45, 4.33, 5.72, 11.12], [4.87, 10.85, 5.72, 11.12]]
mcon = [[5.5, 6.915, 5.67, 7.085]]
met1 = [[5.44, 6.85, 5.73, 7.15]]
via1 = [[5.51, 6.925, 5.66, 7.075]]
met2 = [[5.445, 6.0, 5.725, 8.0]]

[in_label.boxes]
met2_pin = [[5.445, 6.0, 5.725, 8.0]]

[[in_label.labels]]
text = "in"
layer = "met2_label"
at = [5.585, 7.5]

[[in_label_on_li.labels]]
text = "in"
layer = "li_label"
at = [5.585, 9.0]

[[in_label_on_met5.labels]]
text = "in"
layer = "met5_label"
at = [5.585, 7.5]

[[in_label_off_metal.labels]]
text = "in"
layer = "met2_label"
at = [8.0, 7.5]

# a third nfet, its drain on in, 2 um right of the ring
[device_outside.boxes]
diff = [[22.0, 7.0, 24.0, 9.0]]
nsdm = [[21.875, 6.875, 24.125, 9.125]]
poly = [[22.9, 6.8, 23.1, 9.2]]
licon = [[23.4, 7.775, 23.57, 7.945]]
li = [[23.35, 7.7, 23.62, 8.02]]
mcon = [[23.4, 7.775, 23.57, 7.945]]
met1 = [[23.34, 7.715, 23.63, 8.005]]
via1 = [[23.41, 7.785, 23.56, 7.935]]
met2 = [[5.445, 7.72, 23.64, 8.0]]

# in's met2 run out over the ring's right side, ending on it
[wire_on_ring.boxes]
met2 = [[5.445, 6.86, 19.8, 7.14]]

# in taken up to met5 inside the ring
[met5_wire.boxes]
via4 = [[5.0, 7.5, 5.2, 7.7]]
met5 = [[4.0, 7.0, 6.0, 9.0]]

# a second in label on met2 that nothing joins to the first
[second_in_label.boxes]
met2 = [[8.0, 6.0, 8.28, 8.0]]

[[second_in_label.labels]]
text = "in"
layer = "met2_label"
at = [8.14, 7.0]
