# gm/ID tables

The tables hold the small-signal figures of nfet_g5v0d10v5 and pfet_g5v0d10v5 over finger width, length, bias, process corner and temperature, for the equation layer and the sizing pass. `python3 -m meadow tables` builds them in batch ngspice from the kit's libs.tech/combined/sky130.lib.spice, one deck and one model load for each device and process corner (tt, ss, ff, sf, fs). The tables land in build/tables as DEVICE_CORNER.npz with manifest.json beside them, and meadow.lookup reads them.

## The sweep

Each deck places every geometry of the grid as its own instance between ideal sources on gate, drain and bulk, with the source grounded and a zero-volt source in the common drain lead. The instances share the sources, so one DC sweep of VGS evaluates all of them at once. Inside the one model load the deck repeats, at −40 °C, 27 °C and 85 °C, a sweep of VGS at every VDS and VSB of the grid, and saves id, gm, gds, gmbs, cgg, cgs, cgd, cdd, cds, css, csg, cgso, cgdo, capbd, capbs, vth and vdsat of every instance (meadow/templates/tables_sweep.sp.j2).

- Voltages and currents are magnitudes. A pfet's vgs is its source-gate voltage and its vsb the bulk above the source.
- The model gives cgs and cgd as the derivative of the gate charge, with the overlap terms apart, so the tables store Cgg = cgg + cgso + cgdo, Cgs = cgso − cgs and Cgd = cgdo − cgd.
- The rows of the drain and source charge are stored as dQ/dV with their signs, because the model's charges are not reciprocal: Cdd = cdd + cgdo + capbd, Cds = cds, Css = css + cgso + capbs and Csg = csg − cgso. The junction terms are the gate-edge sidewall that the model keeps with no drain or source area given. Cds of a long device in weak inversion is about half of its Cgg, so its drain current lags a change of its source voltage well below fT. The equation layer needs it for the Krummenacher pair (doc/equations.md).
- From these the lookup gives gm/ID, ID/W (A/m, which equals µA/µm), gm/gds and fT = gm/(2π Cgg).
- Noise comes from .noise on a coarser subgrid of the same bias points, in the same deck. All drains share the output, and ngspice's noise summary keeps each instance's channel noise (`id`) and flicker noise (`1overf`) apart, at 1, 10 and 100 kHz. The tables store the channel noise S_id, the flicker noise at each frequency and γ = S_id/(4kT gm). The lookup adds the flicker exponent, the flicker noise referred to the gate at 1 kHz and the flicker corner.

Where the kit's nfet is fully on in triode (for example VGS = 2.5 V at VDS = 0.3 V) its model gives a negative channel noise, which ngspice reads as not a number. The table keeps those points empty, the manifest counts them, and the lookup refuses them. Every figure of the sweep must be finite at every point of an accepted geometry, or the build stops.

The decks use the kit's start-up line `set ngbehavior=hsa`, as the kit's spinit and every sign-off simulation do, and one thread. The sweep also sets `ng_nomodcheck`. Each table runs in its own folder under build/tables/runs, which keeps the decks and logs.

## Screening

Every geometry is screened before the sweep, at every temperature, in a deck that holds them all with the model's parameter check on. A refused geometry names its instance in the log. The screen records it with the model's reason, drops it and runs again, until a deck passes. The sweep then leaves the refused geometries out, and the lookup stops with the reason when asked for one. Any other ngspice error, and any log line with error, fatal, aborted or failed, stops the build with the deck and log named.

The geometry of row R11 of the design review (nfet, W = 20 µm, L = 0.5 µm, nf = 4) is refused with "Pclm = -0.576224 is not positive" only when ngspice bins the model on the total width, which it does without `set ngbehavior=hsa`. With the kit's line it is binned on the 5 µm finger and accepted. The test grid (tests/cases/tables_grid.toml) holds that geometry and is built both ways. Without the line the screen refuses it and, in the same run, nfet at 1 µm × 4 µm with four fingers (Vsat not positive at the current temperature), and the rest is swept. With the line nothing is refused, and four 5 µm fingers carry four times the current of one.

The kit's own binning still refuses real geometries. On the full grid at ss, nfet with 0.75 µm fingers is refused from L = 2 µm to 20 µm with "Pclm = -0.00835358 is not positive" (the full-grid run below). 0.75 µm is the edge of two width bins of the model. The sizing grid holds no refused geometry at any corner.

## Grids

designs/tables.toml holds the grids. CI builds the sizing grid and `make tables` the full grid. Widths are per finger, every geometry has nf = 1 as in the netlists, and the noise subgrid takes points of the sweep.

| | sizing | full |
|---|---|---|
| Finger widths | 0.42, 1, 2, 5, 10 µm | 0.42 to 10 µm, 10 values |
| Lengths | 0.5 to 20 µm, 14 values | 0.5 to 20 µm, 20 values |
| VGS | 0 to 3.3 V in 50 mV | 0 to 3.3 V in 25 mV |
| VDS | 12 values, 0 to 3.3 V | 16 values, 0 to 3.3 V |
| VSB | 8 values, 0 to 3.3 V | 10 values, 0 to 3.3 V |
| Temperatures | −40, 27, 85 °C | −40, 27, 85 °C |
| Noise subgrid | 15 VGS × 4 VDS × 3 VSB | 16 VGS × 6 VDS × 4 VSB |
| Geometries a table | 70 | 200 |
| Table file | 50 MB | 469 MB |

