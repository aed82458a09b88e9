# Meadow

Meadow sizes a low-noise charge-sensitive amplifier (CSA) for a hybrid-pixel test channel on SKY130 thick-oxide devices at 3.3 V. It renders the CSA's netlist from a design file through Jinja2 templates, writes its layout as Magic Tcl, and signs the cell off with ngspice benches on the extracted netlist. The input pad network (padnet), the 4:1 monitor multiplexer (mux4) and the monitor buffer (monbuf) follow once the CSA is signed off. Each has a sign-off configuration in signoff/ whose rows stand pending until the cell is built.

The first cut of the CSA is set directly in designs/csa.toml. The gm/ID tables of the two thick-oxide devices are built (doc/tables.md), and the equation layer predicts a design's figures from them (doc/equations.md). The sizing pass that will choose the sizes is not built yet, and signoff/pending lists it with every other open item.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the sizing tables where build/tables holds none, renders cells/csa.spice for the default 100 fF detector, writes build/gds/csa.gds through Magic, extracts it, writes the views, runs `signoff run signoff/csa.toml` and writes the datasheet from its report |
| `make extracted` | writes Magic's RC extraction to build/magic/csa.spice and the netlist that signoff simulates, with the vdd and vss wiring merged, to build/reduced/csa.spice |
| `make guardring` | runs the guard-ring check on build/gds/csa.gds |
| `make views` | writes the xschem symbol, the LEF abstract and the behavioural Verilog-A model of the CSA into build/views and compiles the model with OpenVAF to build/views/csa.osdi. The [[rebuilt]] entries of signoff/csa.toml hold views/ equal to them |
| `make datasheet` | writes doc/datasheet_csa.md and its plots in doc/datasheet_csa from the sign-off report in build/signoff/csa, with the characterisation where build/characterise exists (doc/datasheet.md) |
| `make characterise` | runs the full forms outside CI through `signoff sim` into build/characterise: 300 mismatch samples, leakage to 100 nA, the noise spectrum, pulses of 1, 4, 10 and 30 ke- at every corner |
| `make test` | runs the tests (pytest) |
| `make tables` | builds the gm/ID tables on the full grid into build/tables (outside CI) |
| `make tables-sizing` | builds them on the sizing grid, as CI does |
| `make equations` | prints the figures that the equation layer predicts for designs/csa.toml at tt, ss and ff |
| `make plots` | redraws the plots in doc/tables from build/tables |
| `python3 -m meadow allowance DESIGN EXTRACTED` | holds the extracted wiring and junctions of every node that [parasitics] names against its allowance, and exits 1 on a node above it or more than 5% (at least 0.1 fF) below it, 2 on input it cannot read |
| `python3 -m meadow guardring GDS` | proves from the GDS alone that a closed p+ tap ring on vss, contacted to met1 all round, encloses every shape of `in` and of its devices (doc/guardring.md), and exits 1 on a fault of the layout, 2 on input it cannot read |
| `python3 -m meadow reduce EXTRACTED OUTPUT` | joins the pieces of vdd and vss in an RC extraction into their ports and drops the wiring resistance inside them (doc/csa.md, Extraction with wiring resistance) |
| `python3 -m meadow budget DESIGN` | prints the current of each branch from the mirror ratios and the supply current (idd_ua) |

`make JOBS=N` limits the cores on a shared machine. It is passed to `signoff run -j N` and to `meadow tables --jobs N`, and when JOBS is left empty each of them uses every core.

`make netlist`, `make layout` and `make extracted` run the first steps alone. The committed cells/csa.spice must equal what `make netlist` writes, and CI fails when it does not.

