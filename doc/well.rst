Well network
============

The devices of envdet sit in one p-well inside a deep n-well. At the carrier the bodies are not ground: every channel, source and drain couples to the p-well, the p-well couples to the deep n-well through its junction, and both wells are resistive sheets held only at their rings. Magic's extraction puts every finger's body straight on vbulk and has no p-well to deep n-well junction, so ``arledsizer.well`` adds that network to it. The result, ``build/well/envdet.spice``, is the netlist that signoff judges (``extracted`` of envdet in signoff/envdet.toml), and ``make well`` builds it from the GDS on every build.

Network
-------

Each drawn device gets one body node, and its fingers' bodies move onto it. The p-well is split into one column per device, halfway between the guard rings.

.. list-table::
   :header-rows: 1

   * - element
     - nodes
     - value
   * - Rpw
     - body to vbulk
     - lateral p-well resistance from the diffusion to the guard ring
   * - Cpw
     - body to the device's deep n-well node
     - junction of the p-well inside the guard ring (area only)
   * - Cpt
     - vbulk to the device's deep n-well node
     - junction of the rest of the device's column, with its share of the p-well edge
   * - Rdnw
     - deep n-well node to vdd
     - the device's share of the deep n-well's lateral resistance to its n-well ring

Rpw is the power-weighted resistance of the ring's interior, held at its edge, with the body current entering uniformly over the diffusion. It comes from the double sine series of Poisson's equation and takes the source anywhere in the sheet. Rdnw is the same figure for the whole deep n-well under the p-well, shared among the columns in proportion to their area, so that the elements in parallel give the whole sheet. The sheets are 4400 ohm per square for the p-well and 2200 ohm per square for the deep n-well, the figures of the kit's Magic extraction rules.

The junction is the depletion capacitance of the kit's p-well to deep n-well diode, cj·A·(1 + V/pb)^-mj + cjsw·P·(1 + V/php)^-mjsw, with the model's mj, pb, mjsw and php and its cj and cjsw. signoff reads only plain numbers in an extracted netlist, so one value serves every corner. The network takes the largest: the ss corner's cj (21 % above tt) and 0.18 V of reverse bias, the least that any corner and code gives (0.36 V supply against the top code's 180 mV). A larger junction holds the p-well harder, which raises both the loss and C_in, so the value errs towards failing. For the drawn p-well (114.6 um x 7.86 um, 901 um² and 245 um of edge) it is 485 fF, against 391 fF at tt and 0.24 V.

A lumped element per device is fine here. Every device has its own guard ring, so its body current has one short path to a tap, and the whole deep n-well under the p-well strip is 12 ohm, small beside the 227 ohm of p-well per device. A device drawn without its own ring would need its p-well split between taps, and a square well, whose deep n-well loss the design review puts ten times higher, would need its deep n-well split too.

