Written by `python3 -m meadow datasheet --report build/signoff/csa/report.json --output doc/datasheet_csa.md` from build/signoff/csa/report.json (SIGNOFF OPEN), tree at commit 8a272924320c9b9d423d87d6e8ee7ebf19cfdbe4; the 19 inputs that the report records match the tree.

# CSA datasheet

The CSA is a charge-sensitive amplifier, a folded-cascode gain stage with a continuous Krummenacher reset on the kit's thick-oxide devices (see the design note CSA first cut). Every figure here comes from the sign-off run named above, on the layout netlist as values.csv names it, at the corners tt, ss, ff.

Of 10 binding rows, 8 are met and enc and enc_penalty are not measured (see Open items). Of the 5 stretch rows, width and height are missed.

## Ports

| Pin | Direction | Description |
|---|---|---|
| in | inout | input, after the pad network |
| out | output | output, baseline near 1.1 V, rises for collected electrons |
| ibias | input | 300 nA drawn out of the pin, reference of the gain stage |
| ikrum | input | I_K = 20 nA drawn out of the pin, reference of the Krummenacher network |
| vdd | supply | 3.3 V (3.0 V to 3.6 V) |
| vss | supply | ground, substrate and guard ring |

## Corners

As the sign-off configuration defines them.

| Corner | Process | vdd (V) | Temperature (C) | Passives | Parameters |
|---|---|---|---|---|---|
| tt | tt | 3.3 | 27 | nominal | cdet = 1e-13, cload = 3e-14, ileak = 1e-08 |
| ss | ss | 3.0 | 85 | res high, cap high | cdet = 1e-13, cload = 3e-14, ileak = 1e-08 |
| ff | ff | 3.6 | -40 | res low, cap low | cdet = 1e-13, cload = 3e-14, ileak = 1e-08 |

## Specification

Limits and row descriptions are read from signoff/csa.limits.toml and signoff/csa.toml. Each figure is as printed in build/signoff/csa/spec/values.csv. Worst is the figure nearest to its limit or furthest past it, and its margin is the distance to that limit, negative when missed, in the row's unit and in percent of the limit. A figure exactly at its limit is met with zero margin. Where a bench prints a figure twice at one corner (the ac bench prints gain_db as a measure and as an echo), the worse is shown. Sign-off is the row's item in the report, and pending means that the row fails and stands on the pending list.

| Row | Limit | Unit | tt | ss | ff | Worst | Margin | Margin (%) | Status | Sign-off |
|---|---|---|---|---|---|---|---|---|---|---|
| `charge_sensitivity` | 11.25 to 18.75 | mV/ke- | 13.5013 | 11.6915 | 15.4407 | 11.6915 (ss) | 0.4415 | 3.92 | met | pass |
| `charge_sensitivity_mc` | 11.25 to 18.75 | mV/ke- | least 13.0862, greatest 14.1789 of 30 samples |  |  | 13.0862 (tt sample 22) | 1.836 | 16.3 | met | pass |
| `enc` | at most 200 | e- rms | not printed | not printed | not printed |  |  |  | not measured | pending |
| `enc_penalty` | at most 15 | % | not printed | not printed | not printed |  |  |  | not measured | pending |
| `supply_current` | at most 5 | uA | 4.46406 | 4.45287 | 4.4752 | 4.4752 (ff) | 0.5248 | 10.5 | met | pass |
| `dc_gain` | at least 60 | dB | 131.5665 | 127.6007 | 120.437 | 120.437 (ff) | 60.44 | 101 | met | pass |
| `phase_margin` | at least 60 | deg | 68.618 | 70.108 | 64.346 | 64.346 (ff) | 4.346 | 7.24 | met | pass |
| `baseline_shift` | at most 100 | mV | 1.20256 | 1.68137 | 0.784369 | 1.68137 (ss) | 98.32 | 98.3 | met | pass |
| `mesh_shift` | at most 1000 | uV | 351.9 | 339.7 | 361.1 | 361.1 (ff) | 638.9 | 63.9 | met | pass |
| `undershoot` | at most 1 | % | 0.448109 | 0.463796 | 0.435952 | 0.463796 (ss) | 0.5362 | 53.6 | met | pass |

### Stretch rows

These are printed and gate nothing.

