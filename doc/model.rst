Detector model
==============

The sizing tool predicts the detector's figures from device tables instead of simulating every candidate. ``arledsizer.model`` builds the network of the 2N-stage chain with its p-well and deep n-well network and the element that feeds vbulk, and solves it with numpy. ``arledsizer check`` writes the netlist of a point, runs ngspice on it and prints the model and ngspice side by side.

Network
-------

Every diode-connected device is a three-terminal element (drain and gate, source, body). Its currents and small-signal admittances come from the device table, scaled by its finger count, and its body reaches the well network through BSIM4's own body resistance (rbpb in parallel with rbpd + rbdb and rbps + rbsb, 25 Ohm with the kit's 50 Ohm values), divided by the number of kit instances. The schematic draws one instance a device and Magic's extraction one a finger.

The well network is the one that ``make well`` inserts into the judged netlist (doc/well.rst): for each device a lateral p-well resistance to vbulk, the junction inside its guard ring, the junction of the rest of its p-well column and its share of the deep n-well resistance to vdd. Cc runs from each middle node to rf, Ch from each stage output to vss, and each output carries the 0.4 pF load. vbulk is either held by an ideal source or fed through a resistive stand-in for the ladder tap (300 MOhm) with 10 fF to ground, so that the p-well floats at the carrier and at baseband.

On an extracted netlist each chain net, rf and vcm can also carry a wire resistance between its capacitor plates or port and its device terminals, so that the carrier current reaches the devices through it (see the judged netlist below).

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
     - frequency where |Z_out| of each output, with rf grounded, falls to 1/sqrt(2) of its value at 1 mHz, found on a sweep of 10 points a decade and again on 64 points between the two sweep points around the crossing; the lower output is the block's
   * - noise
     - square root of the integral of 4kT·Re(Z) between outp and outn from 0.1 Hz to 10 kHz
   * - kT/C
     - kT times the differential elastance of the outputs, with the well and body resistances shorted and every other resistance open, the hand figure the noise integral is held to
   * - k_ED
     - each device's second derivatives at its operating point against the phasors of its diode and body voltages for 1 V peak on rf, ¼·Re(xᴴHx), carried through the dc network to the outputs; the differential shift over the square of the peak input

Device tables
-------------

``make tables`` runs ngspice once for every flavour, corner (tt, ss, ff) and temperature (0, 27 and 70 °C), 27 runs in all, and writes ``data/tables/<flavour>.npz``. Each run instances one finger for every length and finger width of the grid and every body voltage, hung from one diode drive and one body drive through ammeters, and steps the diode voltage in a loop of ``op`` and two one-point ``.ac`` runs at 1 MHz. Instancing costs far more than solving, so the loop keeps the instances and changes two sources a step.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - axis
     - values
   * - diode voltage
     - -100 to 100 mV in 10 mV steps, with 1 uV beside 0 V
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

Each table holds the drain and body currents, the 2 x 2 conductance and capacitance matrices over drain and body with the source as reference, and the gate capacitances cgg, cgd, cgs and cgb at 0 V. The metadata names the generator, the command, the kit, the ngspice version and the finger count whose strips the units draw. All 27 runs took 3 min 22 s on 8 cores (22 min of CPU) with ``python -m arledsizer.tables --jobs 8``, the command behind ``make tables``, which made the tables committed in commit c54a8b5. The three tables take 11 MB.

Three properties of the kit's BSIM4 models set how the tables are built.

* A junction whose perimeter is shorter than the gate width is dropped (the perimeter less W goes negative and the saturation current is set to zero), so a finger drawn without its diffusion does not add up to the device. Every unit therefore draws its share of the strips of a device of 12 fingers (ad = int((nf+1)/2)·W·0.29/nf and so on), and the model adds the difference for another finger count from the junction probes, whose base perimeter is kept above W.
* ngspice puts its gmin (1 pS by default) across each junction of every instance. Twelve units carry twelve, the schematic's one device one, and the extracted netlist one a finger, so the model adds instances·gmin and removes the units' fingers·1 pS, with gmin that of the bench (1 pS in the prediction check, 1e-15 S in signoff's benches). At 164 mV the default term is 1.8 pA of a device's 2.6 pA drain junction current. Left out, it put outp at 34.3 mV against ngspice's 21.0 mV on the schematic netlist at tt. The term is ngspice's option, not the models' gbmin: ``.option gmin=1e-15`` removes it (tests/test_ladder.py holds the model's body current against ngspice with that option within 5 %).
* Source and drain swap at 0 V, where the body capacitances step (c_bd of a 5 um finger from -4.5 to -6.4 fF at 164 mV). The grid has 0 V and 1 uV, and no slope is taken across the step. The chain's devices sit a few mV from it, the upper half below and the lower half above.

