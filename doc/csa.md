# CSA first cut

The CSA is a single-ended NMOS-input folded cascode with regulated cascodes on both sides of the output node, reset continuously by a Krummenacher network. Every device is a thick-oxide kit device (nfet_g5v0d10v5, pfet_g5v0d10v5) or a MIM capacitor (cap_mim_m3_1). The sizes are a first cut written directly into designs/csa.toml, ahead of the sizing pass, with the Krummenacher pair shortened after the first extraction (see Tail of the pair), and `make netlist` renders cells/csa.spice from meadow/templates/csa.spice.j2. Each multi-finger device is a row of equal nf = 1 instances in parallel, and each extra-long device is a series stack of equal instances, so that every geometry in the schematic is one the kit's model accepts and no instance carries a multiplier.

## Ports

| Pin | Direction | Description |
|---|---|---|
| in | inout | input, after the pad network |
| out | output | output, baseline near 1.1 V, rises for collected electrons |
| ibias | input | 300 nA drawn out of the pin, reference of the gain stage |
| ikrum | input | I_K = 20 nA drawn out of the pin, reference of the Krummenacher network |
| vdd | supply | 3.3 V (3.0 V to 3.6 V) |
| vss | supply | ground, substrate and guard ring |

## First-cut choices

- Bias. The pfet mirrors from `ibias` use one unit of 0.42 um x 18 um. M5 is twelve units in parallel (3.6 uA), and M12, the NMOS bias leg and the V_REF replica leg are stacks of two, two and three units (150, 150 and 100 nA). Narrow and wide pfets of the same length differ by about 70 mV in threshold in the kit's model, so a mirror drawn with a width ratio gave 2.6 uA where 3.2 uA was meant. Equal units avoid that. The nfet mirror uses units of 0.6 um x 8 um, one for M8 and four for M10 (585 nA).
- M5 runs at gm/ID = 2.0, so its drain noise referred to M4 stays small. Its saturation voltage is about 0.75 V, which needs a large VSD. M7 is therefore a 1 um x 4 um booster whose VSG sets the folding node about 1.1 V below vdd, leaving M5 0.36 V of margin at tt.
- M4 is four 5 um x 1 um fingers at 2.98 uA in weak inversion (gm/ID = 18.0). M1 and M2 are each two 0.42 um x 1 um fingers at I_K/2, with gm/ID of 18.2 and 18.0, so they sit in the same inversion as M4 and h1 tracks it over temperature. Two fingers each make the A B B A row of the layout possible. The short length keeps the charge on the tail small.
- The folded branch carries 585 nA rather than the plan's 400 nA. The extra transconductance of M6 holds the folding-node pole above the loop crossover once the layout's wiring is added.
- M3 is a stack of four 0.42 um x 20 um pfets, 20 um being the longest length of the kit's model. The stack behaves as one 80 um device with gm/ID of 5.1, so κ_g is about 0.28 at tt. That misses the review's κ_g ≤ 0.15, but with C_K = 1.47 pF (two 19 um x 19 um MIM units) the term 2 κ_g C_F/C_K is about 0.4%, inside the 0.5% budget it stands for. It is the undershoot that the extracted cell now shows, once the tail is short.
- C_F is the smallest MIM unit (2 um x 2 um, 9.25 fF in the model) with its top plate on `in`. C_K sits between node K and vdd, so it holds the VSG of M3 against supply steps.
- V_REF comes from a replica: a 100 nA leg into a diode-connected 0.42 um x 20 um nfet in moderate inversion, 1.11 V at tt. It follows the nfet threshold, which moves the window set by M1, the tail sink and the NMOS regulated cascode.
- Two more MIM units of 15 um x 15 um filter the tail mirror gate and V_REF. Without them the mirror diode, its legs and the replica put about 14% of the output noise power on the input, through M1.
- I_K = 20 nA places h1 + h2 inside the sensitivity window at both extremes after extraction. I_K of 30 nA gave more margin at ff on the schematic, but the Krummenacher pair then sets a low-frequency term in the loop gain that cost phase margin at ff, and its parallel noise rises with I_K.

## Operating point at tt

From ngspice's device listing of the schematic at tt, 27 °C and 3.3 V, with 100 fF on `in` and 30 fF on `out`.

| Node | Voltage |
|---|---|
| in | 0.787 V |
| out | 1.092 V |
| folding node | 2.192 V |
| V_REF | 1.112 V |
| tail of M1/M2 | 0.347 V |
| node K | 2.000 V |

