Detector model
==============

The sizing tool predicts the detector's figures from device tables instead of simulating every candidate. ``arledsizer.topology`` lays out the 2N-stage chain's devices, nets and nodes, ``arledsizer.assembly`` builds the dc system and the small-signal matrices of the chain with its p-well and deep n-well network and the element that feeds vbulk, and ``arledsizer.model`` solves them with numpy for a point. ``arledsizer.branches`` takes each branch's conversion gain at a given drive, and ``arledsizer.drive`` holds the front end: A_V, the drive level and the objective. A point holds the sizes, apart from the bench conditions (corner, gmin, instances, the drive). The prediction check, ``python -m arledsizer check``, writes the netlist of a point, runs ngspice on it and prints the model and ngspice side by side.

Network
-------

Every diode-connected device is a three-terminal element (drain and gate, source, body). Its currents and small-signal admittances come from the device table, scaled by its finger count, and its body reaches the well network through BSIM4's own body resistance (rbpb in parallel with rbpd + rbdb and rbps + rbsb, 25 Ohm with the kit's 50 Ohm values), divided by the number of kit instances. The schematic draws one instance a device and Magic's extraction one a finger.

The well network is the one that ``make well`` inserts into the judged netlist (Well network, Network): for each device a lateral p-well resistance to vbulk, the junction inside its guard ring, the junction of the rest of its p-well column and its share of the deep n-well resistance to vdd. Cc runs from each middle node to rf, Ch from each stage output to vss, and each output carries the 0.4 pF load. vbulk is either held by an ideal source or fed through a resistive stand-in for the ladder tap (300 MOhm) with 10 fF to ground, so that the p-well floats at the carrier and at baseband. The ladder model feeds vbulk through the code's Thevenin resistance at baseband and through the ladder's own output admittance at the carrier (Bulk ladder, Model).

On a judged netlist the model also carries the extraction's wiring capacitance between nets, with each net's pieces joined, and a wire resistance on each chain net, rf and vcm. The carrier current reaches the devices through these wires, and a few ohms in series with 0.5 pF lower R_in markedly. The wire resistance of a chain net or vcm is the power-weighted resistance of the extraction's wires from the net's capacitor plates, and from its port where it is one of the block's ports (outp, outn, vcm), to its device terminals, with each drain, gate and source terminal of a finger drawing an equal share. For rf it runs from the port to the plates. The piece of an inner net that bears the net's bare name is where Magic put the label, not a source, so it is not held. A candidate of the sizing sweep has no extraction, so the sizing tool must estimate this resistance from its floor plan.

The supplies are not ideal at the carrier either. vbulk has about 43 fF of wiring to each of four pieces of vdd that sit 27 to 680 Ohm from the vdd port, and each Ch has its bottom plate on a piece of vss of its own, chained to the port through about 1 Ohm a plate. The model therefore keeps every piece of vdd and vss that holds a capacitor to one of its nets or a Ch plate as a node of its own, and joins these nodes to each other and to the port with the extraction's resistor mesh of that supply, reduced onto them (``extraction.supply_network``). On the drawn block this gives 10 nodes and 16 resistors. At tt and 100 mV, with the ladder's last two gates taken off vbulk so that the p-well floats at the carrier, the model reads R_in 1243 kOhm against ngspice's 1193 kOhm (``make -C sim/feed typical`` at commit 84a568f). The same script on the model of commit 964f4a5, which held the supplies ideal, reads 1346 kOhm, 1.128 times ngspice's.

On the drawn block at commit 830cb0e, ``python -m arledsizer check --netlist extracted --corner tt --vbulk 0.14`` reads 68 wiring capacitors of 2511 fF in all and wire resistances of 0.60 to 17.48 Ohm on 14 nets. Split by net, the same function gives 17.5 Ohm on the middle nets, 16.5 Ohm on the stage nets, 9.2 Ohm on outn, 4.7 Ohm on outp, 4.6 Ohm on vcm and 0.6 Ohm on rf.

The model gives these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - method
   * - operating point
     - Newton iteration on the chain nodes and, with a tap, on vbulk, with the junction injection of every diffusion; the bodies sit at vbulk at dc
   * - R_in, C_in
     - input admittance at the carrier with the p-well and deep n-well nodes in the network
   * - bandwidth
     - frequency where \|Z_out\| of each output, with rf grounded, falls to 1/sqrt(2) of its value at 1 mHz, found on a sweep of 10 points a decade and again on 64 points between the two sweep points around the crossing; the lower output is the block's
   * - noise
     - square root of the integral of 4kT·Re(Z) between outp and outn from 0.1 Hz to 10 kHz
   * - kT/C
     - kT times the differential elastance of the outputs, with the well and body resistances shorted and every other resistance open, the hand figure the noise integral is held to
   * - branch gains, k_ED, gain ratio
     - each output's rectified change over the square of the peak on rf at a given drive, from every device's currents averaged over a carrier cycle, with the swing taken from the capacitances averaged over it (Branch gains); k_ED is their sum and the ratio 1 + smaller / larger
   * - A_V, drive, objective
     - A_V at the matched port from R_in and C_in, the peak on rf for a port power, and A_V²·k_ED over the noise (Front end)