Between grid points, currents and conductances are cubic Hermite with the tabulated conductances and their slopes, capacitances bilinear, L and W a finger log-linear on the quantities per um of width, and temperature linear. Twelve units of 5 um, corrected for gmin, agree with the kit's device of 12 fingers within 2 % in drain current and admittance at -20, 0 and 20 mV (tests/test_tables.py).

Prediction check
----------------

``make check`` runs ``python -m arledsizer check --ked`` on the drawn core (N = 3, W = 90 um in 18 fingers of 5 um, L = 0.35 um, 9 um capacitors).

* Schematic netlist: at tt, ss and ff with their supplies, at vbulk 100, 140 and 180 mV, at Cc = Ch = 1, 2 and 8 times the node capacitance (147.9 fF at tt and 164 mV; ``make -C sim/node typical`` gives 148 fF), vbulk held and through the tap stand-in. The check writes the netlist with the kit's devices and cap_mim_m3_1, and attaches the same well network as the model, at the point's corner and reverse bias.
* Judged netlist (build/well/envdet.spice): at every corner and bias with vbulk held, at the drawn capacitors. The block's ladder drives vbulk through its gates, so the check sets code 0 and holds vbulk with an ideal source, which overrides it. The ladder-fed block, where the p-well floats at the carrier, is compared by ``arledsizer ladder --check`` (doc/ladder.rst). The model carries that netlist's own well network, its wiring capacitance between nets (66 capacitors, 703 fF, each net's pieces joined) and its wire resistance. For every chain net and vcm, the wire resistance is the power-weighted resistance of the extraction's wires from the net's capacitor plates, and from its port where it is one of the block's ports (outp, outn, vcm), to its device terminals, each drain, gate and source terminal of a finger drawing an equal share; for rf it runs from the port to the plates. An inner net's piece that bears its bare name is where magic put the label, not a source. The 60 um block gave 13.0 to 13.3 Ohm on the middle and stage nets and outn, 5.8 Ohm on outp, 6.5 Ohm on vcm and 0.24 Ohm on rf with that piece still held; the widened block (W = 90 um in 18 fingers, 9 um capacitors) gives 17.5 Ohm on the middle nets, 16.5 Ohm on the stage nets, 9.2 Ohm on outn, 4.7 Ohm on outp, 4.6 Ohm on vcm and 0.6 Ohm on rf. Taken apart, the gates, reached through poly, see about 55 Ohm and the diffusions about 9 Ohm.
* k_ED: at tt with vbulk held, a transient with the carrier at a thousandth of its frequency and 5 mV peak, for five time constants of the slower output, with tight tolerances (reltol 1e-6, chgtol 1e-20). At default tolerances the rectified shift is lost to charge error: 50 points a cycle read 7.2 /V where the converged figure is 15.6 /V. The check runs 100 and 200 points a cycle and prints the change.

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
     - 25 %
     - ngspice .noise, ratio printed
   * - k_ED
     - 25 %
     - the transient at tt

Results
~~~~~~~

``python -m arledsizer check --jobs 5 --rst doc/model_check.rst`` at commit 64b8dc1 ran 63 points in 1 min 32 s on 5 cores, without the k_ED transients. With the ladder in the block a transient on the judged netlist ran past 45 min of CPU at 100 points a cycle, so the k_ED figures below are those of the 60 um block at commit 91aa702, whose run took 30 min 49 s on 8 cores. Every ratio is the model's figure over ngspice's.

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
     - 1.000 to 1.003
     - 1.000 to 1.001
     - all
   * - R_in
     - 25 %
     - 0.979 to 1.076
     - 1.017 to 1.029
     - all
   * - bandwidth, each output
     - 15 %
     - 0.967 to 1.033
     - 0.998 to 1.006
     - all
   * - k_ED (commit 91aa702)
     - 25 %
     - 1.054 to 1.102 (9 transients)
     - 1.051 (one transient)
     - all
   * - noise against kT/C
     - 2 %
     - 0.934 to 0.996
     - 0.939 to 0.993
     - 36 of 63
   * - noise against .noise
     - 25 %
     - 1.306 to 3.752
     - 1.306 to 4.056
     - none

The operating point agrees too: on the judged netlist of the 60 um block at tt and 140 mV the model put outp at 29.21 mV and ngspice at 29.22 mV.

The misses, and the one closed during the check, have these causes.

* **R_in on the judged netlist, before the wire resistance.** Without the wire resistance the model read 1.31 to 2.29 times ngspice's R_in on the judged netlist (commit ad23a1f). The carrier current through Cc reaches the devices' capacitances through the wires, and a few ohms in series with 0.5 pF halve R_in. With every wire resistor of the judged netlist divided by 100, ngspice read 692 kOhm held and 2975 kOhm through the tap at tt and 140 mV, against the model's 695 and 3042 kOhm, and the bandwidths stayed within 0.4 %. Shorting them to 1 mOhm instead upsets ngspice's operating point (the bandwidth moves by 13 %), so the hundredth is the figure kept. With one lumped wire resistance a net in the model, R_in holds at all 18 points, with the model 5.5 to 7.3 % high held and 16 to 19 % high through the tap. The sizing tool must estimate this resistance from its floor plan, since a candidate has no extraction.
* **R_in on the judged netlist of the widened block.** With W = 90 um in 18 fingers and 9 um capacitors the model read 644 kOhm against ngspice's 542 kOhm held (1.19) and 1784 against 1243 kOhm through a 35 MOhm tap with the ladder's four gates on vbulk taken out (1.44), at tt, 0.4 V, vbulk 0 V and gmin 1e-15, and 1.10 and 1.31 at 100 mV. Without its wire resistance the model reads 741 and 3027 kOhm at 100 mV, and ngspice with every wire resistor divided by 100 reads 737 and 2960 kOhm, so the devices, the well network and the wiring capacitance hold and the wires are the gap. The wires of the chain nets alone, divided by 100, take 443 nS off ngspice's input conductance held and 338 nS through the tap, where the model's lumps added 303 and 239 nS. The lump held the piece named after the net as a source beside the plate, as it holds a port. On an inner net that piece only carries magic's label and sits among the device terminals (on a1 it is one finger's source), so it shorted the 13 Ohm from the Cc plate into the net and gave 11.9 Ohm where the plate alone gives 17.5 Ohm. Held at the plates only, the chain lumps add 443 nS held and 346 nS through the tap, and the model reads 1.02 held and 1.12 through the tap at 100 and 164 mV and 1.09 and 1.20 at 0 V. At every corner and bias of the check, held, it reads 1.015 to 1.026, where it read 1.09 to 1.11. C_in and the bandwidths move by less than 0.1 %.
* **R_in through the tap, what is left.** The model holds vdd and vss ideal, and leaves out their wires. Through the tap, vbulk's swing drives 29 uA into vdd through its 172 fF of wiring and the deep n-well, and Ch's bottom plates 105 uA into vss. With the wires of vdd and vss divided by 100, ngspice reads 1288 kOhm at 100 mV, and the model's 1341 kOhm is 1.04 times that. Held, the same wires take 5 nS.
* **R_in at vbulk 0 V.** With no junction current every chain node sits at 0 V, so every device sits on the tables' step at 0 V, and ngspice puts each finger on the side that magic's naming of its drain and source gives. Between the judged netlist and the same netlist with a body node a finger (``python -m arledsizer.well insert --per-finger``) ngspice's R_in moves by 4 % and C_in by 2.4 % at 0 V, against 0.2 % and 0 at 100 mV. On the schematic netlist through the tap the model reads 3456 kOhm on the 0 V side of the step and 2039 kOhm on the 1 uV side, against ngspice's 2430 kOhm, and at vbulk 1 mV the schematic netlist holds at 0.97 held and 1.03 through the tap. Take points at 1 mV and above.
* **Noise against .noise.** ngspice's .noise reads 0.25 to 0.77 of the model's 4kT·Re(Z), lowest at ss and highest at ff, not the 0.83 to 0.85 the design review measured. The model's integral follows ngspice's own Z_out, whose bandwidth agrees within 3 %, and .noise on an RC stand-in of the outputs reads 112.2 uV against 112.9 uV of kT/C. The low readings therefore come from BSIM4's channel noise at zero drain bias (tnoimod 1), which falls short of 4kT·g in weak inversion, the more so at ss. The trim bench's noise row reads low for the same reason.
* **Noise against kT/C.** The band stops at 10 kHz, and the chain's faster sections put up to 6.6 % of the rms noise above it, most at ff. The integral to 100 kHz agrees with kT/C within 0.2 % at tt and 164 mV.

The bandwidth ceiling of the design review (N = 5, multiple 8, ss, 164 mV held) is held by tests/test_model.py at 50 and 200 um: the model gives 7.0 and 7.8 Hz and ngspice 7.1 and 8.1 Hz. The bandwidth rises with W instead of staying flat, because the fixed 0.4 pF load weighs less against Ch at 200 um. The test that it does not rise stays in as a listed miss.

The full table, with the command and the commit that made it:

.. include:: model_check.rst

Speed
-----

sim/model/speed.py (``make -C sim/model speed``) times the model pinned to one core with taskset. The figures below are from commit 2723283.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - run
     - time
   * - model, one point (operating point, carrier, both Z_out, noise, k_ED)
     - 63 ms (median of 20)
   * - model, 1,000 points (ten biases, widths and capacitor sides)
     - 46 s
   * - ngspice, one point (op, .ac at the carrier, two Z_out sweeps, .noise)
     - 4.7 s (median of 3), about 4 s of it loading the kit
   * - ratio, one point
     - 74

A point spends about half its time in batched complex solves of the network (48 nodes, 49 with the tap) over 71 + 2 x 64 frequencies for the bandwidths and 201 for the noise, and about a third in setting up: interpolating the table and building the well network.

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