| Device | Current | gm/ID (1/V) | VDS − VDsat |
|---|---|---|---|
| M4 (each of four) | 745 nA | 18.0 | 2.13 V |
| M5 (each of twelve) | 297 nA | 2.0 | 0.36 V |
| M6 | 585 nA | 18.3 | 1.02 V |
| M7 | 147 nA | 10.1 | 2.09 V |
| M9 | 585 nA | 18.1 | 0.27 V |
| M10 (each of four) | 146 nA | 8.9 | 0.57 V |
| M11 | 146 nA | 18.2 | 1.79 V |
| M1 (each of two) | 5.9 nA | 18.2 | 0.40 V |
| M2 (each of two) | 4.8 nA | 18.0 | 1.61 V |
| M3 (drain unit) | 11.8 nA | 9.7 | 2.18 V |
| M13 | 21.4 nA | 14.2 | 0.25 V |

The same listing at ss 85 °C, ff −40 °C, ss −40 °C and ff 85 °C (at 3.0 V or 3.6 V as the corner gives) keeps every saturated device at least 169 mV above its VDsat. The least margins belong to M5 (169 mV at ff 85 °C and 179 mV at ss 85 °C), M9 (202 mV at ff −40 °C) and M13 (211 mV at ff −40 °C). In the first cut M13 had only 122 mV at ff −40 °C, and the shorter pair lifts the tail by 90 mV. The pair's devices sit at 0.44 V and 1.65 V of VDS and carry 5.9 and 4.8 nA, so `out` settles 20 mV below V_REF at tt (12 mV with the longer pair of the first cut). The upper units of each series stack run in triode by design and are left out of that count. The hand count of the mirror ratios (`python3 -m meadow budget`) gives 4.51 uA, 1% above the op bench at tt.

## Layout

`make layout` writes build/layout/csa.tcl from the same design and netlist, and Magic writes build/gds/csa.gds. The cell is 83.5 um x 133.5 um.

The generator (the package meadow/layout) keeps what every cell shares in primitives: the kit's Magic device generators and their geometry, rows with dummies and taps, the guard ring, the MIM capacitors, the routing channels, spines and trunks, the vias and pins, and the Tcl writer. A floorplan module per cell places the sized devices with these. The [layout] table of the design file picks the floorplan and names the roles that it reads, which for the CSA are the net inside the guard ring (`in`), the output (`out`), the input device (M4) and the pair (M1 and M2). The layout command stops on a role that the floorplan lacks or does not read, and on a device or net that the design or its netlist does not have.

- The input block sits inside a p+ guard ring tied to vss. It holds C_F, M9, M4 (one four-finger device with a dummy at each end), M10 and M11 in one row, the M1/M2 row (M13, dummy, M1, M2, M2, M1, dummy) and the M3 stack folded over two pfet rows.
- M5's units, M6 and M7 stand in one column directly above M4, so the folding node runs straight up.
- The other mirrors fill pfet and nfet rows above, and the four capacitors form the top rows.
- Routing uses li and met1 to met4, with met3 tracks in channels between rows and met2 drops and spines. Every row has its own tap strip.

The extraction of `signoff run` gives 14.2 fF of wiring on the folding node, 7.8 fF on `out`, 9.7 fF on `in` and 4.0 fF on the tail. The in-to-out coupling is 1.01 fF, part of which lies inside the kit's C_F cell itself, and it adds to C_F. designs/csa.toml carries these, with the junctions, as the [parasitics] allowances of the equation layer.

`python3 -m meadow allowance designs/csa.toml build/extracted/csa.spice` holds each allowance against the netlist that `signoff extract signoff/csa.toml csa` writes. It sums the extracted capacitors on each node, with the in-out coupling as cf, and adds the drain and source junctions that ngspice gives the extracted transistors in one op run of the cell at tt with its references. This is how the allowances were made, so the check reads them in their own terms. A node fails when it carries more than its allowance, or less by more than 5% of it (0.1 fF on a small node). At commit fa369c0 it gave 10.18 fF on `in`, 9.62 on `out`, 20.57 on the folding node, 4.98 on the tail (4.03 wiring, 0.95 junctions), 127.94 on node K and 1.01 for the coupling, so the allowances of `out` and node K were raised from 9.6 and 127.9 fF to 9.7 and 128.0 fF. The tail agrees within 0.1% with a second count, Magic's own extraction of the flattened cell for the wiring and a separate ngspice run of the five tail diffusions at 0.35 V for the junctions. Note that the gm/ID tables already hold the gate-edge part of each junction, about 8% of a 0.42 um diffusion's, so that part is counted twice. The planted fault long_tail draws the tail's met3 track 40 um longer, which adds 3.7 fF, and the check fails on it with 8.66 fF on the tail.

## Tail of the pair

In the first cut M13 stood in a row of its own above the input block, and the tail reached it up the left bus beside the trunks of node K, vdd, V_REF and vss. The extraction put 21.2 fF of wiring on the tail. The tail follows the output through M2, and while the output returns at I_K/(2 C_F) the tail's capacitance takes about C_T/(2 C_F) of I_K from the pair. That charge rings in the Krummenacher loop and pulls the output below its baseline after the return.

