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
     - sweep test of the bandwidth ceiling per N; prediction check at three multiples (later parts)
     - open
   * - 2
     - Drawn junctions change every figure: p-well current, output offsets and C_in.
     - serious
     - Source and drain diffusions are shared between the fingers of every device, and each device has its own guard ring. The tables are built with the drawn areas (later part).
     - layout/envdet.tcl draws shared diffusions, and signoff's LVS and extraction pass on them; the trim bench measures C_in and R_in on the extracted netlist at every corner and sample (ideal vbulk until the ladder is drawn)
     - open until the ladder is in place
   * - 3
     - A ladder on the substrate does not divide vdd evenly.
     - serious
     - Each ladder device in a well of its own, with lvt transmission gates and standard-Vt code inverters.
     - ladder bench at every corner (later part)
     - open
   * - 4
     - The ladder current at ff and the top code at ss pull against each other.
     - serious
     - The ladder and the detector are sized together on the loaded ladder.
     - ladder_current and bandwidth rows, ladder-bit fault (later parts)
     - open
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
     - signoff faults check: not caught, worst C_in 0.704 pF at ss with the fault against 0.625 pF without; listed in signoff/pending
     - listed
   * - 10
     - ngspice .noise reads 0.83 to 0.85 of 4kT·Re(Z_out) at zero drain bias.
     - moderate
     - The model is held to kT/C within 2 % and to .noise within 25 % with the ratio printed.
     - prediction check (later part)
     - open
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
     - the trim bench bisects (code 15, then four codes) in place of a full scan; README: a whole signoff run takes 117 s on two cores with the trim bench (62 s) and the widened-stage fault (54 s)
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
     - Not fixed. A resistance from every finger's body to vbulk takes R_in from 37.0 MOhm to 612 kOhm at 3 kOhm a finger, and the p-well inside a device's ring gives 2.73 kOhm a finger at 4.4 kOhm per square, so R_in would be near 670 kOhm, under the limit. The cure is more well taps (a tap row between finger groups, or shorter fingers) and the well loss added to rin_kohm. signoff/pending cannot hold the case, because the rin row passes on the extracted netlist.
     - make -C sim/well typical and make -C sim/well spread; tests/test_spread.py holds the spreading formula to the strip and square cases
     - open
