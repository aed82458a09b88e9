# CSA first cut

The CSA is a single-ended NMOS-input folded cascode with regulated cascodes on both sides of the output node, reset continuously by a Krummenacher network. Every device is a thick-oxide kit device (nfet_g5v0d10v5, pfet_g5v0d10v5) or a MIM capacitor (cap_mim_m3_1). The sizes are a first cut written directly into designs/csa.toml, ahead of the sizing pass, and `make netlist` renders cells/csa.spice from meadow/templates/csa.spice.j2. Each multi-finger device is a row of equal nf = 1 instances in parallel, and each extra-long device is a series stack of equal instances, so that every geometry the schematic holds is one the kit's model accepts and no instance carries a multiplier.

## Ports

| Pin | Direction | Description |
|---|---|---|
| in | inout | input, after the pad network |
| out | output | output, baseline near 1.1 V, rises for collected electrons |
| ibias | input | 300 nA drawn out of the pin, reference of the gain stage |
| ikrum | input | I_K = 30 nA drawn out of the pin, reference of the Krummenacher network |
| vdd | supply | 3.3 V (3.0 V to 3.6 V) |
| vss | supply | ground, substrate and guard ring |

## First-cut choices

- Bias. The pfet mirrors from `ibias` use one unit of 0.42 um x 18 um. M5 is eleven units in parallel (3.3 uA), and M12, the NMOS bias leg and the V_REF replica leg are stacks of two, two and three units (150, 150 and 100 nA). Narrow and wide pfets of the same length differ by about 70 mV in threshold in the kit's model, so a mirror drawn with a width ratio gave 2.6 uA instead of 3.2 uA. Equal units avoid that. The nfet mirror uses units of 0.6 um x 8 um, one for M8 and three for M10 (about 440 nA).
- M5 runs at gm/ID = 2.0, so its drain noise referred to M4 stays small. Its saturation voltage is about 0.75 V, which needs a large VSD. M7 is therefore a 1 um x 4 um booster whose VSG sets the folding node about 1.1 V below vdd, leaving M5 0.36 V of margin at tt.
- M4 is four 5 um x 1 um fingers at 2.86 uA in weak inversion (gm/ID = 18.1, gm4 of about 51 uS). M1 and M2 are 0.42 um x 6 um at I_K/2, with gm/ID of 16.4 and 16.7, so they sit in the same inversion as M4 and h1 tracks it over temperature.
- M3 is a stack of four 0.42 um x 20 um pfets, 20 um being the longest length of the kit's model. The stack behaves as one 80 um device with gm/ID of about 4.3, so κ_g is about 0.26 at tt. That misses the review's κ_g ≤ 0.15, but with C_K = 1.47 pF (two 19 um x 19 um MIM units) the undershoot 2 κ_g C_F/C_K is 0.33%, inside the 0.5% budget it stands for.
- C_F is the smallest MIM unit (2 um x 2 um, 9.25 fF in the model) with its top plate on `in`. C_K sits between node K and vdd, so it holds the VSG of M3.
- V_REF comes from a replica: a 100 nA leg into a diode-connected 0.42 um x 20 um nfet in moderate inversion, 1.11 V at tt. It tracks the nfet threshold, which moves the window set by M1, the tail sink and the NMOS regulated cascode.
- I_K = 30 nA places h1 + h2 inside the sensitivity window at both extremes. With 20 nA the schematic gave 18.53 mV/ke- at ff, 1.2% under the 18.75 limit, and 30 nA brings it to 17.56 mV/ke- (6% margin) while ss stays at 12.62 mV/ke- (12% margin).

## Operating point at tt

Read from ngspice's device listing of the schematic at tt, 27 °C and 3.3 V, with 100 fF on `in` and 30 fF on `out`.

| Node | Voltage |
|---|---|
| in | 0.784 V |
| out | 1.101 V |
| folding node | 2.192 V |
| V_REF | 1.112 V |
| tail of M1/M2 | 0.213 V |
| node K | 1.922 V |

| Device | Current | gm/ID (1/V) | VDS − VDsat |
|---|---|---|---|
| M4 (each of four) | 708 nA | 18.1 | 2.13 V |
| M5 (each of eleven) | 297 nA | 2.0 | 0.36 V |
| M6 | 439 nA | 18.9 | 1.02 V |
| M7 | 147 nA | 10.1 | 2.08 V |
| M9 | 439 nA | 18.8 | 0.28 V |
| M10 (each of three) | 146 nA | 8.9 | 0.57 V |
| M11 | 146 nA | 18.2 | 1.78 V |
| M1 | 16.7 nA | 16.4 | 0.49 V |
| M2 | 14.2 nA | 16.7 | 1.64 V |
| M3 (drain unit) | 16.7 nA | 8.4 | 2.13 V |
| M13 | 30.9 nA | 12.8 | 0.10 V |

The same listing at ss 85 °C, ff −40 °C, ss −40 °C and ff 85 °C (process corners with nominal passives, 3.0 V or 3.6 V as the corner gives) keeps every saturated device at least 75 mV above its VDsat. The least margins belong to M13 (75 mV at ff −40 °C) and M5 (169 mV at ff 85 °C). The upper units of each series stack run in triode by design and are left out of that count.

## Figures on the schematic

From `signoff sim signoff/csa.toml BENCH --corner C --schematic --samples 0`, before layout. The hand count of the mirror ratios (`python3 -m meadow budget`) gives 4.24 uA, 1% above the op bench at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| op.idd_ua (uA) | 4.20 | 4.19 | 4.21 |
| ac.gain_db (dB) | 133.0 | 128.3 | 121.2 |
| ac.gbp_mhz (MHz) | 111 | 96 | 134 |
| tran.gain_mv_per_ke (mV/ke-) | 14.93 | 12.62 | 17.56 |
| tran.peaking_ns (ns) | 38 | 43 | 32 |
| tran.recovery_us (us) | 0.36 | 0.33 | 0.27 |

The figures on the extracted netlist are those of `signoff run signoff/csa.toml`, which CI prints.

## Open points

- ENC, phase margin and baseline shift are not measured, because the noise, loop and leak benches are not written yet. ENC rises with I_K, so the move from 20 to 30 nA must be checked against the 200 e- row once the noise bench exists.
- κ_g is 0.26, not 0.15.
- The crossings and the start-up ramp have not been run.