M13 now sits at the left end of the M1/M2 row with its tail strip facing the pair, so the tail is one met3 track of about 10 um over the row. Its gate meets the tail-bias spine on the left without running along the tail. M1 and M2 went from 6 um to 1 um, which takes their source charge from about 10 fF to 2.7 fF. The extracted tail now carries 4.0 fF of wiring (1.25 fF to V_REF, 1.22 fF to vss, 0.75 fF to `out`, 0.54 fF to `in`) and about 1 fF of junctions.

| tran.undershoot_pct after 1 ke- (%) | tt | ss | ff |
|---|---|---|---|
| first cut, extracted | 10.17 | 5.50 | 17.35 |
| first cut, schematic | 0.44 | 0.47 | 2.91 |
| tail repaired, extracted | 0.44 | 0.47 | 0.43 |
| tail repaired, schematic | 0.45 | 0.47 | 0.43 |

After 10 ke- the first cut gave 21.7%, 11.2% and 39.8% extracted, and the repaired cell gives 0.45%, 0.47% and 0.44%. The first-cut rows come from `signoff sim signoff/csa.toml tran --samples 0` at commit 3b3e7c1, and the repaired ones from `signoff run` and `signoff sim` at the commit that shortened the pair. We looked at the 1 ke- and 10 ke- pulses of the extracted cell at each corner. The return is clean at tt and ss and ends in the slow κ_g tail of about 0.45%. At ff a small dip follows the return, and it is the part that grows with the tail.

The margin at ff is small. With 3 fF added on the tail of the extracted netlist, ff gives 2.0% after 1 ke- (and 4.6% with 6 fF, 8.3% with 10 fF). The governing ratio is C_T/C_F, which is largest at ff, where C_F is at its cap-low value. The equation layer's linear channel predicts 0.46%, 0.48% and 0.88% at tt, ss and ff with the allowances of [parasitics], so it overstates the ff figure against the 0.43% of ngspice.

The shorter pair costs G_Q. The slow tail of the first cut delayed the Krummenacher return and lifted the peak, and G_Q at ss went from 12.34 to 11.69 mV/ke-, 3.9% above the 11.25 mV/ke- floor.

## Charge-injection bench

benches/tran.sp draws the collected charge out of `in` as a 1 ns current pulse, one charge a run (1, 4 and 10 ke-). Each pulse arrives 300 us after the operating point, so that the output starts from a settled baseline.

The settling time comes from the crossing sf, −40 °C, 3.0 V. There ngspice finds the operating point only by source stepping, and the output then rises by about 136 uV within 0.5 us and settles 100 uV below its start with a time constant of about 24 us (within 0.5 uV of its end by 150 us). By 300 us the output moves by less than 2 nV over 4 us, 1.2e-5% of the 1 ke- height. The earlier deck put the pulse 100 ns after the operating point, so at this crossing the return never fell below that moving baseline within its 2 us window and the undershoot read 0.

- The baseline is the output when the pulse starts. The drift is the change of the output over a span before the pulse as long as the span after it over which the undershoot is judged, and each drift figure is a share of the 1 ke- height.
- The span is the first of 4, 16 and 64 us in which the return has crossed its baseline and reached its lowest point within the first three quarters of the span. The 10 ke- run also needs its output back inside the band of 1% of its height at the end of the span, for the recovery.
- No undershoot is printed for a pulse whose drift exceeds 0.1% of the 1 ke- height (a tenth of the 1% row), or whose return has not crossed and turned within 64 us. A plain line in the log says which, and the undershoot row then fails. No recovery is printed if the 10 ke- output is still outside its band after 64 us. A pulse that does not rise above its baseline voids the run.
- Every measure reads the output against its value at the operating point. ngspice's meas keeps seven digits of its result, which is about 1 uV on a 1.1 V output and 2% of a 60 uV undershoot, and the earlier deck's figures carry that rounding.
- The largest time step is 1 us during the settling. Two voltage sources that drive nothing put breakpoints every 1 ns from 100 ns before the pulse to 500 ns after it, and every 100 ns up to 64 us. At tt the 1 ke- height and undershoot agree with a run at a 1 ns largest step throughout to 1e-8 and 0.006% of themselves, and the gain, peaking and recovery agree to every printed digit.

| Figure | Meaning |
|---|---|
| gain_mv_per_ke | height at 4 ke- less height at 1 ke-, over 3 ke- |
| peaking_ns | from the start of the 4 ke- pulse to its peak |
| undershoot_pct, undershoot_10ke_pct | largest fall below the baseline after the peak, over the height, after 1 ke- and 10 ke- |
| recovery_us | last exit after 10 ke- from the band of 1% of the height around the baseline |
| drift_1ke_pct, drift_4ke_pct, drift_10ke_pct | drift before each pulse, over the 1 ke- height |
| window_1ke_us, window_10ke_us | span over which the undershoot is judged |

