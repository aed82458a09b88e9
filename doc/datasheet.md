# Writing the CSA datasheet

The CSA datasheet is generated and is not edited. `make datasheet` runs `python3 -m meadow datasheet` after a sign-off run and writes the datasheet with its plots (PNG files in the folder of the same name beside it). Both are committed together, with the command and the run named on the first line.

## Sources

Every figure in its tables is read, as printed, from one of these:

- the sign-off report (report.json) for the verdict, the recorded inputs and each row's sign-off state,
- spec/values.csv beside the report for every row's value at each corner or sample,
- a line `name = number` in the run's own logs (spec/BENCH/CORNER/run.log) for the bench figures that no row judges and for the leakage sweep.

Limits and row descriptions are read from the sign-off configuration and the limits file it includes, and the port table from the section Ports of the design note CSA first cut. Margins are the only figures that the datasheet works out. A margin is the distance from the worst figure to the limit that binds, in the row's unit and in percent of that limit, so a figure exactly at its limit is met with zero margin.

The pending rows that name the CSA or the project's own items are listed with their reasons.

## Checks before writing

The command stops with exit 2, naming the file, when the report is missing, is not JSON, lacks the name, verdict, inputs or spec items, or is the report of another cell. It also stops when values.csv, a run log, the port table or a pending line cannot be read. The first line gives the commit of the tree, with "with uncommitted changes" when git shows any change other than the datasheet and its plots. A report whose recorded inputs no longer match the tree is not refused. It is named as stale on the first line, and a section lists each changed or missing file, because an edition from an older run is still useful while a new run is on its way.

## Plots

The pulse response and the noise spectrum are drawn from reruns of the run's own decks. The run's run.sp, its cells.spice and the run's ngspice settings are copied into a temporary folder, a `wrdata` line is added, and ngspice is run again on one thread. The rerun must print exactly the `name = number` lines of the original log, or the datasheet stops, so a plot is always of the run that the tables show. A failed rerun stops the datasheet too, and is never replaced by an empty plot. The mismatch and leakage plots are drawn from values.csv and the run logs. Every PNG has a fixed size and no software or time entry in its metadata.

`--no-plots` leaves the plots and their reruns out and says so in the text. It exists for a quick look at the tables, and the tests use it.

## Characterisation

`make characterise` runs the full forms outside CI through `signoff sim`, each in its own folder under build/characterise:

| Form | Bench | Content |
|---|---|---|
| mismatch | tran | every tran row, with 300 fixed-seed mismatch samples at tt |
| leak_sweep | benches/leak_sweep.sp | output baseline shift from 1 nA to 100 nA of input leakage |
| noise_spectrum | benches/noise_spectrum.sp | output noise spectrum, spot densities and ENC without the pad network |
| pulses | benches/pulses.sp | pulses of 1, 4, 10 and 30 ke- |

The three decks are [[bench]] entries that no row reads, so `signoff run` leaves them out. build/characterise/run.json records each command with its exit status and time, the commit and the date, and is written only when the last form has ended. signoff sim exits 1 for a missed row as well as for a failed run, so the exit status is shown beside each form and every figure is still required to be present. The datasheet shows this run where build/characterise exists, and says plainly that it is absent otherwise. A folder without run.json stops the datasheet.
