# monbuf, monitor buffer

The monitor buffer sits between the common output of mux4 and the monitor pad. A transmission gate of a few kilohms cannot keep several picofarads of pad and probe away from the selected channel, so the buffer drives the pad and the multiplexer sees only the buffer input.

The cell is not built. It has no schematic, layout, testbench or limits file, and nothing about it has been simulated. Its rows are still to be set and stay pending until they are.

## Requirements to be set

Case S2 of the design review shows why each of these needs a limit. A bias of 1 µA into 5 pF of pad and probe slews at 0.2 V/µs, so a 150 mV pulse (10 ke- at 15 mV/ke-) needs 0.75 µs while the CSA output returns within about 1 µs. With no rows, a buffer that clips near the 1 V baseline or rings into the probe would pass every check.

| Requirement | Covers | Limit |
|---|---|---|
| Load | capacitance of the monitor pad and the probe | to be stated (the review case used 5 pF) |
| Input range | the CSA output from its baseline near 1 V up to the top of the largest pulse | to be chosen |
| Input capacitance | the load that monbuf puts on the common output of mux4 | to be stated |
| Gain error | output over input for a pulse inside the input range | to be chosen |
| Settling | slew rate and settling of the 10 ke- pulse, well inside its 1 µs return | to be chosen |
| Stability | ringing and overshoot into the stated load | to be chosen |

The input capacitance is the figure that the mux4 testbenches use for the monbuf load, both in the xtalk testbench and in the charge-sensitivity run with a channel selected.

## Verification

- A project testbench drives the stated load from the extracted CSA, mux4 and monbuf together, at every corner, and holds each figure above against its limit.
- monbuf goes through the kit's DRC and LVS in `signoff run` like every other cell.