The tables are built by `python3 -m meadow tables`, which takes `--device` (nfet, pfet or all), `--corner` (tt, ss, ff, sf, fs or all), `--grid` (sizing or full, from designs/tables.toml) and `--jobs` (ngspice runs at once, one a core by default). They land in build/tables as one file a device and corner, with manifest.json beside them, and meadow.lookup reads them. `python3 -m meadow equations DESIGN` takes `--corner` (a corner of signoff/csa.limits.toml, several with commas, or all), `--tables`, `--schematic` (no wiring or junction allowance) and the input protection as `--rs` (ohm), `--pad-side` and `--input-side` (fF) and `--diode-leakage` (nA). It prints DC gain, GBP, G_Q from (4), from the peak of (3) and from the peak of the linear channel, the error of (4) against the peak of (3) (closed_form_error_pct), h1, h2, ENC with each source's share, the undershoot (the κ_g term, and the linear channel's with the tail capacitance C_T) and the recovery time. meadow/noise_summary.py runs ngspice's per-device noise summary on the schematic or an extracted netlist and groups it by device of the design, and tests/test_noise_summary.py holds the layer's ENC and the shares of the six largest devices against it at tt. `python3 -m meadow.benchmark` times one model load against one ngspice run a point, and `python3 -m meadow.benchmark --accuracy` holds lookups between grid points against direct simulations.

## Tools

Meadow needs Python 3.11 with Jinja2, NumPy and KLayout's Python module (Matplotlib for the plots and the tests). .ci/run installs them with

```
python3 -m pip install --quiet --disable-pip-version-check "Jinja2>=3.1" "numpy>=1.26" "klayout>=0.30" "matplotlib>=3.8" "pytest>=7"
```

It also needs, on PATH, ngspice, Magic, Netgen, xschem, OpenVAF and `signoff`, the machine's sign-off command, with the sky130A PDK under PDK_ROOT. `signoff run` runs the kit's DRC, LVS, parasitic extraction and our benches on the extracted netlist at the corners of the specification, then prints its verdict on the last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, which CI prints.

Every package that the specification names is served on this machine, so no substitute is used.

## Benches

Each bench is a plain ngspice deck in benches/ that instantiates the cell by name and prints "name = number". `signoff` runs them on the extracted netlist at tt, ss and ff, and `signoff sim signoff/csa.toml BENCH --corner C --schematic` runs one on the schematic.

| Bench | What it measures | Figures |
|---|---|---|
| op | operating point, current of the vdd source with both references | idd_ua, baseline_v |
| ac | -v(out)/v(in) with an AC current into `in` and the loop closed, then v(out)/v(vdd) with the AC source on vdd | gain_db, gbp_mhz, vdd_gain_1k_db, vdd_gain_1m_db |
| tran | 1 ke-, 4 ke- and 10 ke- pulses, each in its own run 300 us after the operating point. The undershoot is the largest fall below the baseline after the peak, over the height, judged over the first of 4, 16 and 64 us in which the return crosses its baseline and turns, and left out where the baseline drifts by more than 0.1% of the 1 ke- height over as long before the pulse | gain_mv_per_ke, peaking_ns, recovery_us, undershoot_pct (1 ke-), undershoot_10ke_pct, drift_1ke_pct, drift_4ke_pct, drift_10ke_pct, window_1ke_us, window_10ke_us |
| leak | output at zero leakage, then with 1, 2, 5 and 10 nA drawn from `in`, each shift signed, and the magnitude at the largest and at the specification's 10 nA point | shift_1na_mv, shift_2na_mv, shift_5na_mv, shift_10na_mv, shift_max_mv, shift_mv |
| noise | .noise at `out` from 1 Hz to 10 GHz over G_Q from a 1 ke- pulse, without the pad network | output_noise_uv, enc_bare_e |
| loop | double injection at `out` on a copy of the netlist split between the drains that drive `out` and its loads (meadow/loop.py), from 1 µHz to 10 GHz. T must be real and positive at 1 µHz, and the phase is unwrapped from there. A third run's closed-loop output impedance must show the closed loop stable, and every unity crossing is judged against the line that T's turns around −1 set | pm_deg, fc_mhz, low_gain_margin_db and low_gain_margin_mhz (the least loop gain where the phase passes that line below the crossover) |
| loop_gate | the same with the gates of M4 split from everything else on `in`, a second simulation of the margin | gates, pm_deg, fc_mhz, low_gain_margin_db, low_gain_margin_mhz |
| mesh | the operating point of Magic's full RC extraction against the netlist with the supply wiring merged (meadow/reduce.py), held by our own row mesh_shift to 1 mV | out_shift_uv, node_shift_uv, idd_change_pct, supply_drop_uv |
| startup | vdd, ibias and ikrum ramped from zero in 10 us | settle_us, final_mv |
| zout | closed-loop output impedance at 1 MHz, the source impedance for the mux4 crosstalk bench | zout_kohm |

