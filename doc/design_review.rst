Design review
=============

The plan of the channel (the architecture) was reviewed before any design
work. Each case was worked step by step with the kit's models and hand
calculation, and every fault below is shown with the case that makes it fail.
Rows R1 to R12 come from that review. Rows S1 to S3 come from a second review
of the plan, whose cases came as estimates with no simulation. Row N4 comes
from a second simulation of the first cut's extracted netlist, and rows N5 to
N7 from simulations of the repaired cut's extracted netlist over a grid of
process, passives, temperature and supply, with mismatch and raised loads.

The last column gives the state of the first cut of the CSA. A row marked
planned has had nothing run for it yet, and the step that will cover it is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With Rs sized for a 15% share of the ENC, a tenfold Rs gives 142 to
       185 e- at tt and ss, under the 200 e- row, and the tenfold_rs fault
       is not caught. A fuller estimate catches it by 5%, at ss only.
     - high
     - Rs is the largest value that keeps the ENC penalty within a 10%
       budget, and the binding row enc_penalty (at most 15%) catches the
       fault. The fault has two entries (spec:enc and spec:enc_penalty). The
       sizing pass predicts the ENC at tenfold Rs, and a spec:enc entry that
       does not fail stays listed with both figures. We do not make the
       design noisier to catch it (the architecture, section Sign-off and
       CI).
     - Planned (step: sizing). Faults tenfold_rs and tenfold_rs_penalty in
       ``signoff run``, and the tenfold prediction in the sizing report.
   * - R2
     - At ss the series white noise (78 to 90 e-), the flicker of M4 (about
       35 e-) and the Krummenacher parallel noise (107 to 124 e-) add up to
       137 to 157 e- before the protection, against a target of 150 e- in
       the plan. The
       plan's 85 e- left out flicker, the thick-oxide slope factor (n ≈ 2.2),
       the drain noise of M5 (23% at the plan's first bias), the noise of M1
       and the division by G_Q.
     - high
     - The equation layer carries each of these terms. M5 runs at
       gm/ID ≈ 2, M4 gets a large gate area and the spare supply current,
       and the target is ENC ≤ 180 e- at the worst corner (the architecture,
       section Budgets).
     - Partly. In the first cut M5 is twelve parallel units of 0.42 µm ×
       18 µm at 3.6 µA (gm/ID of 2.0) and M4 is four parallel fingers of
       5 µm × 1 µm at 2.98 µA (gm/ID of 18). The noise bench gives 154 e- at
       ss on the extracted netlist without the pad network, so spec:enc
       stays pending until padnet exists. The gm/ID tables give the slope
       factor (n = 2.24 for the nfet in weak inversion at L = 1 µm) and a
       channel-noise factor γ = S_id/(4kT gm) of 1.23 for the nfet at
       gm/ID = 15, well above the 0.72 the plan took (doc/tables.md). The
       equation layer carries every term of this row, and the bias
       mirrors besides (doc/equations.md). It predicts 150 e- at ss
       against the bench's 154 e-, with M4's channel noise at 37%, M1 at
       19%, M13 at 12%, M4's flicker noise at 3% and M5 at 3% of ENC².
       Its linear channel agrees with ngspice's .ac and .noise of the
       same linear circuit within 2% (tests/test_equations_spice.py). The
       agreement proof is planned (step: proof).
   * - R3
     - At cap high C_F is 11.24 fF (14.25 mV/ke- before h), so h1 + h2 must
       stay at or below 0.21 at ss. With the paper's I_K of 25 nA, ss gives
       11.31 down to 11.13 mV/ke- as C_in grows from 140 to 160 fF, and
       extraction only adds to C_in. At ff (cap low, 7.52 fF) G_Q stays at or
       below 18.75 mV/ke- only for I_K ≥ 4.5 nA.
     - high
     - The window is stated as bounds on h at ss and ff with a 5% margin on
       the extracted netlist. M1 and M2 run in the same inversion as M4, so h
       tracks temperature, and I_K is the variable that places h. G_Q
       follows expression (4) of "A front-end channel in 65 nm CMOS for pixel
       detectors at the HL-LHC experiment upgrades" (the architecture,
       section Budgets).
     - Partly. spec:charge_sensitivity is met on the extracted netlist in
       ``signoff run`` (12.34 mV/ke- at ss, 16.78 mV/ke- at ff). M1 and M2
       are two 0.42 µm × 6 µm fingers each at I_K/2 with gm/ID of 18, in the
       same inversion as M4. The equation layer predicts 12.11 and
       16.60 mV/ke- there from the peak of its linear channel. Expression (4)
       gives 8.5 and 8.4 mV/ke- at the same points, because τ2/τ3 is only
       9.7 and 4.7 there, so the h window is to be held on the numerical
       peak and not on (4). Sizing of the window at every corner is planned
       (step: sizing).
   * - R4
     - The op deck named devices (``@m.xcsa.xm4…[vdsat]``). On the extracted
       netlist ngspice answers "no such device", the run is void, and
       supply_current fails at every corner although the block draws about
       4.2 µA. The loop bench had the same flaw.
     - high
     - No sign-off deck names a device, and op prints only figures of the
       cell's pins. Margins
       come from the sizing pass, ``signoff sim --schematic`` or a listing
       without names. The loop split is found by connectivity and fails on
       anything it does not expect.
     - Done for op. The op bench prints idd_ua and the output baseline, no sign-off deck names
       a device, and the first-cut margins come from
       ``signoff sim --schematic`` listings. Covered by spec:supply_current
       on the extracted netlist in ``signoff run`` (4.46 µA at tt against
       the 5 µA row). The loop bench splits ``out`` between its drains and
       its loads by connectivity and stops on any other element there, with
       tests on garbled netlists. spec:phase_margin is met on the extracted
       netlist (69.4° at ff).
   * - R5
     - CI at 40 min on 8 cores becomes about 80 min on 2 cores, because the
       parallel part (18 bench runs, 30 mismatch samples, fault copies that
       rebuild and re-extract) runs four times slower. Noise at every table
       point would add about 22 min on 2 cores.
     - high
     - The budget is set on a 2-core machine at 45 min or less. Noise runs
       on a coarse subgrid, the full tables run outside CI, mismatch runs on
       the small-charge transient only, and the configurations run side by
       side (the architecture, section Sign-off and CI).
     - Partly. The tables run one deck a device and corner, with noise on
       a coarser subgrid of the sweep, and CI builds only the sizing grid
       (``make tables`` builds the full one). A clean clone held to two
       cores (``taskset -c 0,1``, empty HOME) ran .ci/run in 5 min 40 s on
       2026-12-23, of which the tests took 1 min 27 s and the sizing-grid
       tables about 3 min 20 s, recorded in the README. The sign-off part is
       still the first cut's and will grow.
   * - R6
     - After a pulse node K droops by Q/C_K and the output undershoots by
       2 κ_g C_F/C_K of the pulse height. With C_K = 400 fF and κ_g = 0.6
       that is 2.8%, decaying over about 9 µs. Recovery to 1% then takes
       11.3 µs against the 1 µs row, and a second pulse in the same run
       reads up to 28% off.
     - medium
     - Undershoot ≤ 0.5% is a sizing constraint, with κ_g ≤ 0.15 and C_K of
       1 pF to 2 pF of MIM placed over the devices. Recovery is the last
       exit from the ±1% band, and each charge gets a run of its own.
     - Partly. C_K is 1.47 pF of MIM (two cap_mim_m3_1 of 19 µm × 19 µm).
       M3 is a series stack of four pfet_g5v0d10v5 of 0.42 µm × 20 µm (20 µm
       is the longest L of the model). With I_K = 20 nA this gives κ_g of
       about 0.28 at tt, not the 0.15 asked for. The κ_g term is then
       0.36% to 0.43%. On the first cut's extracted netlist the undershoot
       was set by the tail's capacitance instead (row N4), at 5.5% to 17%
       after 1 ke-. With the tail repaired, the tran bench prints
       tran.undershoot_pct of 0.43% to 0.47% at tt, ss and ff on the
       extracted netlist, which is the κ_g term, and the own row undershoot
       holds it at 1%. Each charge runs 300 µs after the operating point
       (row N7), tran.undershoot_pct is 0.44% to 0.46% at tt, ss and ff, and
       tran.recovery_us is 0.23 to 0.61 µs, so the stretch row recovery is
       met (``signoff run signoff/csa.toml``, commit 9ca41a9).
   * - R7
     - With the linear model at ss, I_K = 12.5 nA recovers in 1140 ns and
       I_K = 20 nA gives 11.65 mV/ke-. Recovery and sensitivity together
       leave I_K a band of about 15 to 22 nA.
     - medium
     - Recovery at ss is a sizing constraint next to the h window, or is
       listed with its best figure.
     - Partly. The first cut runs I_K = 20 nA, inside the band, with
       recovery of 0.84 µs and 12.34 mV/ke- at ss after extraction. The
       equation layer, with the first cut's wiring, puts the band at ss at
       about 17 to 26 nA (recovery within 1 µs, and G_Q 5% above the
       window's floor). The sizing report is planned (step: sizing).
   * - R8
     - At zero leakage the ENC over I_K = 6.25 to 50 nA moves only 4% to 9%
       a step, inside the 30% agreement band, so the rank proof can swap two
       points. At 10 nA the detector's shot noise (about 100 e-) reverses
       the order.
     - medium
     - The rank proof runs at zero leakage with I_K points four times apart
       (5, 20 and 80 nA). ENC with leakage is a separate stretch figure
       (enc_leak), as in Section I-C of the paper.
     - Partly. The equation layer predicts ENC at tt at zero leakage of
       119, 134 and 174 e- for I_K of 5, 20 and 80 nA, and 198, 160 and
       184 e- with 10 nA of leakage, so the order changes as the row says
       (doc/equations.md). The rank test against .noise is planned (step:
       proof).
   * - R9
     - Tables at three corners cannot check the crossings. The V_REF window
       is bounded at ss −40 °C and ff 85 °C, 183 mV and 221 mV away from the
       nearest tabulated VGS, so the margin check finds no table or checks
       the wrong one. The window of a fixed V_REF with the cascode limit is
       52 mV, not 90 mV.
     - medium
     - Tables at tt, ss, ff, sf and fs, each at −40, 27 and 85 °C inside one
       model load. The sizing pass fails when a table it needs is missing.
       V_REF comes from a replica (the architecture, section Baseline
       reference).
     - Partly. V_REF comes from a replica (a 100 nA leg into a
       diode-connected nfet_g5v0d10v5 of 0.42 µm × 20 µm) and is 1.11 V at
       tt. The first cut was checked on ngspice's device listing of the
       schematic at tt, ss 85 °C, ff −40 °C, ss −40 °C and ff 85 °C, and only at these
       process corners. Every saturated device has VDS − VDsat of at least
       122 mV there. The tables are built at tt, ss, ff, sf and fs, each at
       −40, 27 and 85 °C inside one model load (doc/tables.md), and a lookup
       in a missing table stops with the command that builds it (test
       test_missing_table_fails). The sizing pass that must fail on a
       missing table is not built (step: sizing), and the crossings study
       is still open (study: crossings).
   * - R10
     - ``make`` writes the views before sign-off, but the datasheet reads
       the CSA's sign-off report (report.json), which a fresh clone does not
       have and each run empties.
     - medium
     - Symbol, LEF and Verilog-A model go to build/views before sign-off
       for [[rebuilt]]. The datasheet is written after sign-off and is not a
       rebuilt view.
     - Planned (step: views). ``make`` on a fresh clone, and ``make`` with
       report.json missing, which must stop with a clear error for the
       datasheet only.
   * - R11
     - The case as filed said that nfet_g5v0d10v5 at W = 20 µm, L = 0.5 µm,
       nf = 4 runs without a Pclm error. Its own deck stops at tt with
       "Fatal: Pclm = -0.576224 is not positive", so the refused geometry is
       real. Its second point stands: one refused geometry aborts the whole
       deck of a model load.
     - low
     - The refused geometry is kept. Every geometry is screened before the
       sweep, refused ones are recorded, and the generator fails clearly when
       a deck aborts.
     - Done (step: tables), with a correction. The refusal appears only when
       ngspice bins the model on the total width, which it does without the
       kit's ``set ngbehavior=hsa``. With that line, which the kit's spinit
       and every sign-off simulation set, the model is binned on the 5 µm
       finger width and the geometry is accepted, as the case as filed said.
       The tables use the kit's line. The test grid holds the geometry and
       is screened both ways: without the line it is refused with the Pclm
       message, recorded and left out while the rest is swept; with it, it
       is tabulated. The kit's binning still refuses real geometries (nfet
       at 0.75 µm fingers at ss on the full grid), and these are screened
       out the same way (doc/tables.md).
   * - R12
     - Start-up of the replica, the boosters and the Krummenacher loop was
       not worked, because the plan gave no replica circuit.
     - open
     - A start-up bench ramps vdd from 0 V in 10 µs at every corner and
       crossing and requires the output to settle at its baseline. Each loop
       that needs it gets a start-up path.
     - Partly. The startup bench ramps vdd, ibias and ikrum in 10 µs. On
       the extracted netlist the output settles at its baseline at tt, ss,
       ff, ss at −40 °C and ff at 85 °C and 3.0 V, after 177 to 284 µs,
       because C_K slews at I_K/2 from vdd. The other crossings are
       planned (study: startup).
   * - S1
     - Selecting a channel on mux4 loads its CSA beyond the 30 fF of cload
       (discriminator input, multiplexer input and wiring). The selected CSA
       also drives the switch channel, the shared node with four switch
       drains, its bus and the buffer input, about 55 fF, and the 5 kΩ
       switch does not isolate them (5 kΩ × 55 fF = 0.3 ns). C_Z goes from 55
       to 110 fF, GBP halves and the rise time constant goes from 16 to
       33 ns. At ss with high capacitors a design at 11.8 mV/ke- falls to
       about 10.5 mV/ke-, below 11.25 mV/ke-.
     - high
     - Replaced by the plan's Monitor path and row N5. The selected path
       (switches, shared node, cbus and the monbuf input) is a second load
       case of the sizing pass, held by the locked monbuf rows
       selected_sensitivity and selected_phase_margin. A follower in each
       channel is only the fallback.
     - Still open. With cload raised to 60 fF and 85 fF the extracted CSA
       gives 10.97 and 10.50 mV/ke- at ss, below the limit, and 60.3° and
       56.8° of phase margin at ff (``signoff sim signoff/csa.toml tran loop
       --at cload=60e-15,85e-15``, commit e594027). Pending as
       meadow:step:selected_channel_load and under ``monbuf:*``.
   * - S2
     - The monitor buffer has no requirements, bench or sign-off. As an
       example, 1 µA into 5 pF of pad and probe slews at 0.2 V/µs, so a
       150 mV pulse needs 0.75 µs while the CSA output returns within about
       1 µs. A buffer that clips near the 1 V baseline or rings into the
       probe would pass every check.
     - medium
     - The pad load, input range, gain error, settling and stability limits
       of monbuf are stated. A project bench drives that load from the
       extracted CSA, mux4 and monbuf at every corner, and monbuf goes
       through DRC and LVS. The requirements are part of the monbuf
       description.
     - The rows are locked in the monitor path's limits file (pulse at the
       pad within 5% into 10 pF parallel to 1 MΩ, least gain over 0.7 V to
       2.0 V, current, selected phase margin, settling as stretch), and
       signoff/monbuf.toml lists the cell. Not built. Pending under
       ``monbuf:*``.
   * - S3
     - The crosstalk row leaves the source impedance of the selected channel
       open. An ideal source leaves only the 5 kΩ of the switch, but the real
       driver is a CSA with a closed-loop output impedance of about 300 kΩ
       (gm4 = 2π × 150 MHz × 55 fF = 52 µS, feedback factor 0.065). With
       1 fF of coupling to the shared node, an ideal-source bench reports
       about 90 dB and the real channel about 55 dB, which misses the 60 dB
       row.
     - medium
     - The xtalk bench drives the selected input through about 300 kΩ (or
       through the extracted CSA) and includes the input load of monbuf. The
       rule is part of the mux4 description.
     - Not built yet. The zout bench gives the driver side on the
       extracted CSA (186 kΩ at 1 MHz at tt, 233 kΩ at ss, 118 kΩ at ff,
       ``signoff sim signoff/csa.toml zout``, commit e594027). The xtalk bench
       is planned (step: mux4), and the rule stands in the reason of the
       pending row mux4:spec:isolation_function.
   * - N4
     - On the first cut's extracted netlist at tt the output undershot by
       10% of the peak after 1 ke- and 22% after 10 ke- (0.44% and 2.2% on
       the schematic), and recovered within 0.76 µs, so the recovery row
       passed while the pulse was bipolar. About 18 fF of wiring on the
       Krummenacher tail, run up the left bus to M13, caused it. The tail
       node follows the output through M2, and the current of its
       capacitance is about C_T/(2 C_F) of I_K during the return, which
       rings in the Krummenacher loop. Found by a second simulation, not by
       the review.
     - high
     - M13 sits at the end of the M1/M2 row with its tail strip facing the
       pair, so the tail is one short met3 track. M1 and M2 shrink from
       0.42 µm × 6 µm to 0.42 µm × 1 µm (two fingers each, still in weak
       inversion at the gm/ID of M4), which takes their source charge from
       about 10 fF to 2.7 fF. C_T is a node of the equation layer's linear
       channel, and the tran bench prints the undershoot after 1 ke- and
       10 ke-, with an own row of at most 1% after 1 ke- at every corner.
     - Met. The extracted tail carries 4.0 fF of wiring and 1.0 fF of
       junctions (21.2 fF and 1.5 fF before). ``signoff run`` gives
       tran.undershoot_pct of 0.44%, 0.47% and 0.43% at tt, ss and ff, and
       tran.undershoot_10ke_pct of 0.45%, 0.47% and 0.44%. The margin is
       small at ff, where 3 fF more on the tail gives 2.0% (doc/csa.md).
       Covered by the row undershoot in signoff/csa.toml, the layout test
       test_tail_is_one_short_track, and the linear channel's undershoot
       held against ngspice (test_channel_pulse_and_undershoot_against_the_linear_circuit).
   * - N5
     - With the selected monitor path on its output the CSA carries about
       60 fF instead of 30 fF. At ss it then gives 10.97 mV/ke- (10.50 at
       85 fF), below the window, and at ff the phase margin falls to 60.3°
       (56.8°) and the dip after the return reaches 3.1% (7.2%) of the peak.
     - high
     - The sizing pass's second load case holds sensitivity, phase margin
       and undershoot. The locked monbuf rows selected_sensitivity and
       selected_phase_margin hold the extracted CSA, mux4 and monbuf with
       cbus.
     - Open. Measured again on the extracted CSA with ``signoff sim
       signoff/csa.toml tran loop --at cload=60e-15,85e-15`` at commit
       e594027, with the same figures. Pending as
       meadow:step:selected_channel_load and under ``monbuf:*``.
   * - N6
     - C_F as a count of 2 µm × 2 µm MIM units can only grow from 9.25 fF.
       The extracted grid spans 11.51 to 15.83 mV/ke-, centred 7% below the
       window, with 2.3% margin at ff, high passives, 85 °C, 3.6 V.
     - medium
     - C_F is a MIM of free width and length, and the sizing pass predicts
       the spread from the MIM's mismatch and holds it at 1.5% or less.
     - Planned (step: sizing, not built). The 30 mismatch samples at tt
       give a spread of 2.0003% against the 2% stretch row with the
       settled tran bench (1.997% before it).
   * - N7
     - At sf, −40 °C, 3.0 V the operating point converges only by source
       stepping and the output drifts by about 125 µV (0.9% of a 1 ke-
       pulse) in the first microsecond, so the tran bench read the
       undershoot as 0. One of 300 mismatch samples read 0 because its
       return had not crossed the baseline within the 2 µs window.
     - medium
     - Each pulse arrives 300 µs after the operating point. The bench prints
       the drift over as long before each pulse as it judges after it, and
       prints no undershoot where the drift exceeds 0.1% of the 1 ke- height
       or where the return has not crossed its baseline and turned within
       64 µs.
     - Met. At sf, −40 °C, 3.0 V the undershoot after 1 ke- reads 0.394%,
       0.405% and 0.420% with low, nominal and high passives, where the
       earlier deck read 0 (``signoff sim`` on a study configuration with the
       three sf corners, deck of commit 434be79). The 30 samples at tt read
       0.421% to 0.502%. Covered by the calibration cells slow_tail and
       drifting_baseline (just inside and just past the drift bound) in
       tests/test_calibration.py.
