Design review
=============

Each row is a failing case found against the plan of envdet, with its severity, the fix or the reason for none, and the test or run that covers it. A row stays open until that test or run exists and passes, or until its miss is listed in signoff/pending with its figure.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 22 10

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - Cc and Ch scaled with W make the bandwidth independent of W, so N = 5 reaches 33.3 Hz at ss only with a capacitor multiple near 1.
     - serious
     - The sweep covers N, W and the multiples of Cc and Ch apart, with the bandwidth from the full line model. The drawn start is N = 3, multiple 2, W = 50 um.
     - The prediction check holds the model's bandwidth against ngspice at multiples 1, 2 and 8 at every corner (Detector model, Results: within 3.3 %). tests/test_model.py holds it at N = 5, multiple 8, ss and 164 mV at 50 and 200 um. There the model's bandwidth rises from 7.0 to 7.8 Hz (ngspice 7.1 to 8.1 Hz), not flat as the review found, because the fixed 0.4 pF load weighs less against Ch at 200 um. The test that it does not rise stays in as a listed miss. tests/test_sweep.py holds the sweep's bandwidth ceiling falling with N and with the capacitor multiple, and the sweep screens each configuration by it (Detector model, Sweep and optimum).
     - listed miss (7.0 to 7.8 Hz from 50 to 200 um); the sweep's ceiling screen is tested
   * - 2
     - Drawn junctions change every figure: p-well current, output offsets and C_in.
     - serious
     - Source and drain diffusions are shared between the fingers of every device, and each device has its own guard ring. The tables are built with the drawn areas (later part).
     - layout/envdet.tcl draws shared diffusions, and signoff's LVS and extraction pass on them. The device tables are built with each finger's share of the drawn strips, and the model solves the operating point with the junction injection. The prediction check holds C_in and R_in on the schematic and judged netlists, held and through a 300 MOhm stand-in for the ladder tap, once the model carries the extraction's wire resistance (Detector model, Network and Results). The trim bench measures R_in and C_in on the real codes at every corner and sample (README, Results). With the ladder feeding vbulk, the ladder check read the model's R_in 1.30 and 1.48 times ngspice's at tt and ff at code 0 until the model carried the ladder's output admittance and the supplies' pieces (findings 21 and 22). It now holds R_in within 15 % at the trimmed code and at code 15 at every corner (Bulk ladder, Model). Earlier figures are kept under Earlier states.
     - closed
   * - 3
     - A ladder on the substrate does not divide vdd evenly.
     - serious
     - Each of the 34 ladder devices is an nfet_01v8_lvt in a p-well island of its own with its body on its source. The transmission gates are lvt at L = 1 um, which keeps their off leakage from making a step fall, and the code inverters are standard-Vt (Bulk ladder).
     - The ladder bench judges forward_bias, monotonic and ladder_current at tt, ss and ff with 30 samples on the judged netlist, and every row holds (README, Results). The ladder model agrees with the ladder bench within 1.7 mV at every code and 2 % in current (Bulk ladder, Model). tests/test_ladder.py holds the model against a hand calculation of a resistor stack.
     - closed
   * - 4
     - The ladder current at ff and the top code at ss pull against each other.
     - serious
     - The ladder and the detector were sized together on the loaded ladder (Bulk ladder, Sizing with the detector). The ladder cannot hold the 168 mV that the 60 um block needed at ss, so the detector went to W = 90 um and 9 um capacitors and needs about 85 mV at ss. The current row is then far from binding (0.093 nA at ff), and the stack's width is set by area against the sag at ss.
     - the bandwidth row at ss and the ladder_current row at ff (README, Results); the ladder-bit fault in signoff's faults check
     - closed
   * - 5
     - The reference's polarity decides the gain ratio.
     - serious
     - Two references, one for each polarity, drawn by the layout script and written by the writer, each at the width factor that gives the detector's C_in at tt (2.017 for the upper half, 2.41 for the lower); gain_ratio divides by the larger reference gain (Benches, Conversion bench; Layout, Single-branch references).
     - signoff's gain_ratio, equal_cin_up and equal_cin_down rows, 90 runs (README, Results); tests/test_conversion_bench.py: the ratio divided by the larger reference in either order, C_in ratios in either order
     - fixed
   * - 6
     - The conversion time step moves the single-ended outputs by 14 %.
     - moderate
     - A halving test on the single-ended outputs sets the step: the coarsest that moves no output by 2 % when halved, 10 points a cycle of the reduced carrier, where 20 points move no output by more than 0.42 % at tt, ss and ff.
     - ``make -C sim/conversion check`` (doc/conversion_check.rst), which also holds the Norton form against the full transient and the reduced carrier against 1.09 MHz and the first stretch at 109 MHz
     - fixed; the substitution's misses listed in row 43
   * - 7
     - Slow and cold is about eight times short of the bandwidth.
     - serious
     - The binding corners stay at 27 °C; the tool reports the temperature span that some code restores, and the crossings are run and listed.
     - The sweep gives each chosen point's temperature span at every corner from the tables at 0, 27 and 70 °C (Detector model, Sweep and optimum), and tests/test_sweep.py holds the span's crossing in both directions. ``arledsizer`` prints the span with each chosen point and writes it to size.json; tests/test_size.py (``test_printed_answer_holds_every_figure_asked_for``) holds it in the printed answer. ``make -C sim/sweep span`` holds the chosen point's span against the trim bench. Of the crossing study, slow and cold and the passives at ss and ff are run, and slow and cold and the passives at ss fail (signoff/pending, study:crossings).
     - listed: signoff/pending row study:crossings; fast and hot at low supply open
   * - 8
     - One exit status for infeasible and broken input.
     - serious
     - Status 0 when every requested flavour was evaluated, 2 for refused input, a missing or garbled table or parameter file and a failed ngspice or xschem call, each with one line that names the input, and 3 when a single requested flavour has no feasible point. The layout script refuses bad input with status 2.
     - tests/test_size.py: ``test_every_flavour_evaluated_exits_0`` (three flavours, one of them infeasible), ``test_one_flavour_with_no_feasible_point_exits_3`` and ``test_flavour_with_no_feasible_point_prints_its_binding_row_and_best_point`` (status 3), ``test_refused_input_exits_2_with_one_line_naming_it`` (17 inputs: nokit, non-positive frequencies and supply, a bandwidth just above a tenth of the carrier, a temperature past the tables, L outside every bin or the tables, bad N ranges and multiples, a unit after a number, an unknown option, no worker, a missing parameter file), ``test_missing_table_exits_2`` and ``test_garbled_table_exits_2``; tests/test_writer.py for ``arledsizer write`` (missing or garbled parameter file, refused sizes, a failed xschem call); tests/test_layout_params.py for the layout script
     - fixed
   * - 9
     - The widened-stage fault adds 20 % to C_in, not 30 %, so it is caught only from about 1.17 pF.
     - moderate
     - The fault stays as written and the design is not enlarged; a miss is listed with its figure. Every stage is its own cell, so one stage can be widened alone.
     - signoff faults check: not caught, worst C_in 0.598 pF at ss with the fault against 0.526 pF without (W = 90 um, fourfold 360 um); listed in signoff/pending
     - listed
   * - 10
     - ngspice .noise reads 0.83 to 0.85 of 4kT·Re(Z_out) at zero drain bias.
     - moderate
     - On the drawn core .noise read 0.25 to 0.77 of the model's 4kT·Re(Z_out), not 0.83 to 0.85. The cause is the kit's version 4.5 nfet cards, which send ngspice to its BSIM4v5 code: that code floors Ids/Vdseff at 1 nS a finger in the channel noise, and the chain's fingers sit at 0.05 to 0.23 nS, so .noise reads 0.036 (ss), 0.079 (tt) and 0.171 (ff) of 4kT·Re(Z) even in thermal equilibrium. A 500 um single finger, which clears the floor, reads 0.75, the holistic formula's own shortfall at Vds = 0. The trim bench's noise row and the prediction check now take the integral of 4kT·Re(Z) of the differential output from an .ac, and the check keeps .noise beside it with the ratio.
     - ``make -C sim/noise corners`` and tests/test_noise_sim.py; the trim bench's noise on the RC stand-ins within 1 % of kT/C (tests/test_trim_bench.py); the prediction check holds the model against the benches' integral within 10 % (0.997 to 1.000) and the ladder check within 10 % at the trimmed code of every corner
     - listed miss (.noise ratio 0.25 to 0.77; kT/C by up to 6.6 %)
   * - 11
     - The coil Q depends on the gain convention.
     - moderate
     - A_V is referred to the matched 50 Ohm port, with Q = 60 by default (Detector model, Front end).
     - tests/test_drive.py: A_V at the letter's point against a hand calculation (30.63 dB), the EMF convention 6.02 dB lower and needing Q of about 320, refused input. ``arledsizer`` prints the convention under its answers and writes it to size.json, and tests/test_size.py (``test_printed_answer_holds_every_figure_asked_for``) holds it there.
     - fixed
   * - 12
     - The k_ED probe figure included the injection offset.
     - moderate
     - Every conversion figure subtracts the operating point at t = 0: the bench reads each hold and output less its value at t = 0.
     - tests/test_conversion_bench.py: the square-law stand-ins' gains and common shift against the hand figure, also on outputs that sit at an operating point of their own
     - fixed
   * - 13
     - The CI budget holds only if runs spread over the cores.
     - moderate
     - The code search bisects, and a whole signoff run is timed on two cores.
     - the trim bench bisects (code 15, then four codes), tests a code of the bisection by two points an output, sweeps in full only the printed bandwidths and runs under KLU, which took a trim run to 0.48 of its time on average (Benches, Trim bench); a whole signoff run on two cores went from 2173 s at commit 964f4a5 to 1280 s at commit 3232d88 (README, Results), which leaves room in the 60 minutes of CI for the conversion bench, which the Design review of the envdet plan budgets at about 14 minutes on two cores
     - fixed: with the conversion bench, ``.ci/run`` on a clean clone pinned to two cores took 50 min 34 s at commit 930a686, the spec rows 1865 s and the faults 434 s of it (README, Results)

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - The two references tied to vbulk triple the ladder's load, so the detector is measured about 15 mV low at ss and gain_ratio reads high.
     - serious
     - Each reference's vbulk follows the detector's through a unity-gain voltage-controlled source and the ladder tap's stand-in (300 MOhm with 10 fF) in the conversion bench, so the ladder carries the detector alone. Each reference's own p-well current through the stand-in drops its vbulk by 0.16 mV (up) and 0.19 mV (down) at ss on the nominal sample, a sixtieth of a code.
     - benches/conversion.sp prints up_lag_mv and down_lag_mv with every run
     - fixed
   * - 2
     - outp and outn have different bandwidths, and a differential or outn reading can pass while outp misses.
     - serious
     - The bandwidth of a code is the lower of the two outputs' -3 dB frequencies, in the trim bench and in the conversion bench's trim search. On the 60 um block at ss, code 15 read 38.0 Hz at outp and 61.2 Hz at outn in sample 1 (recorded at commit 22d8948).
     - benches/trim.sp; tests/test_trim_bench.py picks the lower output in either order
     - fixed
   * - 3
     - R_in is judged without the p-well and deep n-well resistances, which the extraction leaves out.
     - serious
     - The judged netlist carries the well network: a lateral p-well resistance, a junction share and a deep n-well resistance for every device, from the drawn geometry, inserted into Magic's extraction by ``make well``. The p-well floats at the carrier, as the ladder leaves it. With the p-well held, R_in read 615 kOhm at ss on the 60 um block ("c" extraction, Earlier states).
     - signoff's rin row on the judged netlist, 90 runs (README, Results); tests/test_well.py, tests/test_well_mesh.py, tests/test_well_rin.py
     - fixed