The deck is calibrated by tests/test_calibration.py on reference cells of ideal elements whose figures follow in closed form: the integrator (its output never crosses its baseline, so no undershoot is printed), the CR-RC-CR shaper (34.45%), a fast CR-RC pulse less 0.6% of an 8 us CR-RC tail, whose return crosses its baseline at 2.6 us and reaches its lowest point at 8 us (0.600%, judged over 16 us), and the shaper on a baseline that ramps by 0.98 and 1.02 times the drift bound over the span. The earlier deck read 0 for the slow tail after 1 ke-.

| Extracted netlist | undershoot_pct before (%) | undershoot_pct after (%) | undershoot_10ke_pct before (%) | undershoot_10ke_pct after (%) |
|---|---|---|---|---|
| sf, −40 °C, 3.0 V, nominal passives | 0 | 0.405 | 0.318 | 0.410 |
| sf, −40 °C, 3.0 V, low passives | 0 | 0.394 | 0.319 | 0.398 |
| sf, −40 °C, 3.0 V, high passives | 0 | 0.420 | 0.317 | 0.425 |
| tt | 0.444 | 0.448 | 0.451 | 0.453 |
| ss | 0.469 | 0.464 | 0.468 | 0.468 |
| ff | 0.435 | 0.436 | 0.439 | 0.442 |

Before is the deck of commit e594027 and after the deck of commit 434be79, each run with `signoff sim CONFIG tran --corner C --samples 0` on the extracted netlist. The sf rows use a study configuration outside the repository that includes signoff/csa.limits.toml and adds the three sf corners. Every one of these pulses is judged over 4 us, and every drift is below 2e-5% of the 1 ke- height. The sf case gives G_Q of 13.57, 15.66 and 11.75 mV/ke- and recovery of 0.35, 0.27 and 0.42 us with nominal, low and high passives.

With 30 mismatch samples at tt (`signoff sim signoff/csa.toml tran --corner tt --samples 30`) the undershoot after 1 ke- spans 0.421% to 0.502%, and every sample is judged over 4 us. None reads 0.

One tran run at tt takes 2.4 s of ngspice on one core, against 1.9 s for the earlier deck, and `signoff sim` of it takes 4.2 s against 3.6 s. The 30 samples with the nominal run take 45 s on two cores, against 37 s. A run that has to try all three spans for both the 1 ke- and 10 ke- charges takes 6.9 s.

## Figures after extraction

From `signoff run signoff/csa.toml` and `signoff sim signoff/csa.toml BENCH --corner C --samples 0` on its capacitance-only extraction, before the cell was extracted with wiring resistance (see Extraction with wiring resistance for the same figures with it). The tran rows come from `signoff sim signoff/csa.toml tran --samples 0` with the deck of commit 434be79 (the two crossings with `--at temp=-40` and `--at temp=85 --at vdd=3.0`). The last two columns are crossings that the specification's ranges allow.

| Figure | tt | ss | ff | ss, −40 °C | ff, 85 °C, 3.0 V |
|---|---|---|---|---|---|
| op.idd_ua (uA) | 4.46 | 4.45 | 4.48 | 4.46 | 4.46 |
| op.baseline_v (V) | 1.092 | 1.113 | 1.079 | 1.190 | 0.999 |
| ac.gain_db (dB) | 131.6 | 127.6 | 120.4 | 123.9 | 118.3 |
| ac.gbp_mhz (MHz) | 95 | 80 | 116 | 114 | 82 |
| ac.vdd_gain_1k_db (dB) | −41.2 | −40.0 | −37.3 | −41.6 | −35.7 |
| ac.vdd_gain_1m_db (dB) | −5.4 | −5.2 | −7.0 | −7.6 | −3.5 |
| tran.gain_mv_per_ke (mV/ke-) | 13.50 | 11.69 | 15.44 | 11.81 | 15.43 |
| tran.undershoot_pct (%) | 0.45 | 0.46 | 0.44 | 0.40 | 0.49 |
| tran.undershoot_10ke_pct (%) | 0.45 | 0.47 | 0.44 | 0.41 | 0.49 |
| tran.recovery_us (us) | 0.42 | 0.61 | 0.23 | 0.42 | 0.37 |
| loop.pm_deg (deg) | 68.6 | 70.1 | 64.4 | 69.0 | 66.7 |
| loop.fc_mhz (MHz) | 8.7 | 8.4 | 9.4 | 12.1 | 6.5 |
| loop.low_gain_margin_db (dB) | 51.5 | 52.4 | 51.8 | 52.3 | 54.8 |
| leak.shift_mv (mV) | 1.20 | 1.68 | 0.78 | 1.06 | 1.50 |
| noise.enc_bare_e (e- rms) | 135 | 154 | 117 | 120 | 146 |
| noise.enc_leak_e (e- rms) | 155 | 176 | 133 | 139 | 166 |
| startup.settle_us (us) | 233 | 283 | 174 | 267 | 204 |