Branch gains
------------

The gain_ratio row divides the differential conversion gain by the larger single-branch reference's. Each reference reproduces one branch of the detector within 1 % (the conversion probe beside the plan), so the model takes the ratio as 1 + smaller / larger branch gain, where a branch gain is its output's rectified change over the square of the peak on rf, with the operating point subtracted and the sign of outn turned. The ratio cannot exceed 2, and its margin over 1.8 is set by how unequal the two branches are.

The kit's BSIM4 cards swap source and drain at Vds = 0. The diode current and its slope are continuous there, but its second derivative steps: a 5 um lvt finger at tt and 0 V of body bias reads 0.95 nS/V below 0 V and 2.60 nS/V above it in the device tables. The p-well's junction current returns to vcm through the chain's diodes, against the upper ones and along the lower ones, so the upper diodes sit below 0 V and the lower ones above. At ss and 80 mV held the model puts the innermost diodes 2.2 mV from 0 V and the outermost 0.2 mV, against carrier swings of 0.6 to 0.8 mV at 1.6 mV on rf. A diode whose swing crosses 0 V rectifies with both curvatures, and one that stays on its side with that side's alone, so the curvature at the operating point misreads both branches (1.79 for the ratio where the transient gives 1.96 at tt, the plan's design review, finding 17). The device capacitances step at 0 V as well. The capacitance to the source falls from 2.46 to 0.98 fF a finger (balance probe), and with the capacitances taken at the operating point the model put the hold nodes' swing 13 to 14 % above a transient's at ff and 0 V.

``arledsizer.branches`` therefore works over a whole carrier cycle of 256 phases.

1. From the carrier phasors at the operating point, each device's drain, source and body voltages over the cycle give its conductance and capacitance matrices at every phase. These are averaged with the weight 2·sin²θ, the share that the fundamental takes (the describing function), and the phasors are solved again with the averaged matrices, until they change by less than 1e-5 of the largest (three or four passes). A phase that crosses the step moves the averaged capacitances by about 1/256 of the step, which can leave the passes hopping between two states. Where two successive states differ by less than 1e-3 and a state matches the one two passes back within 1e-5, the model takes the mean of the two.
2. Each device's terminal currents, with its junction strips, are averaged over the cycle at the settled swing, less their values at the operating point. These rectified currents drive the dc network, whose devices' conductances are themselves averaged over the cycle, and the shift of every node follows.

The rectified current of a 0.75 mV swing is a difference of currents that agree to a few parts in 10,000, so the tables' cubic along the diode voltage must hold the curvature on each side of the step. Three properties of the tables of commit c54a8b5 spoiled it. They were mended in this order, and each figure below was taken after the mends above it.

* Between body rows the body slopes were linear in the diode voltage, with one-sided slopes at 0 V, which put a kink of 0.26 % of the slope into the current at 80 mV of body bias. A kink rectifies in proportion to the swing, and this one added 25 % at 0.75 mV on a 5 um finger at tt. The body slopes are now cubic along the diode voltage with their own slopes, which are continuous at 0 V and taken across it.
* With points 10 mV apart, the model read the upper branch 3.6 % low and the lower 1.5 % high against the balance probe at tt, and the common shift of the outputs 1.49 uV against 1.01 uV. The tables now hold 1, 2, 4 and 7 mV on either side of 0 V.
* At 1 MHz a 5 um finger's admittance has 2.5e-14 S more real part than the slope of its dc current, 0.035 %. The cubic between points 1 mV apart takes the dc currents and the slopes together, and that offset bent its curvature by up to 17 % below 0 V. The model then read the branches 1.1 % low at tt and the upper one 2.7 % low at ss and 85 mV. The small-signal runs are now at 1 kHz, where the two agree, and the cubic's curvature holds within 2.1 % of a sweep 50 uV apart from -3.5 to 3 mV at ss and 75 mV of body bias.

tests/test_tables.py holds a unit's rectified current over a 0.75 mV swing against a sweep 50 uV apart within 2 %, between body rows at tt and ss, for the diode whose drain swings and the one whose source swings, on both sides of the step and across it. tests/test_branches.py holds each branch against a hand calculation on a stand-in diode whose curvature steps by 2.8 at 0 V, at 0 V and at offsets inside and outside the swing.

Results
~~~~~~~

``make -C sim/branches all`` runs sim/branches/branches.py on every probe point: it writes the drawn detector's schematic netlist with each body on vbulk, as the probes had it, runs sim/branches/conversion.sp on it (the carrier at 109 kHz, 100 points a cycle, eight time constants of the slower output, the change of the last ten cycles' mean) and prints the model beside the probes' figures and the transient. The transient runs twice: on the schematic netlist, whose devices are one instance of 18 fingers each, and on the same netlist with one instance of 5 um a finger, as the judged netlist and the tables have them. ngspice bins the first by its total width of 90 um and the second by the finger's 5 um. At ss and 2 mV the two differ by 3.4 % in current (under 0.01 % at tt), but by under 1 % in the branch gains. The model runs at the probes' 109 kHz. At 109 MHz it reads the branches within 0.3 % of its figures at 109 kHz.

