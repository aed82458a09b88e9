# CSA first cut

The CSA is a single-ended NMOS-input folded cascode with regulated cascodes on both sides of the output node, reset continuously by a Krummenacher network. Every device is a thick-oxide kit device (nfet_g5v0d10v5, pfet_g5v0d10v5) or a MIM capacitor (cap_mim_m3_1). The sizes are a first cut written directly into designs/csa.toml, ahead of the sizing pass, and `make netlist` renders cells/csa.spice from meadow/templates/csa.spice.j2. Each multi-finger device is a row of equal nf = 1 instances in parallel, and each extra-long device is a series stack of equal instances, so that every geometry in the schematic is one the kit's model accepts and no instance carries a multiplier.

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
- M4 is four 5 um x 1 um fingers at 2.98 uA in weak inversion (gm/ID = 18.0). M1 and M2 are each two 0.42 um x 6 um fingers at I_K/2, with gm/ID of 17.9 and 18.0, so they sit in the same inversion as M4 and h1 tracks it over temperature. Two fingers each make the A B B A row of the layout possible.
- The folded branch carries 585 nA rather than the plan's 400 nA. The extra transconductance of M6 holds the folding-node pole above the loop crossover once the layout's wiring is added.
- M3 is a stack of four 0.42 um x 20 um pfets, 20 um being the longest length of the kit's model. The stack behaves as one 80 um device with gm/ID of 5.1, so κ_g is about 0.28 at tt. That misses the review's κ_g ≤ 0.15, but with C_K = 1.47 pF (two 19 um x 19 um MIM units) the undershoot 2 κ_g C_F/C_K is 0.35%, inside the 0.5% budget it stands for.
- C_F is the smallest MIM unit (2 um x 2 um, 9.25 fF in the model) with its top plate on `in`. C_K sits between node K and vdd, so it holds the VSG of M3 against supply steps.
- V_REF comes from a replica: a 100 nA leg into a diode-connected 0.42 um x 20 um nfet in moderate inversion, 1.11 V at tt. It follows the nfet threshold, which moves the window set by M1, the tail sink and the NMOS regulated cascode.
- Two more MIM units of 15 um x 15 um filter the tail mirror gate and V_REF. Without them the mirror diode, its legs and the replica put about 14% of the output noise power on the input, through M1.
- I_K = 20 nA places h1 + h2 inside the sensitivity window at both extremes after extraction. I_K of 30 nA gave more margin at ff on the schematic, but the Krummenacher pair then sets a low-frequency term in the loop gain that cost phase margin at ff, and its parallel noise rises with I_K.

## Operating point at tt

From ngspice's device listing of the schematic at tt, 27 °C and 3.3 V, with 100 fF on `in` and 30 fF on `out`.

| Node | Voltage |
|---|---|
| in | 0.787 V |
| out | 1.100 V |
| folding node | 2.192 V |
| V_REF | 1.112 V |
| tail of M1/M2 | 0.257 V |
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
| M1 (each of two) | 5.8 nA | 17.9 | 0.47 V |
| M2 (each of two) | 4.8 nA | 18.0 | 1.69 V |
| M3 (drain unit) | 11.6 nA | 9.7 | 2.19 V |
| M13 | 21.2 nA | 14.2 | 0.16 V |

The same listing at ss 85 °C, ff −40 °C, ss −40 °C and ff 85 °C (process corners with nominal passives, at 3.0 V or 3.6 V as the corner gives) keeps every saturated device at least 122 mV above its VDsat. The least margins belong to M13 (122 mV at ff −40 °C) and M5 (169 mV at ff 85 °C). The upper units of each series stack run in triode by design and are left out of that count. The hand count of the mirror ratios (`python3 -m meadow budget`) gives 4.51 uA, 1% above the op bench at tt.

## Layout

`make layout` writes build/layout/csa.tcl from the same design and netlist, and Magic writes build/gds/csa.gds. The cell is 84.5 um x 137.4 um.

- The input block sits inside a p+ guard ring tied to vss. It holds C_F, M9, M4 (one four-finger device with a dummy at each end), M10 and M11 in one row, the M1/M2 row (dummy, M1, M2, M2, M1, dummy) and the M3 stack folded over two pfet rows.
- M5's units, M6 and M7 stand in one column directly above M4, so the folding node runs straight up.
- The other mirrors fill pfet and nfet rows above, and the four capacitors form the top rows.
- Routing uses li and met1 to met4, with met3 tracks in channels between rows and met2 drops and spines. Every row has its own tap strip.

The extraction of `signoff run` gives 14.2 fF of wiring on the folding node, 12.5 fF on `out` and 11.5 fF on `in`. The in-to-out coupling is 1.17 fF, of which about 0.57 fF lies inside the kit's C_F cell itself, and it adds to C_F.

## Figures after extraction

From `signoff run signoff/csa.toml` and `signoff sim signoff/csa.toml BENCH --corner C --samples 0` on its extracted netlist. The last two columns are crossings that the specification's ranges allow.

| Figure | tt | ss | ff | ss, −40 °C | ff, 85 °C, 3.0 V |
|---|---|---|---|---|---|
| op.idd_ua (uA) | 4.46 | 4.45 | 4.47 | 4.46 | 4.46 |
| ac.gain_db (dB) | 129.6 | 126.7 | 120.5 | 123.7 | 118.2 |
| ac.gbp_mhz (MHz) | 83 | 70 | 101 | 100 | 71 |
| tran.gain_mv_per_ke (mV/ke-) | 14.46 | 12.34 | 16.78 | 12.54 | 16.70 |
| tran.recovery_us (us) | 0.66 | 0.84 | 0.53 | 0.61 | 0.87 |
| loop.pm_deg (deg) | 73.9 | 75.0 | 69.4 | 73.7 | 72.3 |
| loop.fc_mhz (MHz) | 6.8 | 6.8 | 7.1 | 9.8 | 4.9 |
| leak.shift_mv (mV) | 0.64 | 0.88 | 0.43 | 0.60 | 0.70 |
| noise.enc_bare_e (e- rms) | 137 | 154 | 121 | 122 | 149 |
| noise.enc_leak_e (e- rms) | 161 | 181 | 141 | 145 | 174 |
| startup.settle_us (us) | 235 | 284 | 177 | 269 | 204 |

The 30 mismatch samples at tt give 13.71 to 15.29 mV/ke-, a spread (sigma/mean) of 2.5% against the 2% stretch row.

## Open points

- The ENC row includes the input pad network, which is not built. Without it ENC is 154 e- at ss, which leaves about 30% for the protection against the 200 e- row.
- κ_g is 0.28, not 0.15.
- The sensitivity spread misses its 2% stretch row.
- Start-up settles, but takes 177 to 284 us, because C_K slews at I_K/2 from vdd at power-up.
- The crossings with swapped passives and the sf and fs corners have not been run, because `signoff sim --at` changes only temperature and supply.
- The cell misses the 50 um x 50 um stretch rows.