| Row | Limit | Unit | tt | ss | ff | Worst | Margin | Margin (%) | Status |
|---|---|---|---|---|---|---|---|---|---|
| `sensitivity_spread` | at most 0.02 |  |  |  |  | 0.01999078137043924 (tt, sigma/mean of 30 samples) | 9.219e-06 | 0.0461 | met |
| `enc_leak` | at most 200 | e- rms | 154.819 | 175.982 | 133.157 | 175.982 (ss) | 24.02 | 12 | met |
| `recovery` | at most 1.0 | us | 0.4188 | 0.6098 | 0.2299 | 0.6098 (ss) | 0.3902 | 39 | met |
| `width` | at most 50 | um |  |  |  | 83.465 (the bounding box of csa) | -33.47 | -66.9 | missed |
| `height` | at most 50 | um |  |  |  | 133.5 (the bounding box of csa) | -83.5 | -167 | missed |

### Rows

| Row | Figure | Description |
|---|---|---|
| `charge_sensitivity` | `tran.gain_mv_per_ke` | peak output per collected charge, small signal, C_D = 100 fF, after extraction |
| `charge_sensitivity_mc` | `tran.gain_mv_per_ke` | every one of 30 fixed-seed mismatch samples at the typical corner |
| `enc` | `noise.enc_e` | equivalent noise charge, C_D = 100 fF, input protection included, zero detector leakage |
| `enc_penalty` | `noise.enc_penalty_pct` | ENC with the input pad network over ENC without it, minus one |
| `supply_current` | `op.idd_ua` | current from the vdd supply, every bias reference included |
| `dc_gain` | `ac.gain_db` | open-loop DC gain of the gain stage |
| `phase_margin` | `loop.pm_deg` | closed-loop phase margin, least over every unity crossing of the loop gain |
| `baseline_shift` | `leak.shift_mv` | absolute output baseline shift at 10 nA input leakage against zero leakage |
| `sensitivity_spread` | `tran.gain_mv_per_ke` | charge sensitivity spread over 30 fixed-seed mismatch samples |
| `enc_leak` | `noise.enc_leak_e` | equivalent noise charge with 10 nA of detector leakage and its shot noise |
| `recovery` | `tran.recovery_us` | last exit from the band of 1% of the pulse height around the baseline after 10 ke- |
| `width` | `$top.width_um` | width |
| `height` | `$top.height_um` | height |
| `mesh_shift` | `mesh.node_shift_uv` | largest DC shift of a node when the vdd and vss wiring of the RC extraction is merged, as in the netlist that the other rows run on |
| `undershoot` | `tran.undershoot_pct` | largest fall of the output below its baseline after a 1 ke- pulse, over the pulse height |

## Other figures of the benches

No row judges these. Each is the run's log line 'name = number' at each corner.

| Figure | Unit | tt | ss | ff | Description |
|---|---|---|---|---|---|
| `noise.enc_bare_e` | e- rms | 135.523 | 153.953 | 117.512 | equivalent noise charge without the pad network, zero leakage |
| `noise.output_noise_uv` | uV rms | 1830.65 | 1803.86 | 1810.87 | output noise from 1 Hz to 10 GHz |
| `ac.gbp_mhz` | MHz | 94.6331 | 80.0188 | 116.076 | gain-bandwidth product of the gain stage |
| `ac.vdd_gain_1k_db` | dB | -41.2343 | -39.988 | -37.2846 | gain from vdd to the output at 1 kHz |
| `op.baseline_v` | V | 1.09218 | 1.11289 | 1.07857 | output baseline |
| `tran.peaking_ns` | ns | 43 | 47 | 36.2 | time from the charge to the peak, 4 ke- |
| `tran.undershoot_10ke_pct` | % | 0.452813 | 0.468317 | 0.442406 | fall below the baseline after 10 ke-, over the pulse height |

## Plots

![pulse response](datasheet_csa/pulse_response.png)

Output after 1 ke- and 10 ke- at tt, ss, ff. This is a rerun of the tran bench's own deck of the run (build/signoff/csa/spec/tran/CORNER/run.sp with its cells.spice and the run's ngspice settings) with a wrdata of v(out) added, and the rerun printed exactly the figures of the run's log.

![noise spectrum](datasheet_csa/noise_spectrum.png)

Output noise spectrum at tt, without the pad network and with zero leakage. This is a rerun of the noise bench's own deck of the run (build/signoff/csa/spec/noise/tt/run.sp) with a wrdata of onoise_spectrum added, and the rerun printed exactly the figures of the run's log.

![sensitivity mismatch](datasheet_csa/sensitivity_mismatch.png)