.. include:: branches.rst

Every branch and k_ED holds within 0.4 % of the probes and within 1.0 % of both transients, and tests/test_branches.py holds them within 2 % of the probes. The probes take the ratio against doubled references, which convert up to 0.8 % less than their branch, so the model's ratio reads up to 0.015 under the probes'. It lies within 0.006 of the transients'.

Front end
---------

``arledsizer.drive`` refers the detector to the receiver's port.

* A_V is the detector input voltage over the voltage at the matched 50 Ohm port, for a lossless match onto R_in in parallel with the coil's loss Q/(2π·f·C_in), Q = 60 by default: A_V = sqrt(R/50 Ohm) with R = R_in || Q/(2π·f·C_in). At the letter's point (750 kOhm, 1.4 pF, 109 MHz) this gives 30.63 dB, the letter's 30.6 dB. Referred to the source's EMF, twice the port voltage, the same match reads 6.02 dB lower, and 30.6 dB would then need Q of about 320 (the plan's design review, finding 11).
* The drive is the peak at the detector input for a power at the port: sqrt(2·50 Ohm·P)·A_V, with 29.85 uV at the port for the letter's -80.5 dBm.
* The objective is the letter's normalised detector SNR: A_V²·k_ED over the integrated noise, times 1e-9, in 1/V².

A point's prediction carries its A_V, and its branch gains at the peak that its conditions set, or else at the port power through its own A_V. The conversion bench drives every corner at the peak that tt gives, so ``arledsizer.block`` trims the block through its ladder model at tt first, takes A_V there, and drives ss and ff at that peak, each at its own trimmed code. ``python -m arledsizer check`` prints these figures for the drawn block before its comparisons and writes them as the last table of doc/model_check.rst.

At commit 1ba694e, ``python -m arledsizer check --jobs 2 --rst doc/model_check.rst`` gives these figures for the drawn block on its judged netlist's network, each corner at its own trimmed code. They come from the model alone; the conversion bench has not run yet.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 14 14 20 10 10

   * - corner
     - code
     - vbulk
     - A_V
     - peak
     - branches
     - ratio
     - objective
   * - tt
     - 0
     - 0.0 mV
     - 34.6 dB
     - 1.608 mV
     - 6.810 / 6.817 /V
     - 1.999
     - 0.364
   * - ss
     - 11
     - 80.8 mV
     - 34.7 dB
     - 1.608 mV
     - 3.727 / 7.953 /V
     - 1.469
     - 0.317
   * - ff
     - 0
     - 0.0 mV
     - 34.5 dB
     - 1.608 mV
     - 6.912 / 6.926 /V
     - 1.998
     - 0.363

The drawn block misses the gain ratio at ss, as the balance probe found. At tt and 0 V the model reads each branch at 7.58 /V on the schematic netlist with the p-well held, 5.99 /V on the judged netlist's network held, whose wiring capacitance divides the middle nodes' swing, and 6.81 /V with the judged network fed by the ladder, where the p-well floats at the carrier (``arledsizer.branches.solve`` at commit 3e2261d on the three networks, a run that no script keeps).

What the balance leaves
-----------------------

``python -m arledsizer knobs`` (``make knobs``) moves one knob at a time from the drawn block and holds the p-well at the bias that brings the slower output to 33.3 Hz, at ss and at tt, with the well network and without the ladder. Each variant is driven at the drawn block's drive at tt. For halves of unequal width with a bias each, each half is a detector of its own width at its own output's bias, which holds because each output's Z_out depends only on its own half, and C_in is the mean of the two. A separate bias for each half at equal sizes is the first row of that group.

.. include:: knobs.rst

The table tells the sweep which knobs matter.

* The ss ratio follows the bias that ss needs, because the bias sets the diodes' offsets from 0 V against their swing. Only the variants that trim ss within about 15 mV come near 1.8: N = 1 needs no bias and reads 1.998, N = 2 needs 14.3 mV and reads 1.813, and W = 270 um with the drawn capacitors needs 6.8 mV and reads 1.757. Every variant that needs 30 mV or more at ss reads 1.43 to 1.58.
* The swing counts as well as the offset. Larger capacitors raise the bias that ss needs, but they raise each diode's swing more, and the ratio rises slightly with them (1.444 at 0.38 node capacitances to 1.575 at 3.03), together with k_ED (6.2 to 41.8 /V) and C_in (0.35 to 0.89 pF).
* W with the capacitors as drawn lowers the ss bias steeply (135.8 mV at 45 um to 6.8 mV at 270 um), but each diode's own capacitance divides its swing, so k_ED falls from 27.5 to 3.3 /V. With the capacitors scaled with W the bias moves less (110.4 to 59.3 mV from 45 to 180 um) and the ratio stays near 1.49.
* A longer L costs k_ED and lowers the ss bias only at 0.5 um. L = 0.25 um needs 122.8 mV. The finger width moves the ratio by under 0.03.
* nfet_01v8 at L = 0.15 um reaches only 18.4 Hz at ss at 200 mV. nfet_03v3_nvt conducts at 0 V, its bandwidth lies above 10 kHz, and it rectifies 0.01 /V.
* Halves of unequal width with a bias each: a wider lower half weakens the stronger branch and balances the two, 1.729 at 135 um and 1.931 at 180 um against the upper half's 90 um, with k_ED 12.2 and 10.7 /V and C_in 0.58 and 0.61 pF. A wider upper half does the opposite (1.306 and 1.230). At equal widths a bias each moves the ratio from 1.472 to 1.470 (the plan's design review, finding 26).

