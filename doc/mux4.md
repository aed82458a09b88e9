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

Two cases of the design review (rows S1 and S3) fix how the multiplexer is to be loaded and driven. Both came as estimates with no simulation. We have since run the CSA side of each on its extracted netlist, with the figures below.

- **Load on the CSA.** Selecting a channel must not change the load on its CSA. The 5 kΩ switch does not isolate what lies behind it (5 kΩ × 55 fF = 0.3 ns), so the switch channel, the shared node with its four drains, the bus and the monbuf input (about 55 fF) would land on the CSA output. That doubles C_Z to 110 fF, halves the GBP, and takes a design at 11.8 mV/ke- down to about 10.5 mV/ke- at ss with high capacitors, below the 11.25 mV/ke- of the charge_sensitivity row. The first cut of the CSA with cload raised to 85 fF gives 11.38 mV/ke- at ss (12.34 mV/ke- at 30 fF), only 1.2% above the limit.
- Each CSA output therefore reaches mux4 through a small buffer, and the input capacitance of that buffer is counted inside the 30 fF of cload together with the discriminator input and the wiring.
- The charge sensitivity is run with the channel selected (tran testbench, CSA, buffer, mux4 and the monbuf input) and must meet the charge_sensitivity row at every corner. This run stays on the pending list as meadow:step:selected_channel_load until mux4 exists.
- **Source in the xtalk testbench.** The selected input is driven through the output impedance of the real driver, or by the extracted CSA itself. The zout bench gives 236 kΩ at 1 MHz at tt, 307 kΩ at ss and 135 kΩ at ff on the extracted CSA, close to the 1/(gm4 β) of about 270 kΩ at tt (gm4 of 54 µS, feedback factor of about 0.069). The common output carries the input load of monbuf. An ideal source leaves only the 5 kΩ of the switch, and with 1 fF of coupling to the shared node it reports about 90 dB where the real channel reaches about 55 dB.
- Once the per-channel buffer is in place, its output impedance is the one to use in the xtalk testbench.
