# Equation layer

meadow/equations.py holds the CSA relations of the 65 nm pixel channel paper (A front-end channel in 65 nm CMOS for pixel detectors at the HL-LHC experiment upgrades, Sections I-A to I-C) as plain functions of SI numbers, with the terms that the design review found missing. `python3 -m meadow equations DESIGN` (or `make equations`) prints the figures that the layer predicts for a design. The operating point of each device comes from the gm/ID tables (meadow/operating.py), and meadow/predict.py turns it into the layer's parameters.

## The paper's relations

| Relation | Function |
|---|---|
| A(s), (1); GBP = A_0 f_0 = g_m/(2π C_Z), (2) | `gain_stage`, `gain_bandwidth`, `gain_bandwidth_from_gm`, `output_capacitance` |
| F(s) with τ1, τ2 and τ3, (3) | `transfer`, `time_constants` |
| G_Q, h1 and h2, (4) to (6) | `charge_sensitivity`, `h1`, `h1_argument`, `h2` |
| peak of the inverse transform of (3), found numerically | `transfer_peak`, and `hierarchy` for the error of (4) against it |
| e_n and i_n, (13) and (14); output noise, (15) integrated numerically and (16) | `series_density`, `parallel_density`, `output_noise_integral`, `output_noise_closed` |
| ENC, (17) to (19) | `enc`, `enc_closed`, `enc0_squared` |
| ToT, I_K and T_ToT, (10) to (12); C_F from Q_MAX and ΔV_MAX | `time_over_threshold`, `krummenacher_current`, `clock_period`, `feedback_capacitance` |

The tests recompute the paper's figures from these relations, and none is typed in as a result. From its stated parameters we get GBP = 883.3 MHz from 76 dB and 140 kHz, C_Z = 12.07 fF from g_m = 67 µA/V, I_K = 24.0 nA from 30 ke- and 400 ns (the paper's "about 25 nA"), C_F = 10.68 fF from 30 ke- and 450 mV, and T_ToT = 25 ns from a 5-bit dual-edge counter.

Section II-A says that halving C_F raises h1 about four times. That factor is the one of x in (5), which rises 3.73 times from 20 fF to 10 fF at C'_D = 130 fF. With the logarithm of (5) and g_m_n = 332 nS (I_K/2 in weak inversion, with a slope factor of 1.4 assumed for the thin-oxide pair), h1 rises from 0.062 to 0.175, which is 2.84 times.

A relation refuses, naming the parameter, an input that is missing, not a number, not finite, or zero or negative where it must be positive. (5) is refused for x ≥ 1, where the rise is no faster than the return.

## Extensions

- C'_D = C_D + C_in + the capacitance of the input protection (`input_capacitance`).
- The series protection resistor Rs, whose thermal noise is seen through C_D (`resistor_density`, and a node of its own in the linear channel).
- Shot noise 2qI of the diode and detector leakage (`shot_density`).
- Flicker noise of M4, and of every other device, from the tables as a density at 1 kHz with its exponent (`flicker_density`).
- The drain noise of M5 and M10 referred to the gate of M4 (`referred_density`), and the drain noise of M1, M2, M3, M13 and M14 at their own nodes.
- The thick-oxide γ and slope factor from the tables (`thermal_factor`, `slope_factor`).
- The baseline undershoot 2 κ_g C_F/C_K and its time constant C_K/g_m3 (`undershoot`, `undershoot_time_constant`).
- Recovery after a given charge (`recovery_time`). The pair steers I_K tanh(v/V_S) with V_S = I_K/g_m_n, so C_F discharges at (I_K/2) tanh(v/V_S). This gives the constant slope of (9) far above V_S and the exponential of (8) near the baseline. The time from the peak to the ±1% band is (2C_F/g_m_n)(ln sinh(V_P/V_S) − ln sinh(0.01 V_P/V_S)), and an undershoot deeper than the band adds C_K/g_m3 ln(undershoot/1%).
- The noise of the bias diodes and their legs (MPB, MPN, MNB, MKP, MKL, MKD and the V_REF replica), carried to the devices that they bias below the corner of each bias node.

## The linear channel