The knobs that move the ss ratio most are the stage count, the lower half's width with a bias of its own, and W where it brings the ss trim near 0 V. The capacitor multiple moves it a little and trades k_ED against C_in. L, the finger width and a bias each at equal widths do not help. At N = 3 only the unequal halves pass 1.8 here, at the cost of a second bias and ladder and of about 30 % of k_ED. The table holds one knob at a time at the held bias, so the sweep must still search them together, with the ladder's droop and its code steps.

Sweep and optimum
-----------------

``arledsizer`` with no command (``make size``) sizes the detector for a carrier, an output bandwidth, a load, a supply and each flavour, and returns the point with the highest objective that holds every row of the specification with its margin. Its options, outputs and exit statuses are in the README (Sizing tool). ``arledsizer.sweep.sweep`` gives the same answers from Python.

**The grid.** N runs from 1 to 8, and Cc and Ch each take 0.5, 1, 2, 4 and 8 times a middle node's capacitance at tt and 164 mV, at the point's own W. The first pass holds each flavour's first length and finger width (0.35 um and 5 um for nfet_01v8_lvt, 0.15 um and 5 um for nfet_01v8, 0.5 um and 5 um for nfet_03v3_nvt) and the drawn ladder. Then rounds of single moves climb from the best point: each round moves the length (the table's lengths up to 1 um), the finger width (1, 3, 5 and 7 um), the ladder (34 or 48 devices of 120 um, 34 of 60 or 240 um) and each capacitor's multiple by one step, one at a time, around the best point so far, and the rounds stop when the best point no longer moves, after four at most. A given length (``--length``) stays fixed. W is an even number of fingers up to 200 um, because both outer strips of a drawn device are its cathode, and the capacitors' sides stay within the 2 to 30 um that the layout draws.

**The search.** Each configuration (everything but W) is first screened by its ceiling, the bandwidth of its widest point at ss with the p-well held at the forward limit. The widest point is then trimmed at ss through the loaded ladder. For every code from that one upward, the search takes the least W at which the code meets the bandwidth at ss and 0.36 V with the bandwidth's margin, and the gain ratio there at the point's own drive. A wider point only lowers the code, so the target code at ss is the search variable, and W beyond its least value is reached through the lower codes. The search upward stops once two codes in a row read under 1.8 plus the ratio's model error, because the offset that splits the branches only grows with the bias. Configurations run in waves of rising N and multiples, and one that no code meets at its widest point, or whose narrowest point has half the R_in needed, drops every configuration with at least its N and multiples.

**The evaluation.** For each configuration, its candidates that hold the ss ratio are evaluated at every corner from the highest code down, until one holds every row. Each corner is trimmed by bisection on the codes with the trim bench's two-point test, and the detector is taken at the trimmed code with tt's drive, as the conversion bench drives it. The ladder rows are taken at all 16 codes. The objective is taken at tt. The feasible point with the highest objective is kept, and it is drawn through layout/envdet.tcl. A point that the layout script refuses is passed over with its reason, and the next one is drawn, up to ten. For a flavour with no feasible point, the nearest point, whose least slack is greatest, is given with its binding row.

**The ladder and the load.** The p-well's load is linear in the finger count, because a device of n fingers has n + 1 diffusion strips, so it is taken from devices of 6 and 12 fingers on the ladder model's grid of vbulk. The ladder's taps are tabulated against the load drawn from them (``arledsizer.ladder.Curves``), and each point's vbulk at each code comes from them as ``ladder.Solver`` finds it. tests/test_sweep.py holds the tabulated ladder within 20 uV of the solver and the sweep's trim of the drawn block equal to the ladder model's.

