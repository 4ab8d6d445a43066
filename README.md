# arledsizer

arledsizer sizes passive pseudo-balun Dickson envelope detectors on SKY130 and proves the result on a drawn block, `envdet`. The detector is the one of the letter "A 6.1-nW Wake-Up Receiver Achieving -80.5-dBm Sensitivity Via a Passive Pseudo-Balun Envelope Detector" (Section II-A). It is a rectifier of 2N stages of diode-connected nMOS whose middle node is held at vcm, so that the upper half rectifies upward into outp and the lower half downward into outn. Each stage has a coupling capacitor Cc from rf to its middle node and a hold capacitor Ch from its output to vss. The devices sit in one deep n-well, and their shared p-well (vbulk) is forward biased to set the output bandwidth. The block is sized for a 109 MHz carrier, a 33.3 Hz output bandwidth, a 0.4 pF load on each output and a 0.4 V supply.

The drawn block starts from the lvt point of the design review: N = 3, nfet_01v8_lvt at L = 0.35 um, and Cc = Ch = 11 um x 11 um cap_mim_m3_1 (about 250 fF, the review's twice the node capacitance at W = 50 um). At W = 50 um the slower output reached only 32.0 Hz at ss in the worst of 30 samples with vbulk at 180 mV (`signoff run signoff/envdet.toml` with the trim bench of commit c1407a4 on the sizes of commit 7caf29d), so W was raised to 60 um (12 fingers of 5 um) with the capacitors kept, which are then 1.7 times the 148 fF of a middle node (`make -C sim/node typical`). Until the bulk ladder is drawn, vbulk is an input pin.

## Commands

| command | what it does |
|---|---|
| `make test` | sets up a virtual environment in build/venv and passes the tests |
| `make signoff` | builds the schematic netlist and the layout from source and signs the block off |

`make signoff` is the main job until the sizing tool takes it over. Both commands do their own set-up on a fresh machine of this project's kind. `.ci/run` installs what is missing, calls `make test`, builds, runs `signoff run signoff/envdet.toml` whole and prints signoff/pending.

## Tools

The project needs the SKY130A kit under `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, xschem, ngspice, KLayout's Python module and `signoff`, the machine's sign-off command. `signoff` judges DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction and the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Ports

| port | direction | description |
|---|---|---|
| rf | input | carrier from the transformer secondary |
| outp, outn | output | pseudo-differential baseband output |
| vcm | input | middle node of the chain |
| vbulk | input | p-well bias (an output of the ladder once it is drawn) |
| vdd | supply | biases the deep n-well ring |
| vss | supply | hold capacitors and substrate tap |

## Layout

`layout/envdet.tcl` draws the block in Magic from `layout/envdet_params.tcl`, which sets the flavour, N, W, L, the finger count and the sides of Cc and Ch. One stage can be given sizes of its own (`set stage(up2) {w 200}`). Every stage is its own cell (envdet_up1 to envdet_upN and envdet_dn1 to envdet_dnN) with two devices from the kit's generator, each with shared source and drain diffusions and its own p-well guard ring on vbulk. The stages stand in one row inside one deep n-well, whose n-well ring is tied to vdd. The capacitors sit above the row, with the bottom plate on rf for Cc and on vss for Ch. A p-tap strip below the ring ties the substrate to vss. The script refuses a size outside every model bin of the flavour, an unknown flavour, and a missing or garbled parameter file, with exit status 2 and one line that names the input.

The schematic is `xschem/envdet.sch` with the stage cells `envdet_stage_up` and `envdet_stage_dn`, drawn from the kit's symbols and netlisted by xschem into build/netlist/.

## Results

| figure | tt | ss | ff |
|---|---|---|---|
| R_in at 109 MHz, trimmed code, least of 30 samples | 53.9 MOhm | 46.2 MOhm | 48.2 MOhm |
| C_in at 109 MHz, trimmed code, greatest of 30 samples | 0.599 pF | 0.625 pF | 0.596 pF |
| bandwidth at code 15, slower output, least of 30 samples | 88.6 Hz | 37.3 Hz | 192.7 Hz |
| trimmed code | 4 (one sample 3) | 14 | 0 |
| differential output noise, 0.1 Hz to 10 kHz, greatest of 30 samples | 33.8 uV | 33.2 uV | 43.0 uV |

| figure | value |
|---|---|
| area | 5113 um² (120.9 um x 42.3 um) |
| extracted wiring capacitance, all nets | 704 fF |
| extracted wiring capacitance at rf, outp, outn | 101.0 fF, 27.1 fF, 28.3 fF |
| DRC, LVS, extraction | pass |
| whole `signoff run` on two cores (`taskset -c 0,1`) | 117 s, of which the trim bench takes 62 s and the widened-stage fault 54 s |

The figures come from `make netlist layout` and `taskset -c 0,1 signoff run signoff/envdet.toml` at commit 09e1ad5 (build/signoff/envdet/spec/values.csv). The capacitance at each net is the sum of the extracted wiring capacitors that touch it. Until the ladder is drawn, the codes are an ideal vbulk source stepped in 12 mV from 0 to 180 mV. The first drawn core, before the benches (commit f70e04c, W = 50 um), took 7 s for DRC, LVS and extraction on two cores.

The widened-stage fault (stage up2 at W = 240 um in schematic and layout) is not caught: it raises the worst C_in to 0.704 pF at ss, under the 1.4 pF limit, as the design review predicted. The miss stands in signoff/pending.

R_in does not yet include the p-well and deep n-well resistances, which the extraction leaves out. `make -C sim/well typical` puts a resistance from every finger's body to vbulk in the extracted netlist at tt and 164 mV. R_in falls from 37.0 MOhm with none to 12.4 MOhm at 100 Ohm, 1.78 MOhm at 1 kOhm, 612 kOhm at 3 kOhm and 186 kOhm at 10 kOhm. `make -C sim/well spread` gives the lateral resistance of the p-well inside one device's guard ring, for a sheet of 4.4 kOhm per square (the figure of the kit's Magic extraction rules) with the body current entering over the diffusion: 228 Ohm for the device, or 2.73 kOhm for each of its 12 fingers. Between the sweep's points that puts R_in near 670 kOhm, under the 750 kOhm limit. The estimate is not yet part of any figure that signoff judges, and it leaves out the deep n-well path. The sweep ran at commit 904da80 and the spreading figure at commit cf0a05a, on the same layout.

## Repository

| path | contents |
|---|---|
| arledsizer/ | the sizing tool (a package shell for now) |
| xschem/ | schematics |
| layout/ | the Magic script and its parameter file |
| signoff/ | envdet.toml, the locked limits, pending |
| tests/ | pytest, cases/, faults/ |
| doc/ | design review table, bench reference |
| benches/ | ngspice decks that signoff runs |
| sim/ | probes outside sign-off, one Makefile each |
| .ci/run | CI |
