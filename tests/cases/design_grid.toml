# Every width and length of designs/csa.toml, or its two neighbours, at tt and
# 27 C only, for the equation layer's command-line tests. VDS starts at zero for
# the triode units of the M3 stack.

[grid.design]
widths = [0.42, 1, 2, 5]
lengths = [0.5, 1, 4, 6, 8, 12, 20]
fingers = [1]
vgs = {start = 0.0, stop = 3.3, step = 0.05}
vds = [0, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.3]
vsb = [0, 0.25, 0.5, 1.0, 1.5]
temps = [27]

[grid.design.noise]
vgs = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4, 1.6, 1.8, 2.0, 2.5]
vds = [0.3, 0.75, 1.5, 2.5]
vsb = [0, 0.5, 1.0]