(3) and (16) assume τ1 ≫ τ2 ≫ τ3 and an ideal pair. The layer therefore also solves the channel of Fig. 1 as a linear circuit (`Channel`). Its nodes are the input, the output, node K, the common source of M1 and M2 (the tail) and, when Rs > 0, the detector node behind Rs. The gain stage is g_m4 with g_m4/A_0 and C_Z at the output. G_Q is the peak of the output for a unit charge, found by stepping the state equations with the matrix exponential. The noise of each source is integrated over 1 Hz to 10 GHz, as in the noise bench. Each source is injected where it is drawn, so the drain noise of M1 enters the input and leaves the tail.

The tail needs the charge of the pair devices, not only their gate capacitance. The model's charges are not reciprocal, and the drain charge of M1 moves with its source voltage by Cds, about half of its Cgg. With Cds left out, M1's feedback current arrives too early, and the predicted transimpedance from `in` to `out` was 14% to 22% below ngspice's between 1.5 and 4 MHz on the schematic, with G_Q 19% low. The tables now carry the drain and source rows of the charge (doc/tables.md), and the channel couples the tail to the input, the output and node K with them. The transimpedance is then within 6% of ngspice's from 100 kHz to 10 MHz, and the 1 ke- peak of the schematic at tt is 15.96 mV predicted against 15.97 mV in ngspice's transient.

Two ngspice runs of linear decks (tests/cases/channel_linear.sp.j2, ideal elements only) check the code at one point each (tests/test_equations_spice.py):

| Check | Circuit | Figure | Agreement held |
|---|---|---|---|
| linear channel | near the first cut at tt, with the tail node and its four charge couplings, Rs = 2 kΩ, and white, flicker and low-passed sources | .ac from 1 kHz to 1 GHz, magnitude and phase | 2% and 2° |
| linear channel | the same | .noise, the total from 1 Hz to 10 GHz and the spectrum | 2% |
| linear channel | the same, whose 38 fF tail gives an undershoot near 13% | .tran of a 1 fC pulse in 1 ns, the peak, its time and the undershoot | 2%, 2 ns and 3% |
| (3) | τ1/τ2 = 500, τ2/τ3 = 95, no tail node | .ac where \|F\| is above 1% of its peak | 2% and 2° |
| (15) | the same | .noise total | 2% |

A swapped sign of the input's or the output's coupling to the tail moves the .ac by 27% and 106%, and dropping the low-pass corner moves the noise by 4.5%, so the tests catch them. The coupling of node K to the tail changes the figures by 0.1%, so its sign is not held by these tests. (3) is off by about τ3/τ2 near the pole of τ2, 4% at τ2/τ3 = 24.

## Figures of the first cut with the tail repaired

From `python3 -m meadow equations designs/csa.toml --corner all` on the sizing-grid tables, with the wiring and junction allowances of [parasitics] (the extraction at tt of the layout with M13 beside the pair). Beside them are the figures of `signoff run signoff/csa.toml` on the extracted netlist, from the run of the commit that shortened the pair. Neither side has the pad network.

| Figure | tt predicted | tt measured | ss predicted | ss measured | ff predicted | ff measured |
|---|---|---|---|---|---|---|
| G_Q, linear channel (mV/ke-) | 13.33 | 13.50 | 11.50 | 11.69 | 15.45 | 15.44 |
| G_Q, peak of (3) (mV/ke-) | 11.71 | | 10.42 | | 13.00 | |
| G_Q, (4) (mV/ke-) | 9.74 | | 9.21 | | 9.77 | |
| peaking time (ns) | 42.9 | 43.1 | 48.1 | 47.1 | 35.6 | 36.1 |
| ENC, zero leakage (e-) | 130.9 | 135.5 | 148.8 | 153.9 | 111.2 | 117.5 |
| ENC, (15) with M4 and M3 only, over the peak of (3) (e-) | 107.5 | | 123.6 | | 89.9 | |
| ENC, (18) (e-) | 112.4 | | 128.7 | | 94.0 | |
| ENC at 10 nA (e-) | 151.6 | 154.8 | 172.4 | 175.9 | 128.9 | 133.1 |
| recovery after 10 ke- (µs) | 0.59 | 0.42 | 0.80 | 0.61 | 0.41 | 0.23 |
| DC gain (dB) | 134.1 | 131.6 | 126.6 | 127.6 | 137.1 | 120.4 |
| GBP (MHz) | 197.3 | 95 | 167.7 | 80 | 249.7 | 116 |
| h1 of (5) | 0.373 | | 0.291 | | 0.477 | |
| h2 of (6) | 0.0040 | | 0.0043 | | 0.0036 | |
| undershoot 2κ_gC_F/C_K | 0.40% | | 0.43% | | 0.36% | |
| undershoot after 1 ke-, linear channel with C_T | 0.46% | 0.44% | 0.48% | 0.47% | 0.88% | 0.43% |
| C_T (fF) | 8.3 | | 8.0 | | 8.7 | |