**Margins.** Each row's bar is its limit moved by the model's demonstrated error on that figure plus the spread of the worst of 30 samples against the nominal run. The sweep evaluates the well network that it builds from the sizes, without the wiring that the extraction adds, so its own figures for the drawn block are held against the trim bench's nominal run on the judged netlist: C_in reads 19 % low and R_in 2.1 times high. These set the margins of C_in, R_in and the bandwidth. The spreads come from ``signoff run signoff/envdet.toml --only spec`` at commit 2412050 against ``signoff sim signoff/envdet.toml trim --samples 0`` and ``ladder --samples 0`` at each corner. A spread set by the detector's devices grows as one over the root of their gate area below the drawn block's 31.5 um², by Pelgrom's law, and a spread set by the ladder stays as measured. The ratio's spread over samples is not known until the conversion bench runs, so its bar holds the ratio's fall over one code at the predicted trim in its place. The margins and their sources are the last table of the results.

**Temperature.** For the chosen point the sweep gives, at each corner, the span of temperature over which the top code still meets the bandwidth, from the tables at 0, 27 and 70 °C with the crossing taken in log bandwidth.

**What is not searched.** Halves of unequal size are not searched, because the model does not carry them in one network (``Sizes.from_params`` refuses stages of their own sizes). The knob table above shows their effect from two detectors of their own width. A_V takes the detector's C_in alone, so a pad or the board in parallel with the input would lower it at small C_in, and the sweep does not carry either.

Results
~~~~~~~

``make sweep`` (``arledsizer --jobs 4 --out build/size --rst doc/sweep.rst``) sized the letter's case for the three flavours in 169 s on 4 cores, with the drawn block beside them. Its first line names the commit.

.. include:: sweep.rst

* **nfet_01v8_lvt.** The chosen point is N = 1 with W = 12 um in 4 fingers of 3 um at L = 0.5 um, Cc 147 fF and Ch 74 fF (4 and 2 node capacitances), on the drawn ladder. It trims tt and ff at code 0 and ss at code 8 (82.5 mV), where the ratio is 1.861 against a bar of 1.842. Its objective is 4.851, 8.3 times the drawn block's 0.584, from a C_in of 0.047 pF (A_V 45.0 dB against 35.7 dB) and a k_ED of 19.9 /V, with 130 uV of noise against 111 uV. The gain ratio binds. Before the search climbed in rounds it chose N = 1, W = 18 um in 6 fingers at L = 0.35 um with objective 3.996 (commit c47f295; design review, row 32).
* **nfet_01v8.** No point holds every row. The nearest point is N = 1 at W = 160 um, which trims ss at code 13, where the ratio is 1.46, and its R_in at ff (960 kOhm) misses the bar of 1627 kOhm that the wiring margin sets.
* **nfet_03v3_nvt.** The native device holds every row at N = 1 and W = 2 um with the smallest capacitors, but it conducts at 0 V, so its k_ED is 0.0034 /V and its objective (0.070) is 1.5 % of the lvt point's. Its bandwidth lies above 10 kHz and its noise is 2 uV. The plan expected it to miss R_in, which holds here behind 9 fF coupling capacitors.
* **The drawn block.** Evaluated by the same code, the drawn block misses the ratio at ss (1.473 at code 10), as the conversion bench is expected to find.

``make -C sim/sweep point PARAMS=sim/sweep/nfet_01v8_lvt.tcl`` held the chosen point against ngspice on its schematic netlist with the well network and the ladder, at every corner (``python sim/sweep/point.py`` at commit a179020, 82 s on 3 cores). It holds 30 of 33 comparisons, among them the trimmed code at every corner (8 at ss in both), the bandwidths, the noise integral and both branch gains and the ratio at the bench's code (1.866 against 1.872 at ss). The branch gains come from the conversion transient at 109 kHz on the core without the ladder, with vbulk held at the trim bench's value. The three misses are at code 0, at tt and ff: C_in reads 10.4 % high at tt and 11.8 % low at ff against 10 %, and R_in 21 % low at ff against 15 %. At code 0 the p-well carries no current, vbulk sits at exactly 0 V and every device sits on the tables' step at Vds = 0, as for the drawn block below. The misses stay listed (signoff/pending, tool:prediction_check). They do not move a row: C_in is 0.04 pF against 1.4 pF, and R_in reads low, on the safe side. The earlier point held all 33 (commit 23adf61).

.. include:: sweep_check.rst

The same check on the drawn block (``make -C sim/sweep check``) holds 32 of 33 comparisons. R_in at tt at code 0 misses, 2366 against 1976 kOhm (20 %), because at code 0 the p-well carries no current, vbulk sits at exactly 0 V and every device sits on the tables' step at Vds = 0 (Prediction check, Limits). ngspice puts vbulk 2.4 uV above it. The chosen point trims tt and ff at code 0 as well, but there its R_in reads 10 % and 21 % low against ngspice, so the error at the step changes its sign with the point. The R_in margin of the sweep covers the drawn block's 20 %.