## Lookup

meadow.lookup.load(device, corner) opens one table and checks its kit, format and array shapes.

| Call | Gives |
|---|---|
| `point(width, length, vgs, vds, vsb, temp)` | every quantity and derived figure at a bias |
| `at_gm_id(gm_id, width, length, vds, vsb, temp)` | the same, with VGS, where gm/ID takes the value |
| `noise_at(width, length, vgs, vds, vsb, temp)` | γ, S_id, flicker at 1 kHz, flicker exponent, gate-referred flicker and corner |
| `worst(tables, figure, lowest, ...)` | the corner and temperature of the least or greatest figure |

Finger width, finger count and temperature must be tabulated values. Between grid points the lookup weighs VGS, VDS and VSB linearly and L by its logarithm. Positive figures (ID, the conductances, the capacitances and the noise densities) are blended in their logarithm, because they move nearly exponentially with bias. Along VGS, ln ID follows a cubic Hermite curve whose end slopes are the tabulated gm/ID, gm/ID itself is linear, and gm is their product. A lookup outside the grid, in a missing or unreadable table, at a refused geometry or where the table holds no finite value raises an error and never extrapolates. Where ID or gds is not positive (at VDS = 0, for example), gm/ID or gm/gds is left out of the result. The flicker corner is the one exception to the rule on extrapolation. It is computed from the flicker noise at 1 kHz and the exponent fitted over 1 kHz to 100 kHz, so a corner outside that band holds only while the model's exponent stays constant.

Plain linear blending was tried first and was 18% low in gm and 28% high in ID at a point off the grid in VGS, L and VSB, mostly from VSB. The present scheme gives the figures below between grid points of the sizing grid at tt, 27 °C and W = 5 µm (`python3 -m meadow.benchmark --accuracy`, 2026-12-23). Each row looks up the device by gm/ID and runs the direct-simulation deck at the VGS it returns.

| Device | gm/ID | L (µm) | VDS (V) | VSB (V) | VGS (V) | simulated gm/ID | ID | gm | gds | Cgg |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet | 15 | 1.2 | 1.2 | 0.3 | 0.9819 | 15.069 | +1.4% | +0.9% | +6.5% | +0.1% |
| nfet | 10 | 5 | 0.8 | 0.6 | 1.1882 | 9.997 | +1.0% | +1.0% | +6.6% | +0.2% |
| nfet | 5 | 15 | 2.2 | 0 | 1.1721 | 4.982 | +0.0% | +0.4% | +2.5% | +0.1% |
| nfet | 18 | 3.5 | 1.7 | 0.4 | 0.9677 | 18.164 | +2.5% | +1.5% | +2.6% | +0.1% |
| pfet | 15 | 1.2 | 1.2 | 0.3 | 1.1639 | 15.043 | +0.9% | +0.7% | +3.5% | +0.2% |
| pfet | 10 | 5 | 0.8 | 0.6 | 1.3651 | 9.996 | +1.0% | +1.0% | +4.3% | +0.1% |
| pfet | 5 | 15 | 2.2 | 0 | 1.3866 | 4.981 | +0.0% | +0.4% | -0.1% | +0.0% |
| pfet | 18 | 3.5 | 1.7 | 0.4 | 1.1429 | 18.143 | +1.6% | +0.8% | +0.6% | +0.2% |

gds is the weakest figure between grid points, up to 6.6% here, because it bends sharply with VDS near saturation and with L near the model's length bins. The sizing grid has 0.7 µm and 1.25 µm among its lengths for that reason, which took the nfet gds error at L = 1.2 µm from 15.4% to 6.5%.

gm/ID is not monotonic in VGS for the long devices. Below about a picoampere the kit's long-length bins give a second, steeper plateau (near 33 /V for nfet at L = 8 µm to 20 µm), under the moderate-inversion bump near 18 /V. `at_gm_id` therefore takes the crossing at the highest VGS, which is the one a sizing means. Where that crossing lies above the bump at some of the neighbouring grid points and only below it at others (nfet at gm/ID = 18.37 /V between L = 3 µm and 4 µm, for example), the lookup raises an error rather than blend two branches.

## What the tables show

The plots are drawn by `make plots` from the sizing-grid tables, at W = 5 µm, VDS = 1.5 V, VSB = 0 V and 27 °C, for tt (solid), ss (dashed) and ff (dotted). The gm/gds and fT plots keep the run of VGS over which gm/ID only falls.