`signoff sim` exits 1 when a row of the bench it ran is not measured, even though the bench itself ran. The noise bench does so today, because it prints enc_bare_e and the enc row waits for the pad network.

No deck names a device, because extraction renumbers them. The vdd gains and the low gain margin feed no row and are printed for the designer. Each deck, and the loop command, is also run by the tests on small reference cells in tests/cases with ideal elements, whose answers follow in closed form from those cells (tests/test_calibration.py for the decks, through `signoff sim`, and tests/test_loop.py for the loop command). The reference currents of every deck must equal ibias_na and ikrum_na of designs/csa.toml. The startup, zout and loop_gate benches feed no row, so `signoff run` skips them and they are run with `signoff sim`.

## Layout of the repository

| Folder | Contents |
|---|---|
| meadow/ | the package and its templates, with the layout generator in meadow/layout (the primitives that every cell shares, and one floorplan a cell in meadow/layout/floorplans) |
| designs/ | sizing choices, one TOML file a design, and the table grids (tables.toml) |
| cells/ | generated schematics, each naming the command that wrote it |
| benches/ | ngspice decks that `signoff` runs |
| signoff/ | configurations, copies of the locked limits, and the pending list |
| views/ | the committed symbol, LEF and Verilog-A model of the CSA, each naming the command that wrote it |
| doc/ | design notes, the datasheet and the design review |
| tests/ | tests, with cases/ that we write, fixtures/ taken from elsewhere, and faults/ with planted patches |

The limits files under signoff/ are copies of locked files and are never edited here. They are refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

## Planted faults

Each fault in tests/faults is a patch, whose first lines say that it is a deliberate test bug. `signoff run` applies each one to a copy of the project, rebuilds what it touches, and requires the named check to fail.

| Fault | Patch | Must fail |
|---|---|---|
| double_cf | a second C_F unit in parallel | spec:charge_sensitivity |
| short_in_out | a met1 strap between the `in` and `out` pin trunks | lvs |
| cut_pair_spacing | one finger of the M1/M2 row moved 0.25 um towards its neighbour | drc |
| long_tail | the tail's met3 track 40 um longer, 3.7 fF more on the tail | the allowance check, which prints "tail carries …" |
| no_guard_ring | the guard ring's four tap strips and its via to vss left out | the guard-ring check, which prints "no closed ring …" (DRC and LVS pass on this copy) |

The faults on the pad network wait for that cell and stand in signoff/pending.

## CI

`bash .ci/run` installs the Python packages it uses, builds the gm/ID tables on the sizing grid, prints the equation layer's figures, renders every netlist and layout, runs the guard-ring check, extracts the CSA with wiring resistance, writes the views, runs `make test`, runs `signoff run` on csa, padnet, mux4 and monbuf side by side, writes the datasheet from the CSA's report into build/datasheet, and prints signoff/pending. The tests run after the layout and the views, because some of them read the extraction and the compiled model. CI fails when the rendered cells/csa.spice differs from the committed one, when any run ends in SIGNOFF FAIL or ERROR, and when the datasheet cannot be written.

A clean clone held to two cores (`taskset -c 0,1 bash .ci/run`, empty HOME, ../shared beside it without write bits) took 12 min 51 s on 2026-12-23 at commit ef43b8f, with the RC extraction, the guard-ring check, the views, five faults on the CSA and the datasheet, against the 45 min budget. The tests took 4 min 20 s of that (862 tests). At commit 82f5bf3, before the views, it took 11 min 2 s, and at commit a7c5610, before the RC extraction and the guard-ring check, 8 min 24 s. The sizing-grid tables, which hold the drain and source charge rows, take about 3 min 30 s. At the commit that added the bench calibration (d7e853e) the same run took 7 min 9 s.