Row charge_sensitivity_mc at each of its 30 mismatch samples, from the run's values, with the limits 11.25 to 18.75 mV/ke- drawn.

![leakage sweep](datasheet_csa/leakage_sweep.png)

Output baseline shift against input leakage at each corner, from the leak bench's shift_<N>na_mv lines in the run's logs.

## Characterisation

These figures come from `make characterise` (build/characterise/run.json), run at commit a21d6d2acbc0e0b7f7031c17ba47dea8e3403f47 from 2026-12-23T22:01:54+00:00 for 536.2 s. Each form is a `signoff sim` run on the extracted layout, which is not a sign-off. signoff sim exits 1 when a row is missed as well as when a run fails, and every figure below was read from its run's values or log.

| Form | Command | Exit | Seconds |
|---|---|---|---|
| mismatch | `signoff sim signoff/csa.toml tran --samples 300 --out build/characterise/mismatch -j 3` | 0 | 515.2 |
| leak_sweep | `signoff sim signoff/csa.toml leak_sweep --out build/characterise/leak_sweep -j 3` | 0 | 6.2 |
| noise_spectrum | `signoff sim signoff/csa.toml noise_spectrum --out build/characterise/noise_spectrum -j 3` | 0 | 4.8 |
| pulses | `signoff sim signoff/csa.toml pulses --out build/characterise/pulses -j 3` | 0 | 10.0 |

### Mismatch, 300 samples

The tran bench at every corner, and 300 fixed-seed mismatch samples of it at the typical corner, with the rows that read it.

| Row | Limit | Unit | tt | ss | ff | Worst | Margin | Margin (%) | Status |
|---|---|---|---|---|---|---|---|---|---|
| `charge_sensitivity` | 11.25 to 18.75 | mV/ke- | 13.5013 | 11.6915 | 15.4407 | 11.6915 (ss) | 0.4415 | 3.92 | met |
| `charge_sensitivity_mc` | 11.25 to 18.75 | mV/ke- | least 12.7425, greatest 14.3538 of 300 samples |  |  | 12.7425 (tt sample 294) | 1.492 | 13.3 | met |
| `sensitivity_spread` | at most 0.02 |  |  |  |  | 0.019949051151294528 (tt, sigma/mean of 300 samples) | 5.095e-05 | 0.255 | met |
| `recovery` | at most 1.0 | us | 0.4188 | 0.6098 | 0.2299 | 0.6098 (ss) | 0.3902 | 39 | met |
| `undershoot` | at most 1 | % | 0.448109 | 0.463796 | 0.435952 | 0.463796 (ss) | 0.5362 | 53.6 | met |

![characterise mismatch](datasheet_csa/characterise_mismatch.png)

Row charge_sensitivity_mc over 300 mismatch samples at tt, from the values of the characterisation run, with the limits drawn.

### Leakage

The output baseline shift against input leakage drawn out of the input node, from the leak_sweep bench.

| Leakage (nA) | Shift at tt (mV) | Shift at ss (mV) | Shift at ff (mV) |
|---|---|---|---|
| 1 | 0.137416 | 0.190385 | 0.0881525 |
| 2 | 0.269807 | 0.374214 | 0.173555 |
| 5 | 0.642456 | 0.893656 | 0.415792 |
| 10 | 1.20256 | 1.68137 | 0.784369 |
| 20 | 2.17766 | 3.07681 | 1.43747 |
| 50 | 4.55543 | 6.66088 | 3.18319 |
| 100 | 7.85599 | 12.6536 | 5.51383 |

![characterise leakage](datasheet_csa/characterise_leakage.png)

Baseline shift against input leakage up to the largest current of the leak_sweep bench, at each corner.

### Noise

The noise_spectrum bench, without the pad network and with zero leakage.

| Figure | Unit | tt | ss | ff | Description |
|---|---|---|---|---|---|
| `output_noise_uv` | uV rms | 1830.65 | 1803.86 | 1810.87 | output noise from 1 Hz to 10 GHz |
| `enc_bare_e` | e- rms | 135.523 | 153.953 | 117.512 | equivalent noise charge without the pad network, zero leakage |
| `onoise_1khz_nv` | nV/sqrt(Hz) | 2316.62 | 2674.32 | 1892.86 | output noise density at 1 kHz |
| `onoise_100khz_nv` | nV/sqrt(Hz) | 836.74 | 934.178 | 708.349 | output noise density at 100 kHz |
| `onoise_1mhz_nv` | nV/sqrt(Hz) | 646.626 | 693.099 | 534.226 | output noise density at 1 MHz |
| `onoise_10mhz_nv` | nV/sqrt(Hz) | 306.112 | 292.608 | 327.863 | output noise density at 10 MHz |

