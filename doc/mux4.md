# mux4, monitor multiplexer

The monitor multiplexer routes one of four CSA outputs to the monitor buffer (monbuf), which drives the monitor pad. Each input reaches the common output through a transmission gate of nfet_g5v0d10v5 and pfet_g5v0d10v5. The select inputs are one-hot, and each gate has an inverter of its own for the complementary gate signal.

The cell is not built yet. There is no schematic, layout or testbench, and every row below stands pending under `mux4:*`.

## Rows

The limits are the specification's. The corners are tt, ss and ff as for the CSA, plus a hot corner (ff, 3.6 V, 85 °C).

| Row | Kind | Figure | Limit | Measured as |
|---|---|---|---|---|
| on_resistance_function | binding | ron.ron_kohm | ≤ 20 kΩ | largest on-resistance of the selected channel over 0.8 V to 2.0 V |
| isolation_function | binding | xtalk.isolation_db | ≥ 40 dB | amplitude at an unselected input at 1 MHz over what it puts on the output |
| on_resistance | stretch | ron.ron_kohm | ≤ 5 kΩ | as on_resistance_function |
| off_leakage | stretch | leak.ioff_pa | ≤ 100 pA, hot corner only | leakage of an unselected channel between its input and the common output |
| crosstalk | stretch | xtalk.isolation_db | ≥ 60 dB | as isolation_function |

## Rules for the testbenches

Two cases of the design review fix how the multiplexer is loaded and driven. We have run the CSA side of each on the extracted CSA (commit e594027, the cut with the short pair).

- **Load on the CSA.** A selected CSA sees the switch channel, the shared node with four switch drains, the shared wire (cbus, 15 fF in the monitor path's limits) and the monbuf input, because 20 kΩ of switch in front of about 50 fF is only 1 ns. With cload raised from 30 fF to 60 fF the extracted CSA gives 10.97 mV/ke- at ss, and 10.50 mV/ke- with 85 fF, both below the 11.25 mV/ke- of the charge_sensitivity row. At ff the same loads give 60.3° and 56.8° of phase margin and 3.06% and 7.19% undershoot after 1 ke- (`signoff sim signoff/csa.toml tran loop --corner tt,ss,ff --at cload=60e-15,85e-15`).
- The switches are therefore sized as the smallest that meet 20 kΩ with 20% margin, and the sizing pass of the CSA takes cload plus the selected path as its second load case. The selected_sensitivity and selected_phase_margin rows of monbuf hold the CSA, mux4 and monbuf together with cbus. A follower in each channel is only the fallback if those rows cannot be met, because it costs standing current in every channel.
- **Source in the xtalk testbench.** The selected input is driven by the extracted CSA itself, not by an ideal source, and the common output carries the input load of monbuf. The zout bench gives 186 kΩ at 1 MHz at tt, 233 kΩ at ss and 118 kΩ at ff on the extracted CSA (`signoff sim signoff/csa.toml zout --corner tt,ss,ff`, commit e594027). An ideal source leaves only the switch resistance, and with 1 fF of coupling to the shared node it reports about 90 dB where the real channel reaches about 55 dB.
