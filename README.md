# arledsizer

arledsizer sizes passive pseudo-balun Dickson envelope detectors on SKY130 and proves the result on a drawn block, `envdet`. The detector is the one of the letter "A 6.1-nW Wake-Up Receiver Achieving -80.5-dBm Sensitivity Via a Passive Pseudo-Balun Envelope Detector" (Section II-A). It is a rectifier of 2N stages of diode-connected nMOS whose middle node is held at vcm, so that the upper half rectifies upward into outp and the lower half downward into outn. Each stage has a coupling capacitor Cc from rf to its middle node and a hold capacitor Ch from its output to vss. The devices sit in one deep n-well, and their shared p-well (vbulk) is forward biased to set the output bandwidth. The block is sized for a 109 MHz carrier, a 33.3 Hz output bandwidth, a 0.4 pF load on each output and a 0.4 V supply.

The drawn block is the lvt start point of the design review: N = 3, nfet_01v8_lvt at W = 50 um (10 fingers of 5 um) and L = 0.35 um, and Cc = Ch = 11 um x 11 um cap_mim_m3_1 (about 250 fF, twice the node capacitance). Until the bulk ladder is drawn, vbulk is an input pin.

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

| figure | value |
|---|---|
| area | 4463 um² (105.5 um x 42.3 um) |
| extracted wiring capacitance, all nets | 629 fF |
| extracted wiring capacitance at rf, outp, outn | 98.7 fF, 25.2 fF, 26.0 fF |
| DRC, LVS, extraction | pass |
| whole `signoff run` on two cores (`taskset -c 0,1`) | 7 s |

The figures come from `make signoff` and `taskset -c 0,1 signoff run signoff/envdet.toml` at commit f70e04c. The capacitance at each net is the sum of the extracted wiring capacitors that touch it. The benches, the ladder and the references are not built yet, so the specification rows stand in signoff/pending.

## Repository

| path | contents |
|---|---|
| arledsizer/ | the sizing tool (a package shell for now) |
| xschem/ | schematics |
| layout/ | the Magic script and its parameter file |
| signoff/ | envdet.toml, the locked limits, pending |
| tests/ | pytest, cases/, fixtures/, faults/ |
| doc/ | design review table |
| .ci/run | CI |