The 30 mismatch samples at tt give 13.08 to 14.18 mV/ke-, a spread (sigma/mean) of 2.0003% against the 2% stretch row, so the stretch row is missed by 0.0003 points. The deck of commit e594027, which put each pulse 100 ns after the operating point, gave 1.997%. The first cut, with the longer pair, gave 1.6%.

The loop gain's phase falls below −180° near 56 kHz at tt, where |T| is about 7000, and rises back above it near 200 kHz, so the loop is conditionally stable below its crossover. loop.low_gain_margin_db is |T| at the lesser of those passages, so the loop gain would have to fall by about 51 dB there before the loop could oscillate. The supply figures are the gain from vdd to `out`. At 1 kHz it is set by the Krummenacher pair's balance (node K follows vdd through C_K, and the tail-bias leg sees the whole supply step), and at 1 MHz it is only 3.5 to 7.6 dB below unity.

## Extraction with wiring resistance

signoff/csa.toml extracts the cell with `parasitics = "rc"`. Magic's RC extraction of the layout holds 31,021 wiring resistors, and 30,813 of them lie in the vdd and vss nets, most between the same few hundred pieces of the two supplies. With them an op and 30 us of transient at tt took 63 s in ngspice with KLU and 9 min 28 s with its default solver, against 1.3 s and 2.3 s for the capacitance-only netlist, and a whole `signoff run` had not finished the first tran runs after 15 min on four cores. So `make extracted` writes Magic's netlist to build/magic/csa.spice, and `python3 -m meadow reduce` joins the pieces of vdd and vss into their ports and drops the resistance inside them. Every other net keeps its 208 resistors and every capacitor stays. signoff simulates that netlist (`extracted` in signoff/csa.toml), checks that it matches the schematic, and compares its capacitance with its own extraction.

The mesh bench (`python3 -m meadow.reduce build/magic/csa.spice`) runs the operating point of the full and the merged netlists at each corner and prints the largest shift of a node between them. Our own row mesh_shift holds it to 1 mV. At commit 4b977d8 it was 352, 340 and 361 uV at tt, ss and ff, at node K, and the output moved by 214, 214 and 206 uV. The full netlist drops up to 214 uV inside the supplies at 4.46 uA, which we have not traced to its layers. The supply current changes by less than 0.005%. As a second simulation, a separate ngspice deck with the tt models ran a 1 ke- pulse on the full netlist (KLU, 2 min 41 s) and gave a peak of 13.5102 mV and 0.448% undershoot, against 13.5109 mV and 0.448% on the merged one. The test of the check itself is a divider whose drops follow in closed form (tests/test_reduce.py).

Wiring resistance changes no figure by more than 0.1%. The table gives the capacitance-only extraction against the merged RC extraction, both from `signoff run` at commit 4b977d8 (the first through a study copy of the configuration without `parasitics` and `extracted`).

| Figure | tt, C / RC | ss, C / RC | ff, C / RC |
|---|---|---|---|
| op.idd_ua (uA) | 4.464 / 4.464 | 4.453 / 4.453 | 4.475 / 4.475 |
| ac.gbp_mhz (MHz) | 94.70 / 94.63 | 80.07 / 80.02 | 116.2 / 116.1 |
| tran.gain_mv_per_ke (mV/ke-) | 13.50 / 13.50 | 11.69 / 11.69 | 15.44 / 15.44 |
| tran.undershoot_pct (%) | 0.4482 / 0.4481 | 0.4639 / 0.4638 | 0.4360 / 0.4360 |
| tran.recovery_us (us) | 0.4188 / 0.4188 | 0.6098 / 0.6098 | 0.2299 / 0.2299 |
| loop.pm_deg (deg) | 68.64 / 68.62 | 70.13 / 70.11 | 64.37 / 64.35 |
| noise.enc_bare_e (e- rms) | 135.5 / 135.5 | 153.9 / 154.0 | 117.5 / 117.5 |
| noise.enc_leak_e (e- rms) | 154.8 / 154.8 | 175.9 / 176.0 | 133.1 / 133.2 |
| leak.shift_mv (mV) | 1.202 / 1.203 | 1.681 / 1.681 | 0.7843 / 0.7844 |

The wiring resistance of `in` is mostly the contacts of M4's gate fingers, about 210 ohm each, and its thermal noise is 0.09% of the output noise power at tt (meadow/noise_summary.py lists it as wiring). Over the 30 mismatch samples the spread is 1.9991%, against 2.0003% without resistance, so the stretch row now passes by a margin far smaller than the figure's own error. The loop benches merge the pieces of the net that they split (8 resistors of `out`, 109 ohm at most), so that one probe opens the loop.