Review of the well change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 14
     - One body node a finger makes transients about 15 times slower.
     - serious
     - The fingers of a device share one body node. The merged netlist was held once at tt against the per-finger one: C_in agrees exactly and R_in differs by 1.02 %, just past the 1 % set, because Magic gives two fingers of each device a double share of diffusion. The conversion gain is not compared yet, because the conversion bench does not exist.
     - the comparison of merged and per-finger bodies under Earlier states (commit 6674332); the two-core time of a whole run (README, Results)
     - listed miss (R_in 1.02 % against 1 %, not repeated on the drawn block)
   * - 15
     - The prediction check would compare a model with the well against a netlist without it.
     - serious
     - One piece of code (``arledsizer.well``) builds the network from the GDS and from the layout parameter file, and the judged netlist carries it. The build fails when a drawn device has no body resistor. The prediction check itself belongs to the model.
     - tests/test_well.py: GDS against parameter file within 5 % at five parameter sets, the check on a judged netlist short of a resistor, the insertion on hand-written netlists. The prediction check writes the schematic netlist of a point with the same network that the model carries, and runs the model on the judged netlist with that netlist's own network and wiring capacitance (Detector model, Prediction check).
     - fixed
   * - 16
     - References tied to the detector's vbulk triple the ladder's load.
     - moderate
     - Each reference's vbulk follows the detector's through a unity-gain source and the element that stands for the ladder at the carrier (case 1 of the second review).
     - benches/conversion.sp prints up_lag_mv and down_lag_mv with every run
     - fixed
   * - 17
     - A held p-well turns every body resistance into input loss.
     - serious
     - The block has no decoupling capacitor on vbulk, and the trim bench puts nothing on vbulk, so the ladder leaves the p-well floating at the carrier. Before the ladder, the bench fed vbulk through an inductor that is open at the carrier, beside 10 fF.
     - Well network, The p-well floats at the carrier; the held and floating figures of the 60 um block under Earlier states
     - fixed
   * - 18
     - The kit's pw2dn diode breaks current balance: its anode carries no current.
     - moderate
     - The capacitance and the diode current agree with the model's own parameters, but the model's rs, divided by the area, leaves about 1e-12 ohm, and the anode current is lost to rounding (without rs the currents balance). The network uses the depletion capacitance from the same parameters, at its largest corner and bias, and no diode.
     - ``make -C sim/pw2dn typical`` and ``make -C sim/pw2dn cause``; tests/test_well.py holds the capacitance to the hand figure
     - fixed
   * - 19
     - Wire resistance lowers R_in.
     - moderate
     - The judged netlist uses Magic's "rc" extraction, with vbulk's pieces joined because the well network replaces Magic's resistive p-well. On the 60 um block the worst R_in fell from 2837 to 1321 kOhm at ss (Earlier states).
     - signoff's rin row; ``make -C sim/fingers sweep``
     - fixed
   * - 20
     - Magic's "rc" extraction of one GDS is not repeatable, so the judged netlist and R_in move from build to build.
     - moderate
     - None yet. Three extractions of the same GDS (``signoff extract`` at commit 830cb0e) gave 52,024, 52,034 and another count of lines. The resistors of every net add up to the same values and every device keeps its nets and sizes, but the pieces connect differently. On two of the judged netlists the trim bench at ss without mismatch reads R_in 1206.8 and 1188.4 kOhm with the ladder feeding vbulk (1.5 %), and 496.9 and 494.5 kOhm with vbulk held at 80 mV (0.5 %). The other figures agree within 0.02 %. The cause has not been found. The rin row keeps 58 % of margin at ss and 16 % at ff, so the spread does not decide it.
     - a figure compared before and after a change is taken on one judged netlist; ``make well`` on the same extraction gives a byte-identical netlist
     - open

