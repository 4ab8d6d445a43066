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
     - The prediction check holds the model's bandwidth against ngspice at multiples 1, 2 and 8 at every corner (doc/model.rst, within 3.2 %). tests/test_model.py holds it at N = 5, multiple 8, ss and 164 mV at 50 and 200 um. There the model's bandwidth rises from 7.0 to 7.8 Hz (ngspice 7.1 to 8.1 Hz), not flat as the review found, because the fixed 0.4 pF load weighs less against Ch at 200 um. The test that it does not rise stays in as a listed miss. The sweep itself belongs to the sizing sweep.
     - listed miss (7.0 to 7.8 Hz from 50 to 200 um); sweep open
   * - 2
     - Drawn junctions change every figure: p-well current, output offsets and C_in.
     - serious
     - Source and drain diffusions are shared between the fingers of every device, and each device has its own guard ring. The tables are built with the drawn areas (later part).
     - layout/envdet.tcl draws shared diffusions, and signoff's LVS and extraction pass on them; the trim bench measures C_in and R_in on the extracted netlist at every corner and sample (ideal vbulk until the ladder is drawn). The device tables are built with each finger's share of the drawn strips, and the model solves the operating point with the junction injection (outp 29.21 mV against ngspice's 29.22 mV on the judged netlist). The prediction check holds C_in and R_in on the schematic and judged netlists, held and through a 300 MOhm stand-in for the ladder tap (doc/model.rst). On the judged netlist R_in holds once the model carries the extraction's wire resistance (about 13 Ohm a chain net); without it the model read up to 2.3 times high. With the ladder in place the trim bench measures R_in and C_in on the real codes (worst 875 kOhm and 0.526 pF over 90 runs). The ladder check reads the model's R_in 1.3 to 1.7 times ngspice's on the judged netlist with the ladder feeding vbulk, a listed miss of the prediction check.
     - trim rows closed; R_in model listed
   * - 3
     - A ladder on the substrate does not divide vdd evenly.
     - serious
     - Each of the 34 ladder devices is an nfet_01v8_lvt in a p-well island of its own with its body on its source. The transmission gates are lvt at L = 1 um, which keeps their off leakage from making a step fall, and the code inverters are standard-Vt (doc/ladder.rst).
     - The ladder bench judges forward_bias, monotonic and ladder_current at tt, ss and ff with 30 samples on the judged netlist: code 15 gives 94.7 to 96.6 mV at ss and 137.9 to 140.4 mV at ff, the smallest step is 3.3 mV. The ladder model agrees with the ladder bench within 1.6 mV at every code and within 4 % in current (doc/ladder_check.rst); tests/test_ladder.py holds the model against a hand calculation of a resistor stack.
     - closed
   * - 4
     - The ladder current at ff and the top code at ss pull against each other.
     - serious
     - The ladder and the detector were sized together on the loaded ladder (doc/ladder.rst). The ladder cannot hold the 168 mV that the 60 um block needed at ss, so the detector went to W = 90 um and 9 um capacitors and needs about 85 mV at ss. The current row is then far from binding (0.093 nA at ff), and the stack's width is set by area against the sag at ss.
     - bandwidth row at ss on the ladder: 37.5 Hz in the worst of 30 samples at code 15, trimmed at code 11 or 12; ladder_current 0.093 nA at ff; the ladder-bit fault in signoff's faults check
     - closed
   * - 5
     - The reference's polarity decides the gain ratio.
     - serious
     - Two references, one for each polarity; gain_ratio divides by the larger reference gain.
     - conversion bench (later part)
     - open
   * - 6
     - The conversion time step moves the single-ended outputs by 14 %.
     - moderate
     - A halving test on the single-ended outputs sets the step.
     - substitution run (later part)
     - open
   * - 7
     - Slow and cold is about eight times short of the bandwidth.
     - serious
     - The binding corners stay at 27 °C; the tool reports the temperature span that some code restores, and the crossings are run and listed.
     - crossing study, tool output test (later parts)
     - open
   * - 8
     - One exit status for infeasible and broken input.
     - serious
     - Status 0, 2 and 3 as the sizing tool's command line defines them. The layout script already refuses bad input with status 2.
     - tests/test_layout_params.py for the layout script; one test per status of the tool (later part)
     - open
   * - 9
     - The widened-stage fault adds 20 % to C_in, not 30 %, so it is caught only from about 1.17 pF.
     - moderate
     - The fault stays as written and the design is not enlarged; a miss is listed with its figure. Every stage is its own cell, so one stage can be widened alone.
     - signoff faults check: not caught, worst C_in 0.598 pF at ss with the fault against 0.526 pF without (W = 90 um, fourfold 360 um); listed in signoff/pending
     - listed
   * - 10
     - ngspice .noise reads 0.83 to 0.85 of 4kT·Re(Z_out) at zero drain bias.
     - moderate
     - The model is held to kT/C within 2 % and to .noise within 25 % with the ratio printed. On the drawn core .noise reads 0.25 to 0.77 of the model's 4kT·Re(Z_out), lowest at ss, not 0.83 to 0.85, so every .noise comparison misses. The model's Z_out agrees with ngspice's to the bandwidth within 3 %, and .noise on an RC stand-in reads within 1 % of kT/C, so the low reading is BSIM4's channel noise at zero drain bias in weak inversion (tnoimod 1). The noise integral misses kT/C by up to 6.6 % at ff, because the band stops at 10 kHz.
     - prediction check (doc/model.rst); tests/test_model.py holds the integral to kT/C
     - listed miss (.noise ratio 0.25 to 0.77; kT/C by up to 6.6 %)
   * - 11
     - The coil Q depends on the gain convention.
     - moderate
     - A_V is referred to the matched 50 Ohm port, with Q = 60 by default.
     - A_V unit test (later part)
     - open
   * - 12
     - The k_ED probe figure included the injection offset.
     - moderate
     - Every conversion figure subtracts the operating point at t = 0.
     - conversion bench (later part)
     - open
   * - 13
     - The CI budget holds only if runs spread over the cores.
     - moderate
     - The code search bisects, and a whole signoff run is timed on two cores.
     - the trim bench bisects (code 15, then four codes) in place of a full scan; README: a whole signoff run on the judged "rc" netlist takes 288 s on two cores with the trim bench (149 s) and the widened-stage fault (139 s)
     - open until every bench is in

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
     - Each reference's vbulk follows the detector's through a unity-gain voltage-controlled source in the conversion bench, so the ladder carries the detector alone. The rule stands in the conversion bench's description.
     - conversion bench (later part); signoff/pending row gain_ratio
     - not built
   * - 2
     - outp and outn have different bandwidths, and a differential or outn reading can pass while outp misses.
     - serious
     - The bandwidth of a code is the lower of the two outputs' -3 dB frequencies, in the trim bench and in the conversion bench's trim search. On the drawn block at ss, code 15 reads 38.0 Hz at outp and 61.2 Hz at outn (sample 1).
     - benches/trim.sp; tests/test_trim_bench.py picks the lower output in either order
     - fixed
   * - 3
     - R_in is judged without the p-well and deep n-well resistances, which the extraction leaves out.
     - serious
     - The judged netlist carries the well network: a lateral p-well resistance, a junction share and a deep n-well resistance for every device, from the drawn geometry, inserted into Magic's extraction by ``make well``. The p-well floats at the carrier, as the ladder leaves it. With it held, R_in would read 615 kOhm at ss.
     - signoff's rin row on the judged netlist, 90 runs: least 1321 kOhm at ss (``signoff run signoff/envdet.toml``); tests/test_well.py, tests/test_well_mesh.py, tests/test_well_rin.py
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
     - the well network reference, merged and per-finger bodies (commit 6674332); the two-core time of a whole run in the README
     - listed miss (R_in 1.02 % against 1 %)
   * - 15
     - The prediction check would compare a model with the well against a netlist without it.
     - serious
     - One piece of code (``arledsizer.well``) builds the network from the GDS and from the layout parameter file, and the judged netlist carries it. The build fails when a drawn device has no body resistor. The prediction check itself belongs to the model.
     - tests/test_well.py: GDS against parameter file within 5 % at five parameter sets, the check on a judged netlist short of a resistor, the insertion on hand-written netlists. The prediction check writes the schematic netlist of a point with the same network that the model carries, and runs the model on the judged netlist with that netlist's own network and wiring capacitance (doc/model.rst).
     - fixed
   * - 16
     - References tied to the detector's vbulk triple the ladder's load.
     - moderate
     - Each reference's vbulk follows the detector's through a unity-gain source and the element that stands for the ladder at the carrier.
     - conversion bench (later part); signoff/pending row gain_ratio
     - not built
   * - 17
     - A held p-well turns every body resistance into input loss.
     - serious
     - The block has no decoupling capacitor on vbulk, and the trim bench feeds vbulk through an inductor that is open at the carrier, beside 10 fF. Held, the least R_in is 764, 615 and 848 kOhm at tt, ss and ff (5 um fingers, "c"); floating, 3242, 2837 and 2925 kOhm.
     - the well network reference, the p-well floats at the carrier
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
     - The judged netlist uses Magic's "rc" extraction, with vbulk's pieces joined because the well network replaces Magic's resistive p-well. The worst R_in falls from 2837 to 1321 kOhm at ss.
     - signoff's rin row; ``make -C sim/fingers sweep``
     - fixed