![characterise noise](datasheet_csa/characterise_noise.png)

Output noise spectrum at each corner, as the noise_spectrum bench wrote it (onoise.txt in each run's folder).

### Pulses

The pulses bench, each charge as a 1 ns current pulse after a settled baseline.

| Figure | Unit | tt | ss | ff | Description |
|---|---|---|---|---|---|
| `peak_1ke_mv` | mV | 13.5062 | 11.715 | 15.4075 | peak output shift, 1 ke- |
| `peak_4ke_mv` | mV | 54.0101 | 46.7896 | 61.7297 | peak output shift, 4 ke- |
| `peak_10ke_mv` | mV | 135.789 | 117.025 | 156.905 | peak output shift, 10 ke- |
| `peak_30ke_mv` | mV | 421.034 | 357.04 | 497.485 | peak output shift, 30 ke- |
| `gain_1ke_mv_per_ke` | mV/ke- | 13.5062 | 11.715 | 15.4075 | peak over charge, 1 ke- |
| `gain_4ke_mv_per_ke` | mV/ke- | 13.5025 | 11.6974 | 15.4324 | peak over charge, 4 ke- |
| `gain_10ke_mv_per_ke` | mV/ke- | 13.5789 | 11.7025 | 15.6905 | peak over charge, 10 ke- |
| `gain_30ke_mv_per_ke` | mV/ke- | 14.0345 | 11.9013 | 16.5828 | peak over charge, 30 ke- |
| `peaking_1ke_ns` | ns | 42.2 | 46.4 | 35.4 | time from the charge to the peak, 1 ke- |
| `peaking_4ke_ns` | ns | 43 | 47 | 36.2 | time from the charge to the peak, 4 ke- |
| `peaking_10ke_ns` | ns | 45.2 | 49 | 39.4 | time from the charge to the peak, 10 ke- |
| `peaking_30ke_ns` | ns | 56 | 57.2 | 51.5 | time from the charge to the peak, 30 ke- |
| `undershoot_1ke_pct` | % | 0.448109 | 0.463796 | 0.435952 | fall below the baseline within 16 us, over the pulse height, 1 ke- |
| `undershoot_4ke_pct` | % | 0.450152 | 0.465639 | 0.439035 | fall below the baseline within 16 us, over the pulse height, 4 ke- |
| `undershoot_10ke_pct` | % | 0.452813 | 0.468317 | 0.442406 | fall below the baseline within 16 us, over the pulse height, 10 ke- |
| `undershoot_30ke_pct` | % | 0.459996 | 0.473293 | 0.456861 | fall below the baseline within 16 us, over the pulse height, 30 ke- |

![characterise pulses](datasheet_csa/characterise_pulses.png)

Output shift over charge, at each corner, as the pulses bench wrote it (pulse_<N>ke.txt in each run's folder).

### Against the sign-off run

The characterisation decks repeat some figures of the sign-off benches, which are shown side by side as each run printed them.

| Characterisation | Sign-off | Corner | Characterisation value | Sign-off value |
|---|---|---|---|---|
| `leak_sweep.shift_10na_mv` | `leak.shift_10na_mv` | tt | 1.20256 | 1.20256 |
| `leak_sweep.shift_10na_mv` | `leak.shift_10na_mv` | ss | 1.68137 | 1.68137 |
| `leak_sweep.shift_10na_mv` | `leak.shift_10na_mv` | ff | 0.784369 | 0.784369 |
| `noise_spectrum.enc_bare_e` | `noise.enc_bare_e` | tt | 135.523 | 135.523 |
| `noise_spectrum.enc_bare_e` | `noise.enc_bare_e` | ss | 153.953 | 153.953 |
| `noise_spectrum.enc_bare_e` | `noise.enc_bare_e` | ff | 117.512 | 117.512 |
| `noise_spectrum.output_noise_uv` | `noise.output_noise_uv` | tt | 1830.65 | 1830.65 |
| `noise_spectrum.output_noise_uv` | `noise.output_noise_uv` | ss | 1803.86 | 1803.86 |
| `noise_spectrum.output_noise_uv` | `noise.output_noise_uv` | ff | 1810.87 | 1810.87 |
| `pulses.peaking_4ke_ns` | `tran.peaking_ns` | tt | 43 | 43 |
| `pulses.peaking_4ke_ns` | `tran.peaking_ns` | ss | 47 | 47 |
| `pulses.peaking_4ke_ns` | `tran.peaking_ns` | ff | 36.2 | 36.2 |

## Open items

The pending list holds these rows for the CSA and for the project's own items. Each is still run and printed where it can be, and none is signed off.

| Item | Key | Reason |
|---|---|---|
| csa specification row enc | `csa:spec:enc` | the row includes the input pad network, which is not built; without it the noise bench prints enc_bare_e of 135, 154 and 117 e- at tt, ss and ff on the RC-extracted netlist (signoff run signoff/csa.toml, commit 4b977d8) |
| csa specification row enc_penalty | `csa:spec:enc_penalty` | the pad network that the penalty compares against is not built |
| meadow step sizing | `meadow:step:sizing` | the sizing pass is not built; designs/csa.toml is a first cut set directly |
| meadow step selected_channel_load | `meadow:step:selected_channel_load` | the CSA is not yet sized for the selected monitor path (mux4, monbuf and cbus on its output), which the monbuf rows selected_sensitivity and selected_phase_margin hold; with cload raised from 30 to 60 and 85 fF the extracted CSA gives 10.97 and 10.50 mV/ke- at ss against the 11.25 limit, and 60.3 and 56.8 deg phase margin and 3.06% and 7.19% undershoot after 1 ke- at ff (signoff sim signoff/csa.toml tran loop --corner tt,ss,ff --at cload=60e-15,85e-15, commit e594027); the sizing pass's second load case must restore them, and a follower in each channel is only the fallback |
| meadow fault tenfold_rs | `meadow:fault:tenfold_rs` | padnet is not built |
| meadow fault tenfold_rs_penalty | `meadow:fault:tenfold_rs_penalty` | padnet is not built |
| meadow proof agreement | `meadow:proof:agreement` | the sizing pass and the proof run are not built; the equation layer predicts the first cut at tt, ss and ff (doc/equations.md) without a report against the benches |
| meadow proof ik_rank | `meadow:proof:ik_rank` | the proof run is not built; the equation layer alone orders ENC at I_K of 5, 20 and 80 nA as 121, 135 and 169 e- at tt with the [parasitics] allowances and 126, 141 and 174 e- on the schematic, with no .noise ordering beside it (python3 -m meadow equations --corner tt on copies of designs/csa.toml with only ikrum_na changed, commit 113a930) |
| meadow known miss noise_summary_schematic | `meadow:miss:noise_summary_schematic` | the equation layer's ENC on the schematic at tt is 140.9 e- against 152.5 e- from ngspice's per-device noise summary (7.6% low, 5% allowed), because its gain stage has one pole and misses the peaking from 30 to 100 MHz (python3 -m pytest tests/test_noise_summary.py, commit 113a930) |
| meadow known miss noise_summary_extracted | `meadow:miss:noise_summary_extracted` | after extraction at tt the layer gives ENC 135.0 e- against 135.5 e-, but M4's share is 47.4% against 42.6% (3 points allowed) and M13's 12.6% against 15.3% (python3 -m pytest tests/test_noise_summary.py, commit 113a930) |
| meadow study crossings | `meadow:study:crossings` | ss at -40 C and 3.0 V and ff at 85 C and 3.0 V meet every row that the tran and op benches carry on the extracted netlist (11.81 and 15.43 mV/ke-, undershoot 0.41% and 0.49%, baseline 1.190 and 0.999 V; signoff sim signoff/csa.toml tran op startup --corner ss --at temp=-40 --at vdd=3.0, and ff with temp=85, commit e594027); sf at -40 C and 3.0 V was run with the tran bench only, at each passives corner (undershoot 0.39% to 0.42%, through a study configuration, deck of commit 434be79); ss with low passives, ff with high passives, fs, and every other bench at sf have not been run |
| meadow study startup | `meadow:study:startup` | the start-up bench settles at tt, ss and ff (233, 283 and 174 us) and at the two crossings above (267 and 204 us) on the extracted netlist (signoff sim, commit e594027); the other four crossings have not been run |
| meadow later release tot_discriminator | `meadow:release:tot_discriminator` | time-over-threshold discriminator is a later release |
| meadow later release sg13g2_port | `meadow:release:sg13g2_port` | the SG13G2 port is a later release |