The geometry comes from the GDS (the stage cells, each device's guard ring, diffusion and gates, and the p-well as the deep n-well less the n-well ring) or from the layout parameter file, by the same arithmetic that the layout script uses. The second serves the sizing tool. Both give the same network within 5 % element by element (tests/test_well.py, five parameter sets).

.. list-table:: Network of the drawn block, per device (``python -m arledsizer.well network --gds build/gds/envdet.gds``)
   :header-rows: 1

   * - fingers
     - Rpw
     - Cpw
     - Cpt (inner column)
     - Rdnw (inner column)
   * - 12 of 5 um
     - 226.6 ohm
     - 22.28 fF
     - 17.01 fF
     - 146.4 ohm

Commands
--------

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``make well``
     - runs ``signoff extract`` and writes the judged netlist
   * - ``python -m arledsizer.well network --gds GDS`` or ``--params FILE``
     - prints the network
   * - ``python -m arledsizer.well insert EXTRACTED --gds GDS --out FILE``
     - adds the network; ``--per-finger`` gives every finger its own body node
   * - ``python -m arledsizer.well check JUDGED --gds GDS``
     - fails when a drawn device has no body resistor or an nfet's body is off the network

Refused input (a netlist with no nfet, a garbled device line, a device on nets that no drawn device has, a finger count or size that differs from the drawing, a GDS without one of the layers dnwell, nwell, diff, tap or poly, a missing or garbled parameter file) ends with exit status 2 and one line that names the input. The build stops when the check fails.

With ``parasitics = "rc"`` Magic gives every finger's body a node of its own in a resistive p-well of its own (2,011 resistors on vbulk for the block). The network replaces that, so the insertion joins vbulk's pieces into one node and drops the resistors and capacitors between them. The metal resistance of the vbulk rail goes with them. That is small while the p-well floats, because the body currents then return through the junction next to each device rather than along the rail to the vbulk pin.

The p-well floats at the carrier
--------------------------------

The ladder's output node has about 10 fF, or 150 kOhm at 109 MHz, far above the junction's reactance, and the block has no decoupling capacitor on vbulk. The trim bench therefore feeds vbulk from its code source through 1 H, which passes dc and is open at the carrier, with 10 fF from vbulk to ground. A held p-well (the code source straight on vbulk, ``--at held=1``) turns every body resistance into input loss.

.. list-table:: Trim bench on the judged netlist, 30 samples a corner
   :header-rows: 1

   * - p-well at the carrier
     - netlist
     - least R_in tt / ss / ff (kOhm)
     - greatest C_in tt / ss / ff (pF)
   * - held
     - 12 x 5 um, "c"
     - 764 / 615 / 848
     - 0.599 / 0.625 / 0.596
   * - floating
     - 12 x 5 um, "c"
     - 3242 / 2837 / 2925
     - 0.500 / 0.511 / 0.505
   * - held
     - 12 x 5 um, "rc"
     - 565 / 471 / 617
     - 0.599 / 0.625 / 0.597
   * - floating
     - 12 x 5 um, "rc"
     - 1433 / 1321 / 1425
     - 0.500 / 0.511 / 0.505

The held rows ran with ``signoff sim signoff/envdet.toml trim --samples 30 --at held=1``, at commit 6674332 for "c" and 6b7c5e8 for "rc". The floating row at "c" ran with ``signoff run signoff/envdet.toml --only pex,spec`` at commit 6674332, and the one at "rc" with ``signoff run signoff/envdet.toml`` at commit 4ebec2b. The held row at "c" reproduces the 616 kOhm at ss that put the well on the plan. The bandwidth is the same in both cases, because the inductor holds vbulk at baseband.

Wire resistance
---------------

``parasitics = "rc"`` adds the resistance of every wire, poly and diffusion. On the floating p-well it takes the worst R_in of the 5 um fingers from 2837 to 1321 kOhm at ss, and leaves C_in and the bandwidth as they were. ``signoff run --only spec`` took 54 s on 7 cores with "rc" (commit 0cbf64a) against 15 s on 8 cores with "c" (commit 6674332). A whole signoff run still takes minutes on two cores, so the judged netlist keeps "rc".

Finger width
------------

At W = 60 um the finger width trades R_in against area, bandwidth and noise. ``make -C sim/fingers sweep`` built and signed off four finger counts at commit 0cbf64a ("rc", floating p-well, 30 samples a corner). The noise column is the trim bench's stretch figure at tt.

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

Every count passes DRC and LVS, and every count but 24 meets rin, cin and bandwidth at all 90 runs. 24 fingers misses the bandwidth at every ss sample. Fewer, longer fingers save area up to 8 fingers (the stage is then as wide as its capacitors, and longer fingers only add height) and leave more bandwidth for the ladder's droop, but the output noise rises steeply with the finger width. The block keeps 12 fingers of 5 um. Against 8 fingers it takes 20 % more area and 5 Hz less bandwidth at ss, and has 23 % less noise at tt, which enters the letter's detector SNR directly, while R_in || the coil's loss resistance, and so A_V, differs by under 1 %. Its worst R_in is 76 % over the limit, more than the 10 % aimed at, because the longer fingers that would spend that margin cost noise. Why the noise depends so strongly on finger width has not been found yet.

Merged and per-finger bodies
----------------------------

One body node a finger makes transients much slower (design review, finding 14), so the fingers of a device share one node. At commit 6674332 ("c", 12 fingers of 5 um, tt, two samples, ``signoff sim signoff/envdet.toml trim --corner tt --samples 2 -D judged=...``) the two netlists gave:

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

C_in agrees exactly, and R_in differs by 1.02 %, just past the 1 % that was set. The per-finger netlist reads lower because Magic hands two of each device's twelve fingers a second half of a shared diffusion (as = 1.45 um² against 0.725 um²), so those fingers carry more body current through resistors of equal value. The merged node spreads the current evenly over the diffusion, as the drawn device does. The miss is listed in the design review.

Kit junction diode
------------------

``make -C sim/pw2dn typical`` instances sky130_fd_pr__model__parasitic__diode_pw2dn alone at 901 um² and 245 um, with 0.236 V reverse.

.. list-table::
   :header-rows: 1

   * - figure
     - ngspice
     - from the model's parameters
   * - capacitance at 109 MHz
     - 391.392 fF
     - 391.392 fF
   * - diode current at 0.5 V forward
     - 5.80374e-7 A
     - 5.80374e-7 A
   * - current through the anode source, 0.236 V reverse and 0.5 V forward
     - 0 A
     - equal and opposite to the cathode's

The capacitance and the diode's own current agree, but the anode carries no current at all. ``make -C sim/pw2dn cause`` runs the same deck on a copy of the model without rs, and the currents then balance. The model's rs of 900e-12 is divided by the instance area (901), which leaves a series resistance of about 1e-12 ohm whose current is lost to rounding. The fault is in the kit's model as ngspice reads it, not in signoff, so the network uses the capacitance from the same parameters and no diode.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - compared with
     - tolerance
     - test
   * - Rpw of one drawn device
     - an ngspice resistor mesh of its p-well with the current entering over the diffusion (226.6 ohm against 226.6 ohm for 5 um fingers; 275.5 against 275.2 ohm off centre)
     - 10 %
     - tests/test_well_mesh.py
   * - junction capacitance
     - the hand figure at 0.236 V reverse, tt (391.4 fF)
     - 5 %
     - tests/test_well.py
   * - insertion
     - R_in of the judged netlist with vbulk held against 1/(G0 + Σ ω²C_b²R_b), with each device's body current from a run of Magic's netlist with its body on a sense source
     - 20 %
     - tests/test_well_rin.py
   * - GDS against parameter file
     - every element of the network
     - 5 %
     - tests/test_well.py
   * - judged netlist
     - one body resistor a drawn device, every nfet body on the network
     - exact
     - ``make well``; tests/test_well.py