The leak bench steps the leakage through 1, 2, 5 and 10 nA from one baseline. At tt the shift is 0.137, 0.270, 0.642 and 1.202 mV (`signoff sim signoff/csa.toml leak --schematic`, commit 6392ebe), close to linear, and the test of the sweep holds the 5 nA point against a second cell without leakage in the same operating point.

## Loop gain

The loop bench splits `out` between the drains of M6 and M9 and everything that they drive, and takes T by double injection from 1 uHz to 10 GHz. At the lowest frequency T must be real and positive within 1°, as it is at DC for negative feedback, and the command refuses the run otherwise. The phase is unwrapped from there. A third AC run drives `out` with the loop closed, and the unwrapped phase of that output impedance must end at −90° within 10° at 10 GHz. This shows that the closed loop has no right-half-plane poles, on the condition that the cell with `out` held at AC ground is stable (every loop left in it is a local one: the two boosters and the pair's path from `in` through the tail and node K). Nyquist's criterion then gives the opened loop's right-half-plane poles as twice the turns of T around −1, and the margin at each crossover is taken from the line at −180° plus those turns.

With the loop opened at `out`, C_F still couples `in` to `out`, and the Krummenacher network moves `in` further than `out` at low frequency (88 times on the schematic at ff). C_F then acts as a negative capacitance on `out`. The opened loop's lowest pole lies at a few hertz, and whether it falls in the left or the right half-plane turns on that capacitance and on DC conductances of a few picosiemens, so it changes between the schematic and the extracted cell. On the schematic, and on the extracted cell with C_K at half its width, the phase rises from 0° to +85° by 10 Hz and reaches about +250° at the crossover. T turns once around −1 counterclockwise and the closed loop is stable, so the opened loop has two right-half-plane poles and the margin is the phase above +180°. The committed extracted cell has its low pole in the left half-plane, reaches −111.5° at the same crossover, and gets the same margin.

The loop_gate bench repeats the measurement with the gates of M4 split from everything else on `in`, found by connectivity, as a second simulation of the margin. The tests hold both benches to within 1° on the committed schematic and on the half-width C_K schematic at tt, ff, and ff with 60 fF load (tests/cases/csa_half_ck.toml). On the schematic they agree to 0.001°. On the extracted cell the gate split reads 1.7° to 2.6° higher, because wiring capacitance couples nodes on either side of each split, and the output split is the one that gates the row.

| Cell | tt | ss | ff | ff, 60 fF |
|---|---|---|---|---|
| committed, extracted, loop | 68.6° at 8.67 MHz | 70.1° at 8.44 MHz | 64.4° at 9.37 MHz | 60.3° at 6.36 MHz |
| committed, extracted, loop_gate | 71.3° at 8.76 MHz | 72.7° at 8.55 MHz | 67.0° at 9.42 MHz | 62.0° at 6.34 MHz |
| committed, schematic, loop | 75.8° at 11.22 MHz | | 71.4° at 11.87 MHz | 65.7° at 7.27 MHz |
| half C_K, extracted, loop | 68.6° at 8.66 MHz | 70.1° at 8.44 MHz | 64.4° at 9.36 MHz | 60.3° at 6.36 MHz |
| half C_K, extracted, loop_gate | 71.3° at 8.75 MHz | 72.7° at 8.55 MHz | 67.0° at 9.41 MHz | 62.0° at 6.34 MHz |
| half C_K, schematic, loop | 75.8° at 11.22 MHz | | 71.5° at 11.87 MHz | 65.7° at 7.27 MHz |

The figures come from `signoff sim signoff/csa.toml loop loop_gate --corner C --samples 0` (with `--schematic`, and `--at cload=6e-14` for the last column) at commit 62bfba3. The half-width C_K rows used a copy of the design with C_K at w = 9.5 um, its netlist and layout written to build/ by `python3 -m meadow netlist` and `python3 -m meadow layout`, and a copy of the configuration that points at them. On the schematic the gate split gives the same margins as the output split to the printed digits.

## Views

The cell has two views besides its netlist and layout: an xschem symbol (views/csa.sym) and a LEF abstract (views/csa.lef). `python3 -m meadow views designs/csa.toml --output build/views --only symbol,lef` writes both into build/views, and `make views` writes them with the Verilog-A model. The [[rebuilt]] entries of signoff/csa.toml hold each committed view equal to the one just built.

Both views take the order of the pins from the .subckt line of cells/csa.spice and the direction of each pin from the table under Ports. A supply is the ground when its description starts with "ground" and a power pin when it starts with its voltage. The command stops with exit status 2 when the table is missing, names a pin that the subcircuit does not have or leaves one out, gives a direction other than input, output, inout or supply, or holds a supply that is neither.

| Pin | Symbol | LEF |
|---|---|---|
| in | inout, left | INOUT, ANALOG |
| out | out, right | OUTPUT, ANALOG |
| ibias | in, left | INPUT, ANALOG |
| ikrum | in, left | INPUT, ANALOG |
| vdd | inout, top | INOUT, POWER |
| vss | inout, bottom | INOUT, GROUND |

- The symbol is a subcircuit (`format="@name @pinlist @symname"`). xschem lists @pinlist in the order of the pin records in the file, so the writer puts them in the order of the .subckt line, whatever side each is drawn on. Its `spice_sym_def` is a comment, so xschem does not look for a csa.sch and writes no empty .subckt of the cell into a netlist that instances it. The testbench includes cells/csa.spice itself. The test netlists a schematic with one instance (tests/cases/views/csa_instance.sch) in batch xschem, and the instance line lists its nets in the order of the .subckt line.
- The LEF is written by Magic from build/gds/csa.gds. Each port gets its class and use from the table, and `lef write -hide` gives the pins on their met2 trunks and covers the rest of every layer as obstruction. Magic drops the thick-oxide marker on reading the GDS, and the marker overhangs the rest of the layout by 85 nm on three sides, so the extent of the GDS is set as the cell's fixed bounding box. The abstract is then 83.465 um x 133.5 um with its origin at (−1.92, 2.58) um (`python3 -m meadow views --only lef` on the layout of commit c2f284f). `signoff run signoff/csa.toml --only lef` passes on it.

Every pin is a met2 trunk inside the cell, enclosed by met2 obstruction and covered by the met3 obstruction, so no router can reach a pin from outside the cell. The abstract is true of the layout, and the pins have to be brought to the edge or to a free top metal before the cell is placed by a router.

## Behavioural model

views/csa.va is a Verilog-A model of the cell at tt, for simulations of the system around it. `make views` writes it to build/views/csa.va with `python3 -m meadow views designs/csa.toml --output build/views` (meadow/views/veriloga.py) and compiles it with OpenVAF. The writer runs one ngspice deck on build/reduced/csa.spice at tt with the bench's 100 fF on `in` and 30 fF on `out`. The deck takes the operating point, the open-loop gain of the ac bench and the baseline shift at 10 nA of leakage. It also reads the currents of M13 and M1, which it finds in the extracted netlist by their nets. Every other parameter comes from the design and the equation layer at tt. Each parameter is rounded to four significant digits and carries its source in a comment, so the text depends on no run. The writer stops (exit 2) when the extracted netlist or a table is missing, when ngspice fails, or when a figure of the deck is missing, unreadable or printed twice.

The model holds the charge gain, the rise, the Krummenacher return, the baseline and the leakage compensation:

- Each reference pin is a diode from vdd, I = I_0 exp(gm/ID (V_SG − V_SG0)), with the pin voltage of the extracted cell at the design current and the gm/ID of MPB or MKP.
- The gain stage is a transconductance gm4, scaled with the current out of `ibias`, behind one pole τ and into `out`. C_out and gm4/A0 load `out`, C_in loads `in`, and C_F joins them. C_out is chosen so that the gain at 1 MHz (164.3) equals the extracted cell's, and τ so that unity gain falls at its GBP (94.63 MHz). The detector and load capacitances stay in the testbench.
- The tail is I_T = 1.070 I_K, with I_K the current out of `ikrum`. M1 takes I_T (1 − s)/2 out of `in` and M2 takes I_T (1 + s)/2 out of node K, with s = tanh(gm/ID (V_out − V_base)/2 + atanh(1 − 2 share)). At rest M1 carries its share of the tail (0.5524), as in the extracted cell, where the pair's drains sit 1.2 V apart.
- M14 feeds node K with what M2 takes at rest. Node K carries C_K to vdd and a conductance g_K to its rest voltage. M3 feeds `in` with M1's rest current times exp(gm/ID (V_SG − V_SG0)) of node K.
- The rest of the supply current is drawn from vdd to vss and scales with the current out of `ibias`, so idd at the design currents equals the extracted cell's.

The model leaves out noise, mismatch, process corners and temperature, supply rejection, the output swing, slewing and the saturation of the cascodes, the input pad network, start-up, the capacitance of the reference pins and the poles of the gain stage above the second. The conductance of M1 and M3 on `in` (2.3 nS) is kept because the operating point of the model does not converge without it.

| Parameter | Value | Source |
|---|---|---|
| C_F | 10.26 fF | equation layer, the MIM unit with the in-out coupling |
| C_in | 60.76 fF | equation layer |
| C_K | 1.595 pF | equation layer, with the wiring of node K |
| gm4 | 53.65 uS | equation layer |
| gm/ID of the pair, of M3 | 18.18, 5.629 | equation layer |
| gm/ID of MPB, of MKP | 2.052, 11.16 | equation layer |
| C_out | 11.69 fF | gain at 1 MHz of the extracted cell, less C_F and the 30 fF load |
| τ | 3.132 ns | GBP of the extracted cell |
| A0 | 3.787e6 | ac gain at 1 Hz of the extracted cell |
| V_base, V_in | 1.092 V, 0.7867 V | operating point of the extracted cell |
| V_SG of `ibias`, `ikrum`, node K | 1.839, 1.052, 1.303 V | operating point of the extracted cell |
| I_T / I_K, share of M1 | 1.070, 0.5524 | currents of M13 and M1 in the extracted cell |
| g_K | 1.073 nS | baseline shift of the extracted cell at 10 nA (1.203 mV) |
| idd | 4.464 uA | operating point of the extracted cell |

tests/test_veriloga.py compiles build/views/csa.va and runs the circuit of the tran bench with the model in place of the cell and with the extracted netlist, after 300 us of settling. The return time is the time from the pulse to the last fall of the output below 1% of its peak. At 10 ke- the transistor level gives 0.4188 us, the recovery_us of the tran bench to four digits, because its undershoot stays inside the 1% band. The test requires the peak within 5% and the return time within 10% of the transistor level's. The figures come from `python3 -m pytest -q -s tests/test_veriloga.py` at commit 9e8d33f, with the model that the same commit writes (the model of commit 53c401c, which has the same text).

| Charge | Peak, model / transistor level | Return time, model / transistor level |
|---|---|---|
| 1 ke- | 13.17 / 13.51 mV (−2.5%) | 0.4211 / 0.4069 us (+3.5%) |
| 10 ke- | 133.7 / 135.8 mV (−1.5%) | 0.4419 / 0.4188 us (+5.5%) |

The same test runs the writer's deck on the model, which gives back every figure that it was fitted to within 0.5% (GBP 94.82 against 94.63 MHz, the rest within 0.03%). As a check in closed form, the steepest fall of the model's output after 10 ke- (0.8651 V/us at 108.1 mV) is held within 5% against the current that M3 leaves after M1, over C_F, at that height (0.8446 V/us). The first cut of the model fitted C_out to the GBP alone, with the design's I_K and I_K/2 in place of the measured tail and share. Its gain stage had 1.7 times too little gain at the loop's crossover, so the peak came out 14.7% low at 1 ke- (11.52 mV) and 12.4% low at 10 ke- (118.9 mV). With the second pole added the peaks were within 2%, but the return was 11% and 17% slow (0.453 and 0.491 us), because the design's I_K/2 gives M3 10 nA where the extracted cell has 11.8 nA. Taking the tail and the share from the extracted cell gave the figures above. That change also replaced a square law for M3 by the exponential and added the conductance on `in`, for the operating point. The two earlier runs used edited copies of the model ahead of the writer and are not repeated by any test.

We also ran benches/tran.sp in ngspice at tt, once with the model in place of the cell (the wrapper of the test) and once on the extracted netlist, at commit 9e8d33f. The model gives G_Q of 13.19 mV/ke- against 13.50, a peaking time of 37.2 ns against 43, undershoot of 0.51% against 0.45% after 1 ke- and recovery of 0.4419 us against 0.4188 us. The model has one pole above the dominant one, where the cell has the folding node and both boosters, and its rise is 14% early. One tran run of the model takes 0.2 s of ngspice.

## Open points

- The ENC row includes the input pad network, which is not built. Without it ENC is 154 e- at ss, which leaves about 30% for the protection against the 200 e- row.
- κ_g is 0.28, not 0.15.
- The sensitivity spread sits on its 2% stretch row (1.9991% with wiring resistance, 2.0003% without).
- The undershoot row is met with a small margin at ff, where 3 fF more on the tail gives 2.0%.
- Supply rejection at 1 MHz is poor (3.5 to 7.6 dB) and has no row.
- Start-up settles, but takes 174 to 283 us, because C_K slews at I_K/2 from vdd at power-up.
- loop.low_gain_margin_db depends on where the loop is opened once the opened loop has right-half-plane poles. The extracted cell with C_K at half its width gives 89.5 dB at 8.5 kHz at `out` and 49.3 dB at 218 kHz at the gates of M4.
- The crossings with swapped passives and the fs corner have not been run, because `signoff sim --at` changes only temperature and supply. Of sf, −40 °C, 3.0 V only the tran bench has been run, through a study configuration.
- The cell misses the 50 um x 50 um stretch rows.
- The LEF's pins lie inside the cell under obstruction, so a router cannot reach them (see Views).
- The behavioural model holds tt only, peaks 6 ns early and shows 0.51% of undershoot against the cell's 0.45%.