| nfet_g5v0d10v5 | pfet_g5v0d10v5 |
|---|---|
| ![nfet gm/ID against ID/W](tables/nfet_gm_id_vs_id_w.png) | ![pfet gm/ID against ID/W](tables/pfet_gm_id_vs_id_w.png) |
| ![nfet gm/gds against gm/ID](tables/nfet_gain_vs_gm_id.png) | ![pfet gm/gds against gm/ID](tables/pfet_gain_vs_gm_id.png) |
| ![nfet fT against gm/ID](tables/nfet_ft_vs_gm_id.png) | ![pfet fT against gm/ID](tables/pfet_ft_vs_gm_id.png) |

`make plots` also prints the figures below from the same tables (run on 2026-12-23 on the sizing grid).

| Figure (tt, 27 °C, W = 5 µm, VDS = 1.5 V, VSB = 0 V) | nfet | pfet |
|---|---|---|
| gm/ID in weak inversion (ID/W of 1e-6 to 1e-4 A/m), L = 1 µm | 17.2 /V (n = 2.24) | 21.9 /V (n = 1.76) |
| VGS at gm/ID = 15 /V, L = 1 µm | 0.865 V | 1.072 V |
| γ at gm/ID = 15 /V, L = 1 µm | 1.23 | 0.55 |
| Flicker corner at gm/ID = 15 /V, L = 1 µm | 856 kHz | 61 kHz |
| Flicker corner at gm/ID = 15 /V, L = 8 µm | 3.38 kHz | 0.307 kHz |
| Flicker exponent | 0.89 | 0.88 |

Note that γ here is S_id/(4kT gm) with the model's own channel noise (tnoimod = 1). The nfet's 1.23 in moderate inversion is well above the 0.72 that the architecture took for the thick-oxide devices, so the equation layer must read γ from the tables and not assume it.

## Checks

Each kind of figure in the tables is compared at one point with a second simulation or a hand calculation (tests/test_tables.py). The points are W = 5 µm, L = 1 µm, VDS = 1.5 V, VSB = 0.5 V, 27 °C at tt, with VGS = 1.0 V for nfet and 1.2 V for pfet. The second simulation is a separate deck of one transistor (meadow/templates/tables_direct.sp.j2), which sets its temperature with `.temp` where the tables set it inside the one model load. gm, ID, vth and the noise are also compared at 85 °C for nfet and −40 °C for pfet (W = 1 µm, L = 4 µm, VGS = 1.2 V, VDS = 0.5 V, the other drain voltage of the noise subgrid). Between grid points of the coarse test grid (VGS = 1.03 V or 1.23 V, L = 1.5 µm, VDS = 1.1 V) the lookup must hold ID within 5%, gm within 8%, gds within 25% and Cgg within 2% of the direct simulation, and a lookup by gm/ID must land within 4% of the asked gm/ID there.

| Figure | Compared with | Within |
|---|---|---|
| gm, vth, vdsat | the same transistor's operating point | 1% |
| id | the terminal current | 1% |
| gm, gds, gmbs | central differences of the terminal current, 5 mV steps | 2%, 5%, 5% |
| Cgg, Cgd, Cgs | the gate current at 100 kHz with the drive on gate, drain and bulk, Cgs as Cgg − Cgd − Cgb | 2% |
| Cdd, Cds, Css, Csg | the drain and source currents at 100 kHz with the drive on drain, source and gate, with their signs | 2% |
| fT | the current gain at 10 MHz times 10 MHz | 5% |
| S_id with flicker | the total output noise at 1 kHz, 100 kHz and 100 MHz | 3% |
| S_id alone | the total output noise at 100 MHz, where flicker is about 1% of it | 3% |
| γ | S_id over 4kT times the direct gm | 1% |
| gm/ID in weak inversion | 1/(n U_T), with n from the rise of ID over 0.2 V to 0.4 V | 5% |

## Benchmark

`python3 -m meadow.benchmark` builds the same 20 points (nfet at tt, W = 5 µm, four lengths and five VGS values, VDS = 1.5 V, 27 °C) once as one table and once as twenty tables of one point each, one after the other on one core. The one-table build is repeated three times and its median taken. On 2026-12-23, held to one core of this project's 8-core machine with the rest nearly idle, the one table took 11.2 s and the twenty took 218.7 s, a ratio of 19.6, with equal gm at every point. Each build loads the models twice (screen and sweep), so the ratio is about that of the model loads, and it grows with the grid. Earlier runs of the same command beside other work gave ratios of 15 and 27, because the model load alone varies from about 4 s to 8 s.

## Times

All on 2026-12-23 on this project's 8-core machine.

| Run | Time |
|---|---|
| `python3 -m meadow tables` (sizing grid, ten tables, 8 at a time) | 1 min 40 s; about 1 min 30 s with the charge rows (from the times of the table files) |
| `.ci/run` on a clean clone held to two cores, empty HOME; its sizing-grid tables | 5 min 53 s; about 3 min 30 s with the charge rows (5 min 40 s and about 3 min 20 s before them) |
| `python3 -m meadow tables --grid full --jobs 6`, held to six cores (ten tables, 4.4 GB) | 14 min 22 s |

The full grid was built before the drain and source charge rows were added to the tables, and it has not been rebuilt since. Its files are of the old format, which the lookup refuses, so `make tables` must run again before they are read.
