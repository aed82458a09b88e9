# monbuf, monitor buffer

The monitor buffer sits between the common output of mux4 and the monitor pad. A transmission gate of a few kilohms cannot keep the pad and probe (10 pF in parallel with 1 MΩ) away from the selected channel, so the buffer drives the pad and the multiplexer sees only the buffer input.

The cell is not built. It has no schematic, layout or testbench, and every row below stands pending under `monbuf:*` in signoff/pending. signoff/monbuf.toml lists the cell without a layout, so that `signoff run` prints the rows.

## Rows

The limits are the specification's, locked in the monitor path's limits file. The corners are tt, ss and ff as for the CSA, plus a hot corner (ff, 3.6 V, 85 °C), with cbus = 15 fF on the shared wire and the pad load cpad = 10 pF parallel to rpad = 1 MΩ.

| Row | Kind | Figure | Limit |
|---|---|---|---|
| selected_sensitivity | binding | path.gain_mv_per_ke | 11.25 to 18.75 mV/ke- at the selected CSA output |
| pulse_fidelity | binding | path.peak_ratio | 0.95 to 1.05 of the CSA's 10 ke- peak at the pad |
| linear_range | binding | range.gain_min | at least 0.9 V/V over 0.7 V to 2.0 V |
| supply_current | binding | op.idd_ua | at most 500 µA for monbuf and mux4 |
| selected_phase_margin | binding | selected_loop.pm_deg | at least 60° for the selected CSA's loop |
| settling | stretch | step.settle_ns | 1% settling of a 200 mV step within 200 ns |

## Design constraints

- The input range starts at the lowest CSA baseline. The op bench prints baseline_v, which is 1.092 V, 1.113 V and 1.079 V at tt, ss and ff on the extracted CSA (`signoff sim signoff/csa.toml op --corner tt,ss,ff`, commit e594027). The crossings go lower (review case N2), so the path is designed for 0.7 V to 2.0 V, and the input stage is complementary or otherwise shown to cover that range at 3.0 V.
- Every femtofarad on the input lands on the selected CSA. The input pair is small, its gate-drain and gate-bulk capacitance count in full, and most of the current goes to the output stage, so monbuf is two stages with a small compensation capacitor.
- The measured loads of the selected CSA are in doc/mux4.md (Load on the CSA).