Review of the ladder feed and the noise figure
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 21
     - At the carrier the ladder loads vbulk through its first gate, not through its Thevenin resistance, so the model read R_in 1.30 times ngspice's at tt and 1.48 times at ff at code 0.
     - serious
     - The model feeds vbulk at the carrier through the ladder's output admittance: four on gates in series down to the tap, which the stack's capacitance holds, with an off gate and the tree's wiring at every node (Bulk ladder, Model). BSIM4's charges of an on gate at Vds = 0 depend on which end is higher (6.9 fF at the high end and 3.0 fF at the low end at tt and 100 mV, in the switch table of commit 3232d88), so the switch table holds the capacitance matrix with one end a microvolt above the other, and the model orients the gates by the p-well's current. The gates' diffusions are drawn as in the layout.
     - tests/test_ladder.py: four gates in series at baseband against a hand figure, the admittance against a hand nodal solution and against ngspice on the kit's gates within 5 % in both orientations, a code or a channel off the table refused; ``make -C sim/feed typical``; the ladder check's R_in at the trimmed code and code 15
     - fixed
   * - 22
     - The model held vdd and vss ideal, while vbulk's swing drives vdd pieces through about 170 fF of wiring and the Ch plates drive vss pieces, which sit up to hundreds of ohms from their ports. R_in of the floating p-well read 1.128 times ngspice's at tt and 100 mV (sim/feed's script on the model of commit 964f4a5).
     - serious
     - The model keeps every piece of vdd and vss that holds a capacitor to one of its nets or a Ch plate as a node, joined by the extraction's mesh of that supply reduced onto them (Detector model, Network).
     - ``make -C sim/feed typical`` (floating R_in with the ladder's last gates off, model against ngspice); the ladder check
     - fixed
   * - 23
     - The ladder's p-well islands' junctions to the deep n-well are in neither the schematic nor the extraction.
     - moderate
     - ``make well`` adds one capacitor an island at ss and its least reverse bias. signoff refuses a diode or a resistor in the judged netlist that the schematic lacks, so the islands' reverse current (about 51 fA at 27 °C, 15 pA at 70 °C) stays in the ladder model only (Bulk ladder, Operation). With the capacitors the worst bw_max_hz at ss fell from 37.51 to 36.90 Hz over 30 samples.
     - tests/test_islands.py and tests/test_well.py: the islands from the GDS against the sizes, one junction against a hand figure, refused input, the reverse current against ngspice; ``make well`` fails on a judged netlist without them
     - fixed (current listed)

Review of the balance of the branches
-------------------------------------

These rows take up findings 17, 18, 22, 25 and 26 of the plan's own design review (Review of the noise, gain-ratio and conversion-method change, and Review of the balance change), as far as the model carries them. The conversion bench and the sweep take up the rest.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 24
     - The model's branch gains, taken from the curvature at the operating point, misread the gain ratio (plan finding 17): 1.79 where the transient gives 1.96 at tt.
     - serious
     - Branch gains from every device's currents averaged over a carrier cycle, with the swing taken from the capacitances averaged over it (Detector model, Branch gains). The device tables gained points within 10 mV of 0 V and are taken at 1 kHz, and their body slopes are cubic along the diode voltage, because the rectified current of a 0.75 mV swing is a difference of currents that agree to a few parts in 10,000.
     - tests/test_branches.py: each branch against a hand calculation on a stand-in diode whose curvature steps by 2.8 at 0 V, at 0 V and at offsets inside and outside the swing, and the model against the probes' branch gains within 2 %; tests/test_tables.py: the rectified current against a fine sweep; ``make -C sim/branches all``; the model against the conversion bench at its own code and vbulk at tt, ss and ff in ``make -C sim/conversion check`` (doc/conversion_check.rst)
     - fixed in the model; the bench comparison's misses are listed there
   * - 25
     - The branch imbalance is first order in the drive, so the ratio moves with the drive level (plan finding 18).
     - serious
     - The drive is the peak that -80.5 dBm at the matched port gives through A_V at tt, and the model takes every corner at that peak (Detector model, Front end). The conversion bench drives 4.694 mV, set in signoff/envdet.toml from the trim bench's R_in and C_in at tt (``arledsizer drive``). The cause, the curvature step at 0 V against the diodes' offsets, is in the model and in one finger of the drawn chain device: square law at a dc Vds of 0 and of 5 mV either way, a part linear in the drive at 0.1 mV either way, and its size within 10 % of the step's prediction (doc/shift.rst). On that device the curvature steps by 2.3, where the probe's device (L = 0.35 um, 5 um a finger) stepped by 2.8.
     - tests/test_drive.py, tests/test_knobs.py (every corner at tt's drive); ``make -C sim/shift shift`` and tests/test_shift.py; the conversion bench's square-law check at twice the drive (doc/conversion_check.rst)
     - fixed
   * - 26
     - The forward bias that sets the ss bandwidth breaks the gain ratio at ss (plan finding 22): 1.479 on the schematic netlist at 80 mV.
     - serious
     - The model predicts it: 1.476 at 80 mV held, and 1.469 for the drawn block through its ladder at its ss code. The knob table (Detector model, What the balance leaves) names the knobs that move the ss ratio; the drawn block is re-sized once the sweep finds a point that holds it.
     - ``python -m arledsizer knobs``; ``arledsizer`` (``make size``) finds lvt points that hold it with its margin at N = 1 (Detector model, Sweep and optimum). The block was re-sized to the sweep's lvt answer at commit 11de875. On its judged netlists the conversion bench reads the ratio 1.716 to 1.792 at ss over 30 samples (README, Results), short of 1.8, for the causes of rows 40 and 41; signoff/pending row gain_ratio
     - open: the re-sized block misses at ss and is re-sized again in its own step
   * - 27
     - Code, ratio and branch tolerances contradict each other (plan finding 25).
     - moderate
     - The sweep's ratio bar holds the ratio's fall from the trimmed code to the next at every corner, on top of the model's error. The conversion bench is compared with the model set to the bench's own code and vbulk: k_ED at tt within 25 %, each branch within 2 % and the ratio within 0.02.
     - tests/test_sweep.py: a ratio that clears 1.8 and its model error but not its fall over one code is rejected; ``make -C sim/conversion check`` (doc/conversion_check.rst)
     - fixed; the comparison's misses are listed in its page and in signoff/pending
   * - 28
     - A separate bias for each half does not help on its own (plan finding 26).
     - moderate
     - Confirmed by the knob table: with a bias each at equal sizes, outp needs 78.0 mV and outn 76.3 mV at ss and the ratio moves from 1.477 to 1.476. It is kept only with halves of unequal size, where a weaker lower half (W = 180 um against 90 um) lifts the ratio to 1.856.
     - ``python -m arledsizer knobs`` (doc/knobs.rst)
     - closed as a knob on its own

Review of the sweep
-------------------

These rows take up findings 20 and 23 of the plan's own design review, and one case found while the sweep was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 29
     - The sweep takes R_in and the ratio at face value while the checks allow errors as large as the margins (plan finding 20).
     - serious
     - Every row's bar is its limit moved by the model's demonstrated error on that figure plus the spread of the worst of 30 samples, which grows as one over the root of the gate area below the drawn block's. The ratio's bar is absolute (Detector model, Sweep and optimum).
     - tests/test_sweep.py: a point just past each limit, one inside the limit but not its margin and one clear of both, for every row
     - fixed; the ratio's spread over samples waits for the conversion bench
   * - 30
     - The sweep judges every candidate at the top of the ladder, where the ratio is worst (plan finding 23).
     - serious
     - The target code at ss is the search variable: each code's least W, every row checked there, and each configuration's candidates evaluated from the highest code down until one holds.
     - tests/test_sweep.py: a stand-in whose ratio fails at the narrowest point and holds at a wider one returns the wider one
     - fixed
   * - 31
     - The sweep builds the well network from the sizes without the wiring that the extraction adds, so its R_in for the drawn block reads 2366 kOhm at tt where the trim bench reads 1112 kOhm on the judged netlist, and its C_in reads 0.426 pF at ss against 0.526 pF.
     - serious
     - These gaps set the margins of R_in, C_in and the bandwidth (113 %, 23 % and 7.7 %). They were measured on one drawn block only, and a point far from it can carry another wiring share.
     - the margin table of the sweep's results (Detector model, Sweep and optimum); the chosen point's check against its schematic netlist in sim/sweep
     - listed: the margins hold until the chosen point is drawn, extracted and signed off

Review of the command line and the writer
-----------------------------------------

These rows were found while the command line and the writer were built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 32
     - The search moved the length, the finger width and the ladder once each around the first pass's best point, so it missed a point that needs two of them moved with the capacitors: a run held at L = 0.5 um found an lvt point of objective 4.385 where the whole sweep chose one of 3.996 (N = 1, W = 18 um, L = 0.35 um).
     - moderate
     - Rounds of single moves, the capacitors' multiples among them, climb from the best point until it stops moving, four rounds at most (Detector model, Sweep and optimum). The letter's case now chooses N = 1, W = 12 um in 4 fingers of 3 um at L = 0.5 um with Cc 147 fF and Ch 74 fF, objective 4.851 (make sweep at commit 5008d4c).
     - tests/test_sweep.py: ``test_neighbours_move_each_capacitor_one_step_along_the_multiples`` and ``test_neighbours_keep_a_multiple_off_the_list_where_it_is``; no test holds the climb against an exhaustive search
     - fixed for single moves; N is not moved in the rounds, and moves of two knobs at once are still not searched
   * - 33
     - The committed schematic was drawn apart from the layout parameter file, so a size changed in one could miss the other until LVS ran on a full build, and a chosen point had no schematic.
     - serious
     - ``arledsizer write`` writes envdet, its stage cells, the ladder and tb_envdet.sch from the parameter file, the build netlists its output, and the committed views are its output (Layout, Schematic).
     - signoff's rebuilt check; tests/test_writer.py: the committed views against the writer's, the default lvt answer drawn and written with its sizes, the testbench's figures against benches/trim.sp, refusals
     - fixed
   * - 34
     - SPICE reads 109MHz as 109 mHz, so a frequency given with its unit would size a detector for a carrier a billion times too low.
     - moderate
     - The command line takes a plain number or a SPICE scale and refuses a unit after it, with the spelling to use.
     - tests/test_size.py: ``test_number_with_a_unit_or_garbled_is_refused``, ``test_spice_suffix_and_plain_number_read_alike``, ``test_suffix_and_plain_number_give_the_same_answer``
     - fixed

Review of the conversion bench
------------------------------

These rows were found while the conversion bench and the references were built. The plan's findings on the bench are covered above: 5, 6 and 12 in the first review's rows, 16 in row 16 and the second review's case 1, 17 in row 24, 18 in row 25, 19 in row 13, 22 in row 26, 25 in row 27, and 21 in row 42 below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 35
     - ngspice's meas keeps seven digits, a nanovolt of an output that sits a millivolt off vcm, while the hold rises by about a tenth of a microvolt between windows, so the Norton current read ±1 % from window to window.
     - serious
     - The bench subtracts each node's value at t = 0 before it reads a window, which also takes the operating point out of every figure.
     - tests/test_conversion_bench.py: the square-law cell at the sign-off peak with every output held 50 mV off vcm (conversion_offset.sp)
     - fixed
   * - 36
     - An output's carrier swing is about a hundred times its rise, so a window that cuts a cycle, or meets the run's last and shorter step, leaves a share of the swing in the output's average, and the last window of a run read up to 1.5 % off the others.
     - serious
     - The bench reads the holds, which carry a thousandth of the swing, over windows of whole cycles that stop a cycle short of the end, and takes the output's own rise from its hold's slope.
     - every run's settling check (the change at the end within 0.5 % of the one a sixth of the run earlier), 90 runs in signoff
     - fixed
   * - 37
     - The Norton form left out the current into the output's own capacitance, so it read an output of 2.5 GOhm on 1.4 pF 1.5 % low, and the settling check could not see it.
     - moderate
     - The bench reads each output's capacitance at 1 Hz and adds the current into it. It takes the output's slope from its hold's, which holds while the output follows its hold over 100 MOhm within the run (about 70 us for the drawn block's outputs of about 0.7 pF).
     - tests/test_conversion_bench.py: the loaded square-law cell and the ramp cell at its trimmed code; an output of 1 nF, which does not follow its hold within the run, is voided where it should read its change (a listed xfail)
     - fixed; an output far slower than its hold listed
   * - 38
     - ngspice's reltol of 1e-4 lets each Newton step leave about 1e-4 of a diode's nanoampere of carrier current, as large as the rectified femtoamperes. At ss, where the p-well offsets every diode, it read the references' gains up to 6 % high and the ratio 2.5 % high (1.798 against 1.753 at the nominal sample).
     - serious
     - The bench runs at reltol 1e-5 above code 0. On the references alone at ss, 1e-5, 1e-6 and 1e-7 agree within 1 %, while 3e-5 reads like 1e-4; at code 0, 1e-4 and 1e-5 agree on every gain within 0.3 % and on the ratio within 0.05 % at tt and ff, so the code-0 runs stay at 1e-4 (row 39). On the whole judged netlist, 5e-6 and tighter send the transient's own operating point to millivolts off, and 1e-6 with chgtol 1e-20 put vbulk at 220 mV at code 0 in an operating point at tt.
     - the runs are kept under Conversion check (doc/conversion_check.rst)
     - fixed
   * - 39
     - At code 0 the bench keeps reltol 1e-4, which reads a square-law cell about 1.2 % low at 50 mV, ten times the sign-off drive, where 1e-5 reads it within 0.3 %. At the sign-off drive the drawn block's gains at code 0 agree within 0.3 % between the two.
     - moderate
     - None: 1e-5 at code 0 would add about a third to the tt and ff runs, which the 60 minutes of CI on two cores do not hold (estimated from single runs at tt).
     - tests/test_conversion_bench.py: the cells at 50 mV and 100 mV at code 0 read within 1 % (listed xfails), and within 1 % at the sign-off peak and at code 7
     - listed
   * - 40
     - At equal C_in each reference converts more than its branch in the detector (at tt 9.30 and 9.51 /V against 8.87 and 8.90 /V), so the ratio stays near 1.87 at tt and ff, where the halves balance, and not near 2 as on the probe's block.
     - serious
     - None yet. The references are sized for C_in, as the plan sets, and the detector's rf wiring and its ladder's share of C_in drive no diode. The model takes the ratio as 1 plus the smaller branch over the larger, which assumes that a reference converts as its branch does.
     - signoff's gain_ratio row (README, Results); ``make -C sim/conversion check``
     - open: signoff/pending row gain_ratio
   * - 41
     - The sweep's margins came from the first drawn block, and the re-sized block's extraction adds more than they hold: C_in 0.062 pF on the judged netlist against 0.047 pF in the sweep, ss trimmed at codes 8 to 10 against 8, and the ratio at ss 1.716 to 1.792 against the sweep's 1.861.
     - serious
     - None yet. The block is re-sized again in its own step, with the margins taken from this block's extraction and the references' conversion of row 40.
     - signoff's rows (README, Results); signoff/pending rows gain_ratio and tool:sizing
     - open
   * - 42
     - The holds of the Norton form on an output of 3 to 8 GOhm put its pole under 1 Hz, so a trim search with the holds attached sends every part to code 15 (plan finding 21).
     - moderate
     - The holds' resistors are 1e15 Ohm for the search, the operating point and every .ac run, and 100 MOhm only for the transient; the search is the trim bench's own (benches/search.ctl).
     - tests/test_conversion_bench.py: the conversion bench's code and vbulk against the trim bench's on a cell that first meets at code 7, and the outputs' dc resistance read there without the holds
     - fixed

   * - 43
     - The plan's method checks of the bench miss in three places: the Norton form reads the ratio 0.58 % (tt) and 0.49 % (ff) below the full transient against 0.3 % (0.29 % at ss), the detector's branches read 2.7 and 3.4 % higher at 1.09 MHz than at 109 kHz against 2 % while the references agree within 0.9 %, and over the first 0.1 ms at 109 MHz the outputs' mean changes differ from the scaled run by 18 to 62 % of their largest change.
     - moderate
     - None yet. The full transient's gains read about 2 % below the Norton form's at tt and ff on every output, so the two may differ in more than the settling. The whole first millisecond at 109 MHz (about 2.2 million time points) was not run. CI runs the Norton form, whose ratio at tt and ff is the lower of the two.
     - ``make -C sim/conversion check`` (doc/conversion_check.rst)
     - listed: signoff/pending row tool:prediction_check

   * - 44
     - ngspice's set folds the case of the path that names the benches' sourced scripts, so a checkout under a folder with capitals lost its trim search and every trim and conversion run failed.
     - moderate
     - The decks keep the folder with setcs, which keeps its case.
     - tests/test_conversion_bench.py: the conversion deck from a copy of benches/ under a capitalised folder
     - fixed

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 45
     - The README gave vcm no level and the corners no temperature, and the crossing row called slow and cold not run.
     - moderate
     - vcm is tied to vss, Results names 27 °C and the span, and the row names what fails.
     - README; signoff/pending
     - fixed

Earlier states
--------------

The block was first drawn at W = 50 um from the lvt point of the first review, with capacitors of about 250 fF. It was widened to W = 60 um in 12 fingers of 5 um with 11 um capacitors for the bandwidth at ss with an ideal bulk source, and then to W = 90 um in 18 fingers with 9 um capacitors so that its own ladder can bias it (Bulk ladder, Sizing with the detector). That block (N = 3, L = 0.35 um) was re-sized at commit 11de875 to the sizing tool's answer, N = 1 at W = 12 um in 4 fingers and L = 0.5 um, because the model predicted its ratio at ss at 1.469. The figures in this section belong to those states and do not describe the drawn block. Each names the run and the commit that made it or, where the run's commit is not known, the commit at which it was recorded.

90 um block, through its ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst of 30 samples at each corner on its judged netlist (``taskset -c 6,7 signoff run signoff/envdet.toml`` at commit 3232d88, the README's table at commit ba02d2c). It trimmed tt at code 0, ss at code 12 (11 in 11 of 30 samples) and ff at code 0, and had no conversion bench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - R_in at the carrier
     - >= 750 kOhm
     - 1079 kOhm
     - 1185 kOhm
     - 873.6 kOhm
   * - C_in at the carrier
     - <= 1.4 pF
     - 0.5168 pF
     - 0.5260 pF
     - 0.5132 pF
   * - highest output bandwidth
     - >= 33.3 Hz
     - 93.55 Hz
     - 36.90 Hz
     - 235.9 Hz
   * - output noise, 0.1 Hz to 10 kHz
     - none (stretch)
     - 108.7 uV
     - 108.3 uV
     - 107.9 uV
   * - ladder current
     - <= 1 nA
     - 0.04141 nA
     - 0.01822 nA
     - 0.09300 nA
   * - forward bias
     - <= 199.9 mV
     - 118.5 mV
     - 96.55 mV
     - 140.4 mV
   * - smallest step
     - >= 0 mV
     - 3.905 mV
     - 3.276 mV
     - 4.543 mV

60 um block, before the ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - value
     - run and commit
   * - trim bench at ss, "rc" judged netlist, floating p-well, ideal bulk source of 12 mV a code
     - least R_in 1321 kOhm, greatest C_in 0.511 pF, least bandwidth 37.3 Hz
     - ``signoff run signoff/envdet.toml``, commit 4ebec2b
   * - trim bench at ss, "c" extraction without the well network, vbulk held
     - R_in 46.2 MOhm, C_in 0.625 pF
     - ``taskset -c 0,1 signoff run signoff/envdet.toml``, commit 09e1ad5
   * - whole signoff run on two cores, "rc" judged netlist
     - 288 s, of which the trim bench takes 149 s and the widened-stage fault 139 s
     - ``taskset -c 0,1 signoff run signoff/envdet.toml``, commit 4ebec2b
   * - ``signoff run --only spec``, "rc" against "c"
     - 54 s on 7 cores against 15 s on 8 cores
     - commits 0cbf64a ("rc") and 6674332 ("c")
   * - resistors on vbulk in Magic's "rc" extraction
     - 2,011
     - ``make well``, commit 4ebec2b

The trim bench of that time fed vbulk from its code source through 1 H, which passes dc and is open at the carrier, with 10 fF from vbulk to ground. Holding the p-well at the carrier instead (the code source straight on vbulk) turned every body resistance into input loss. Both cases were run with 30 samples a corner on 12 fingers of 5 um.

.. list-table::
   :header-rows: 1

   * - p-well at the carrier
     - netlist
     - least R_in tt / ss / ff (kOhm)
     - greatest C_in tt / ss / ff (pF)
   * - held
     - "c"
     - 764 / 615 / 848
     - 0.599 / 0.625 / 0.596
   * - floating
     - "c"
     - 3242 / 2837 / 2925
     - 0.500 / 0.511 / 0.505
   * - held
     - "rc"
     - 565 / 471 / 617
     - 0.599 / 0.625 / 0.597
   * - floating
     - "rc"
     - 1433 / 1321 / 1425
     - 0.500 / 0.511 / 0.505

The held rows ran with ``signoff sim signoff/envdet.toml trim --samples 30 --at held=1``, at commit 6674332 for "c" and 6b7c5e8 for "rc". The floating row at "c" ran with ``signoff run signoff/envdet.toml --only pex,spec`` at commit 6674332, and the one at "rc" with ``signoff run signoff/envdet.toml`` at commit 4ebec2b. The held row at "c" reproduces the 616 kOhm at ss that put the well on the plan. The bandwidth was the same in both cases, because the inductor held vbulk at baseband. The "rc" extraction took the worst floating R_in from 2837 to 1321 kOhm at ss and left C_in and the bandwidth as they were.

Finger width at W = 60 um
~~~~~~~~~~~~~~~~~~~~~~~~~

``make -C sim/fingers sweep`` built and signed off four finger counts at commit 0cbf64a ("rc", floating p-well, 30 samples a corner). The noise column is the trim bench's stretch figure at tt.

.. list-table::
   :header-rows: 1

   * - fingers
     - area (um²)
     - least R_in tt / ss / ff (kOhm)
     - greatest C_in (pF)
     - least bandwidth tt / ss / ff (Hz)
     - greatest noise at tt (uV)
   * - 6 of 10 um
     - 4514
     - 927 / 879 / 931
     - 0.514
     - 97.4 / 44.8 / 199.2
     - 51.6
   * - 8 of 7.5 um
     - 4276
     - 1201 / 1130 / 1225
     - 0.504
     - 94.9 / 42.3 / 198.2
     - 44.0
   * - 12 of 5 um
     - 5113
     - 1433 / 1321 / 1425
     - 0.511
     - 88.6 / 37.3 / 192.7
     - 33.8
   * - 24 of 2.5 um
     - 8478
     - 1610 / 1536 / 1640
     - 0.547
     - 75.1 / 29.8 / 179.5
     - 19.7

Every count passed DRC and LVS, and every count but 24 met rin, cin and bandwidth at all 90 runs. 24 fingers missed the bandwidth at every ss sample. Fewer, longer fingers save area up to 8 fingers (the stage is then as wide as its capacitors, and longer fingers only add height) and leave more bandwidth for the ladder's droop, but the output noise rises steeply with the finger width. Fingers of 5 um were kept. Against 8 fingers they took 20 % more area and 5 Hz less bandwidth at ss, and had 23 % less noise at tt, which enters the letter's detector SNR directly, while R_in || the coil's loss resistance, and so A_V, differed by under 1 %. The worst R_in was 76 % over the limit, more than the 10 % aimed at, because the longer fingers that would spend that margin cost noise. Why the noise depends so strongly on the finger width has not been found.

Merged and per-finger bodies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At commit 6674332 ("c", 12 fingers of 5 um, tt, two samples, ``signoff sim signoff/envdet.toml trim --corner tt --samples 2 -D judged=...``) the two netlists gave the figures below (finding 14).

.. list-table::
   :header-rows: 1

   * - netlist
     - R_in
     - C_in
     - trim run, 2 samples on one core
   * - one body node a device
     - 3243.8 kOhm
     - 0.50001 pF
     - 3.6 s
   * - one body node a finger
     - 3210.9 kOhm
     - 0.50001 pF
     - 4.0 s

C_in agreed exactly, and R_in differed by 1.02 %, just past the 1 % that was set. The per-finger netlist reads lower because two of each device's fingers get a double share of diffusion (Well network, Network).

Prediction check
~~~~~~~~~~~~~~~~

These figures were taken on the 60 um block unless a W is given.

* **Device tables without the gmin term.** Without instances·gmin the model put outp at 34.3 mV against ngspice's 21.0 mV on the schematic netlist at tt (recorded at commit 352f205).
* **k_ED at default tolerances.** With 50 points a cycle the transient read 7.2 /V where the converged figure is 15.6 /V (recorded at commit c54a8b5).
* **Operating point.** On the judged netlist at tt and 140 mV the model put outp at 29.21 mV and ngspice at 29.22 mV (recorded at commit 1ce1d0c).
* **R_in before the wire resistance.** Without the wire resistance the model read 1.31 to 2.29 times ngspice's R_in on the judged netlist (commit ad23a1f). With every wire resistor of the judged netlist divided by 100, ngspice read 692 kOhm held and 2975 kOhm through the tap at tt and 140 mV, against the model's 695 and 3042 kOhm, and the bandwidths stayed within 0.4 %. Shorting the wires to 1 mOhm instead upset ngspice's operating point (the bandwidth moved by 13 %). With one lumped wire resistance a net, R_in held at all 18 points, with the model 5.5 to 7.3 % high held and 16 to 19 % high through the tap (commit 91aa702).
* **Wire resistance of the 60 um block.** The lumps gave 13.0 to 13.3 Ohm on the middle and stage nets and outn, 5.8 Ohm on outp, 6.5 Ohm on vcm and 0.24 Ohm on rf, with the piece that carries an inner net's label still held as a source. Taken apart, the gates, reached through poly, saw about 55 Ohm and the diffusions about 9 Ohm (commit 91aa702).
* **k_ED.** ``python -m arledsizer check --jobs 8 --ked --rst doc/model_check.rst`` at commit 91aa702 took 30 min 49 s on 8 cores. The model read 1.054 to 1.102 times the transient on the schematic netlist (9 transients) and 1.051 on the judged netlist (one transient), within the 25 % tolerance.
* **R_in of the widened block with the label piece held (W = 90 um).** The model read 644 kOhm against ngspice's 542 kOhm held (1.19) and 1784 against 1243 kOhm through a 35 MOhm tap with the ladder's four gates taken off vbulk (1.44), at tt, 0.4 V, vbulk 0 V and gmin 1e-15, and 1.10 and 1.31 at 100 mV. Without its wire resistance the model read 741 and 3027 kOhm at 100 mV, and ngspice with every wire resistor divided by 100 read 737 and 2960 kOhm, so the wires were the gap. The wires of the chain nets alone, divided by 100, took 443 nS off ngspice's input conductance held and 338 nS through the tap, where the model's lumps added 303 and 239 nS. On an inner net the piece named after the net only carries Magic's label and sits among the device terminals (on a1 it is one finger's source), so holding it shorted the 13 Ohm from the Cc plate into the net and gave 11.9 Ohm where the plate alone gives 17.5 Ohm. Held at the plates only (commit 81dcc6d), the chain lumps add 443 nS held and 346 nS through the tap. The model then read 1.02 held and 1.12 through the tap at 100 and 164 mV, 1.09 and 1.20 at 0 V, and 1.015 to 1.026 held at every corner and bias of the check, where it had read 1.09 to 1.11. C_in and the bandwidths moved by less than 0.1 %. These figures were recorded at commit 8034abd.