.. include:: sweep_check_drawn.rst

``make -C sim/sweep span PARAMS=sim/sweep/nfet_01v8_lvt.tcl`` holds the chosen point's temperature span against the trim bench on the same netlist at 0, 27 and 70 °C (``python sim/sweep/span.py``, 50 s of trim runs on 4 cores; its first line names the commit). The model's bandwidth at the top code lies within 0.970 to 1.053 of ngspice's, and the spans agree within 1 °C.

.. include:: sweep_span.rst

Device tables
-------------

``make tables`` runs ngspice once for every flavour, corner (tt, ss, ff) and temperature (0, 27 and 70 °C), 27 runs in all, and writes ``data/tables/<flavour>.npz``. Each run instances one finger for every length and finger width of the grid and every body voltage, hung from one diode drive and one body drive through ammeters, and steps the diode voltage in a loop of ``op`` and two one-point ``.ac`` runs at 1 kHz. Instancing costs far more than solving, so the loop keeps the instances and changes two sources a step.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - axis
     - values
   * - diode voltage
     - -100 to 100 mV in 10 mV steps, with 1, 2, 4 and 7 mV on either side of 0 V and 1 uV beside 0 V
   * - body above source
     - -50 to 250 mV in 25 mV steps
   * - L (um)
     - 0.15, 0.25, 0.35, 0.5, 1, 2, 4, 8 (nfet_01v8 and nfet_01v8_lvt); 0.5, 0.6, 0.9 (nfet_03v3_nvt)
   * - W a finger (um)
     - 0.42, 1, 3, 5, 7, 15 (lvt); 0.42, 0.55, 1, 3, 5, 7, 15 (nfet_01v8); 0.42, 0.7, 1, 4, 7, 15 (nvt)
   * - junction forward bias
     - -300 to 300 mV in 25 mV steps, per um² and per um of edge, drain side
   * - p-well to deep n-well reverse bias
     - -100 to 500 mV in 50 mV steps, per um² and per um (the kit's pw2dn diode)

Each table holds the drain and body currents, the 2 x 2 conductance and capacitance matrices over drain and body with the source as reference, and the gate capacitances cgg, cgd, cgs and cgb at 0 V. The metadata names the generator, the command, the kit, the ngspice version and the finger count whose strips the units draw. All 27 runs took 7 min 45 s on 6 cores with ``taskset -c 2-7 python -m arledsizer.tables --jobs 6 --fingers 12``, the command behind ``make tables``, which made the tables committed in commit 3e2261d. The three tables take 13.2 MB. The tables of commit c54a8b5, without the points within 10 mV of 0 V, took 3 min 22 s on 8 cores and 11 MB.

Three properties of the kit's BSIM4 models set how the tables are built. The figures in this list were read from the tables of commit c54a8b5.

* A junction whose perimeter is shorter than the gate width is dropped (the perimeter less W goes negative and the saturation current is set to zero), so a finger drawn without its diffusion does not add up to the device. Every unit therefore draws its share of the strips of a device of 12 fingers (ad = int((nf+1)/2)·W·0.29/nf and so on), and the model adds the difference for another finger count from the junction probes, whose base perimeter is kept above W.
* ngspice puts its gmin (1 pS by default) across each junction of every instance. Twelve units carry twelve, the schematic's one device one, and the extracted netlist one a finger, so the model adds instances·gmin and removes the units' fingers·1 pS, with gmin that of the bench (1 pS in the prediction check, 1e-15 S in signoff's benches). At 164 mV the default term is 1.8 pA of a device's 2.6 pA drain junction current. The term is ngspice's option, not the models' gbmin: ``.option gmin=1e-15`` removes it (tests/test_ladder.py holds the model's body current against ngspice with that option within 5 %).
* Source and drain swap at 0 V, where the body capacitances step (c_bd of a 5 um finger from -4.5 to -6.4 fF at 164 mV). The grid has 0 V and 1 uV, and no slope is taken across the step. The chain's devices sit a few mV from it, the upper half below and the lower half above.

Between grid points, currents and conductances are cubic Hermite with the tabulated conductances and their slopes, capacitances bilinear, L and W a finger log-linear on the quantities per um of width, and temperature linear. Between body rows the body slopes of the currents are themselves cubic Hermite along the diode voltage, with their own slopes taken across 0 V, where they are continuous (Branch gains). Twelve units of 5 um, corrected for gmin, agree with the kit's device of 12 fingers within 2 % in drain current and admittance at -20, 0 and 20 mV (tests/test_tables.py).

Prediction check
----------------

``make check`` runs ``python -m arledsizer check --ked`` on the drawn core. ``arledsizer.check`` fills the deck templates benches/check.sp (operating point, input admittance at the carrier, Z_out of each output, the integral of 4kT·Re(Z) of the differential output as the trim bench takes it, and .noise) and benches/check_transient.sp (k_ED) for each point.

* Schematic netlist: at tt, ss and ff with their supplies, at vbulk 100, 140 and 180 mV, at Cc = Ch = 1, 2 and 8 times the node capacitance, with vbulk held and through the tap stand-in. At commit 830cb0e the check prints a node capacitance of 221.0 fF at tt and 164 mV, and ``make -C sim/node typical`` gives 220.7 fF. The check writes the netlist with the kit's devices and cap_mim_m3_1 and attaches the same well network as the model, at the point's corner and reverse bias.
* Judged netlist (build/well/envdet.spice): at every corner and bias with vbulk held, at the drawn capacitors. The block's ladder drives vbulk through its gates, so the check sets code 0 and holds vbulk with an ideal source, which overrides it. The ladder-fed block, where the p-well floats at the carrier, is compared by the ladder check (Bulk ladder, Model). The model carries the judged netlist's own well network, wiring capacitance and wire resistance.
* k_ED: at tt with vbulk held, a transient with the carrier at a thousandth of its frequency and 5 mV peak, for five time constants of the slower output. At default tolerances the rectified shift is lost to charge error, so the transient runs with reltol 1e-6 and chgtol 1e-20. The check runs 100 and 200 points a cycle and prints the change.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - figure
     - tolerance
     - against
   * - C_in
     - 10 %
     - ngspice .ac at the carrier
   * - R_in
     - 25 %
     - ngspice .ac at the carrier
   * - bandwidth, each output
     - 15 %
     - ngspice .ac of Z_out, -3 dB from 1 mHz
   * - noise
     - 2 %
     - kT/C of the outputs, the model's own hand figure
   * - noise
     - 10 %
     - the integral of 4kT·Re(Z) of ngspice's differential output impedance, from 0.1 Hz to 10 kHz
   * - noise
     - 25 %
     - ngspice .noise, ratio printed
   * - k_ED
     - 25 %
     - the transient at tt

Results
~~~~~~~

``python -m arledsizer check --jobs 2 --rst doc/model_check.rst`` at commit 1ba694e ran 63 points in 262 s on 2 cores, after the drawn block's figures of the Front end section. Every ratio is the model's figure over ngspice's. Against the same check at commit e7f837d, before the tables gained their points near 0 V and moved to 1 kHz, no ratio moved by more than 0.007 (the bandwidth at ss and 100 mV) but those of .noise.

.. list-table::
   :header-rows: 1
   :widths: 26 14 20 20 20

   * - figure
     - tolerance
     - schematic netlist, 54 points
     - judged netlist, 9 points held
     - held
   * - C_in
     - 10 %
     - 0.999 to 1.001
     - 1.000
     - all
   * - R_in
     - 25 %
     - 0.980 to 1.075
     - 1.015 to 1.026
     - all
   * - bandwidth, each output
     - 15 %
     - 0.963 to 1.031
     - 0.996 to 1.000
     - all
   * - noise against kT/C
     - 2 %
     - 0.934 to 0.996
     - 0.939 to 0.993
     - 36 of 63
   * - noise against 4kT·Re(Z)
     - 10 %
     - 0.997 to 1.000
     - 0.999
     - all
   * - noise against .noise
     - 25 %
     - 1.306 to 3.753
     - 1.306 to 4.057
     - none

The check's k_ED transients (``--ked``) were not run on the drawn block, because one transient on the judged netlist with the ladder ran past 45 min of CPU at 100 points a cycle (recorded at commit ec1ff3f). The branch gains and k_ED of the drawn detector are held against transients on its schematic netlist instead (Branch gains, Results). The k_ED figures of the 60 um block are kept in the design review (Earlier states).

The two noise comparisons miss for these reasons.

* **Noise against .noise.** ngspice's .noise reads 0.25 to 0.77 of the model's 4kT·Re(Z), lowest at ss and highest at ff, while the integral of ngspice's own 4kT·Re(Z) agrees with the model within 0.3 %. The kit's nfet cards carry version 4.5, which sends ngspice to its BSIM4v5 code, and that code floors Ids/Vdseff at 1 nS a finger before it divides by it in the holistic channel noise. The chain's 5 um fingers sit at 0.05 (ss) to 0.23 nS (ff), so the channel noise is cut by that ratio. ``make -C sim/noise corners`` shows it on one diode-connected finger in thermal equilibrium: .noise reads 0.0357 (ss), 0.0787 (tt) and 0.1709 (ff) of 4kT·Re(Z), and a single finger of 500 um, whose Ids/Vdseff clears the floor, reads 0.750 to 0.752, the holistic formula's own shortfall at Vds = 0. In equilibrium the physical noise is 4kT·Re(Z), so .noise is not a reference for these devices, and the benches take the integral instead (Benches, Trim bench).
* **Noise against kT/C.** The band stops at 10 kHz, and the chain's faster sections put up to 6.6 % of the rms noise above it, most at ff. The integral to 100 kHz agrees with kT/C within 0.2 % at tt and 164 mV (recorded at commit 1ce1d0c).

The bandwidth ceiling of the design review (finding 1: N = 5, multiple 8, ss, 164 mV held) is held by tests/test_model.py at 50 and 200 um. The model gives 7.0 and 7.8 Hz and ngspice 7.1 and 8.1 Hz. The bandwidth rises with W instead of staying flat, because the fixed 0.4 pF load weighs less against Ch at 200 um. The test that it does not rise is a listed miss.

The full table, with the command and the commit that made it:

.. include:: model_check.rst

Limits
~~~~~~

Without the supply pieces of the Network section, the model read the floating p-well's R_in about 13 % high, because vbulk's swing drives about 29 uA into vdd through its wiring and Ch's bottom plates drive about 105 uA into vss (recorded at commit 8034abd). With them, the floating p-well's R_in at 100 mV reads 1.035 to 1.051 times ngspice's (``make -C sim/feed corners`` at commit 84a568f), and what is left comes from the held R_in, which reads 1.014 to 1.025 times ngspice's there and enters a floating p-well's R_in about twice.

At vbulk 0 V no junction current flows and every chain node sits at 0 V, so every device sits on the tables' step at 0 V, and ngspice puts each finger on the side that Magic's naming of its drain and source gives. Between the judged netlist and the same netlist with a body node a finger (``python -m arledsizer.well insert --per-finger``), ngspice's R_in moves by 4 % and C_in by 2.4 % at 0 V, against 0.2 % and 0 at 100 mV. On the schematic netlist through the tap the model reads 3456 kOhm on the 0 V side of the step and 2039 kOhm on the 1 uV side, against ngspice's 2430 kOhm. At vbulk 1 mV the schematic netlist holds at 0.97 held and 1.03 through the tap. These figures were recorded at commit 8034abd. Points should be taken at 1 mV and above.

Speed
-----

sim/model/speed.py (``make -C sim/model typical``) times the model pinned to one core with taskset, at the drawn sizes and tt. The figures below are from commit 1ba694e, with the branch gains at 256 phases a cycle. With 1024 phases (commit 0446d65) a point took 181.0 ms, and before the branch gains (commit 6ad9abb, the curvature at the operating point) 77.9 ms.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - run
     - time
   * - model, one point (operating point, carrier, both Z_out, noise, branch gains)
     - 106.2 ms (median of 20)
   * - model, 1,000 points (ten biases, widths and capacitor sides)
     - 114.1 s
   * - ngspice, one point (op, .ac at the carrier, two Z_out sweeps, .noise)
     - 7.38 s (median of 3)
   * - ratio, one point
     - 70

The branch gains take about 38 % of a point, most of it in evaluating the table at every phase of every device, and the batched solves for Z_out and the noise about as much. Before the branch gains, a point spent about half its time in batched complex solves of the network (48 nodes, 49 with the tap) over 71 + 2 x 64 frequencies for the bandwidths and 201 for the noise, and about a third in setting up: interpolating the table and building the well network.


The sweep's own benchmark, sim/benchmark/benchmark.py (``make -C sim/benchmark benchmark``), times the whole sweep of the letter's case for the three flavours on two jobs and, in the same run, the model against the prediction check's bench point by point on six lvt points at ss. The figures below come from ``make -C sim/benchmark benchmark JOBS=2 RST=doc/benchmark.rst`` pinned to two cores with taskset, at the commit its first line names. Both goals of the sweep's speed are in its last table. A model point takes 50 to 100 ms, and the sweep evaluates some thousands of them, so it takes minutes, not the 2 s that was aimed at.

.. include:: benchmark.rst

Commands
--------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - what it does
   * - ``make tables``
     - builds data/tables/ from the kit (``JOBS``, ``FINGERS``)
   * - ``make check``
     - builds the netlists and runs the prediction check, writing doc/model_check.rst
   * - ``python -m arledsizer check --netlist schematic --corner tt --vbulk 0.164``
     - one part of the check; every option narrows the matrix
   * - ``make -C sim/model speed``
     - the model's time against ngspice's
   * - ``make size``
     - the sizing tool on the letter's case for each flavour, printing the answers and writing build/size/
   * - ``arledsizer --flavour nfet_01v8_lvt --stages 1 3``
     - the same for other inputs; every option is in the README (Sizing tool)
   * - ``make sweep``
     - the ``make size`` run, writing doc/sweep.rst and sim/sweep/nfet_01v8_lvt.tcl
   * - ``make -C sim/sweep point PARAMS=file``
     - a parameter file's point against ngspice, with the well network and the ladder
   * - ``make -C sim/sweep span PARAMS=file``
     - its temperature span against the trim bench at 0, 27 and 70 °C
   * - ``make -C sim/benchmark benchmark``
     - the sweep's time and the model against ngspice point by point
