Detector model
==============

The sizing tool predicts the detector's figures from device tables instead of simulating every candidate. ``arledsizer.topology`` lays out the 2N-stage chain's devices, nets and nodes, ``arledsizer.assembly`` builds the dc system and the small-signal matrices of the chain with its p-well and deep n-well network and the element that feeds vbulk, and ``arledsizer.model`` solves them with numpy for a point. A point holds the sizes, apart from the bench conditions (corner, gmin, instances). The prediction check, ``python -m arledsizer check``, writes the netlist of a point, runs ngspice on it and prints the model and ngspice side by side.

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

Three properties of the kit's BSIM4 models set how the tables are built. The figures in this list were read from the tables of commit c54a8b5.

* A junction whose perimeter is shorter than the gate width is dropped (the perimeter less W goes negative and the saturation current is set to zero), so a finger drawn without its diffusion does not add up to the device. Every unit therefore draws its share of the strips of a device of 12 fingers (ad = int((nf+1)/2)·W·0.29/nf and so on), and the model adds the difference for another finger count from the junction probes, whose base perimeter is kept above W.
* ngspice puts its gmin (1 pS by default) across each junction of every instance. Twelve units carry twelve, the schematic's one device one, and the extracted netlist one a finger, so the model adds instances·gmin and removes the units' fingers·1 pS, with gmin that of the bench (1 pS in the prediction check, 1e-15 S in signoff's benches). At 164 mV the default term is 1.8 pA of a device's 2.6 pA drain junction current. The term is ngspice's option, not the models' gbmin: ``.option gmin=1e-15`` removes it (tests/test_ladder.py holds the model's body current against ngspice with that option within 5 %).
* Source and drain swap at 0 V, where the body capacitances step (c_bd of a 5 um finger from -4.5 to -6.4 fF at 164 mV). The grid has 0 V and 1 uV, and no slope is taken across the step. The chain's devices sit a few mV from it, the upper half below and the lower half above.

Between grid points, currents and conductances are cubic Hermite with the tabulated conductances and their slopes, capacitances bilinear, L and W a finger log-linear on the quantities per um of width, and temperature linear. Twelve units of 5 um, corrected for gmin, agree with the kit's device of 12 fingers within 2 % in drain current and admittance at -20, 0 and 20 mV (tests/test_tables.py).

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

``python -m arledsizer check --jobs 6 --rst doc/model_check.rst`` at commit e7f837d ran 63 points in 92 s on 6 cores. Every ratio is the model's figure over ngspice's.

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
     - 1.015 to 1.026
     - all
   * - bandwidth, each output
     - 15 %
     - 0.967 to 1.033
     - 0.998 to 1.006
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
     - 1.306 to 3.752
     - 1.306 to 4.056
     - none

The k_ED transients were not run on the drawn block, because one transient on the judged netlist with the ladder ran past 45 min of CPU at 100 points a cycle (recorded at commit ec1ff3f). The k_ED figures of the 60 um block are kept in the design review (Earlier states).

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

sim/model/speed.py (``make -C sim/model typical``) times the model pinned to one core with taskset, at the drawn sizes and tt. The figures below are from commit 6ad9abb. Before the package was split into topology, assembly and analyses, the speed script of commit 830cb0e, whose one point is the earlier 60 um block, ran on the same machine just before in 77.6 ms a point and 80.9 s for 1,000 points.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - run
     - time
   * - model, one point (operating point, carrier, both Z_out, noise, k_ED)
     - 77.9 ms (median of 20)
   * - model, 1,000 points (ten biases, widths and capacitor sides)
     - 81.6 s
   * - ngspice, one point (op, .ac at the carrier, two Z_out sweeps, .noise)
     - 7.16 s (median of 3)
   * - ratio, one point
     - 92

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