The measured G_Q is the tran bench's slope between 1 ke- and 4 ke-, in which the pair's compression at 4 ke- adds about 4% on the schematic at tt. The predicted one is the small-signal peak.

The GBP columns are not the same figure. The equation layer prints g_m4/(2π C_Z), while the ac bench reads the unity-gain frequency of −v(out)/v(in), which the folding-node pole (near 50 MHz) pulls down.

(4) is 12% to 25% below the peak of (3) here, because τ2/τ3 is well below 10. The command says so whenever a ratio is below 10.

The ENC shares at tt are M4's channel noise 47%, M13 13%, M1 8%, M2 6%, M3 5%, M10 and its mirror 12%, M5 4% and M4's flicker noise 3%. The other bias terms add 2%. With the short tail M1's source is held by M2 rather than by the tail's capacitance across the noise band, so about half of M1's noise current goes through M2 into node K instead of the input, and M1's share fell from 21%. (15) and (18) give 108 e- and 112 e- at tt, because they leave out every source but M4's channel noise and M3.

We looked once at the waveform and spectrum behind the first cut's figures. On its extracted netlist at tt, the 1 ke- pulse of the linear channel lay on ngspice's transient, and its undershoot was 13% of the peak against 10% in ngspice. That undershoot came from the tail's capacitance, not from the κ_g term (doc/csa.md, Tail of the pair). With the tail repaired the channel's undershoot is the κ_g term at tt and ss, as in ngspice. At ff the channel gives 0.88% against ngspice's 0.43%, so it overstates how close the cell stands to the steep rise of the undershoot with C_T/C_F. The predicted output noise density is within 10% of ngspice's .noise from 1 Hz to 3 MHz and at most 12% low from 3 to 30 MHz. Above 30 MHz it is up to twice as high, because the linear channel has no second pole in the gain stage.

At zero leakage the predicted ENC at tt rises from 119 e- to 134 e- and 174 e- as I_K goes from 5 to 20 and 80 nA. With 10 nA of leakage the order changes (198, 160 and 184 e-), because the detector's shot noise and the noise of M3 at I_K/2 + I_L dominate at low I_K. This is what review finding R8 expected. At ss the layer gives recovery within 1 µs for I_K of about 17 nA and more, and G_Q at least 5% above the 11.25 mV/ke- limit for I_K up to about 26 nA.

## Known gaps

- The DC gain comes from the regulated-cascode formula, where a stack's output conductance is taken as that of one unit at n times the current divided by n². It is 4.5 dB above the bench at tt and 16.6 dB above it at ff.
- The gain stage has one pole. The folding-node pole, the booster loops and the phase margin are not in the layer.
- Currents follow the mirror ratios. In ngspice's operating point at tt the tail carries 21.4 nA for 20 nA and M1 and M2 split it 11.8 to 9.6 nA. This changes the pair's feedback by about 4%.
- On the schematic at tt the predicted ENC is 127 e- against 143 e- from the noise bench (11% low). The spectrum there is 2% to 10% low from 10 kHz to 10 MHz and 22% to 57% low from 30 to 100 MHz, where the gain stage of the schematic peaks.
- Noise figures are taken at the nearest point of the noise subgrid when a device's VDS or VSB lies outside it. The command prints a note for each such device (M3, M6, M13, MKL and MPN at tt).
- The bias nodes' noise is carried to one device each, and the correlation between the outputs of one bias node is left out.
- The large-signal slewing of the tail after a large pulse is not in the layer, and the recovery formula leaves out the tail's dynamics altogether. On the first cut's extracted netlist it gave 0.62, 0.85 and 0.44 µs against 0.66, 0.84 and 0.53 µs, an agreement that the tail's slow settling made. With the tail repaired it gives 0.59, 0.80 and 0.41 µs against 0.42, 0.61 and 0.23 µs, 30% to 80% high, and on the schematic at tt 0.55 µs against 0.39 µs. We also tried the large-signal return down to V_S followed by the linear channel's own settling, which gave 0.30 µs on the schematic and 0.74 and 0.78 µs after extraction at tt and ff, no better overall, so it was not kept.
