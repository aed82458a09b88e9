# A small grid for the table tests. The nf = 4 geometry at 5 um fingers and
# L = 0.5 um is the one that the kit refuses when ngspice bins on total width.

[grid.test]
widths = [1, 5]
lengths = [0.5, 1, 2, 4]
fingers = [1, 4]
vgs = {start = 0.0, stop = 3.3, step = 0.1}
vds = [0, 0.5, 1.0, 1.5, 3.3]
vsb = [0, 0.5]
temps = [-40, 27, 85]

[grid.test.noise]
vgs = [0.6, 1.0, 1.2, 1.5]
vds = [0.5, 1.5]
vsb = [0, 0.5]
