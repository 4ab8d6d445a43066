# arledsizer

`make size` sizes the letter's case for the three flavours, prints the answers and writes build/size/ (Sizing tool). `make test` passes the tests. Each sets itself up on a fresh machine of this project's kind.

arledsizer sizes passive pseudo-balun Dickson envelope detectors on SKY130 and proves the result on a drawn block, `envdet`. The detector is the one of the letter "A 6.1-nW Wake-Up Receiver Achieving -80.5-dBm Sensitivity Via a Passive Pseudo-Balun Envelope Detector" (Section II-A). It is a rectifier of 2N stages of diode-connected nMOS whose middle node is held at vcm, so that the upper half rectifies upward into outp and the lower half downward into outn. Each stage has a coupling capacitor Cc from rf to its middle node and a hold capacitor Ch from its output to vss. The devices sit in one p-well inside a deep n-well, and the p-well (vbulk) is forward biased to set the output bandwidth. A bulk ladder sets vbulk from code[3:0]. It is a stack of diode-connected devices from vss to vdd, each in a p-well of its own with its body on its source, and a 4-bit tree of transmission gates selects one of its taps 0 to 15. The block is sized for a 109 MHz carrier, a 33.3 Hz output bandwidth, a 0.4 pF load on each output and a 0.4 V supply. The drawn sizes, set in layout/envdet_params.tcl, are the sizing tool's nfet_01v8_lvt answer: N = 1 with nfet_01v8_lvt at L = 0.5 um and W = 12 um in 4 fingers of 3 um, Cc of 8.435 um x 8.435 um and Ch of 5.92 um x 5.92 um cap_mim_m3_1 (147 fF and 74 fF), and a ladder of 34 nfet_01v8_lvt devices of W = 120 um in 24 fingers at L = 0.5 um. The first drawn block, N = 3 at L = 0.35 um and W = 90 um with 9 um capacitors, was predicted to miss the gain ratio at ss (1.469) and was re-sized at commit 11de875. Two single-branch references, envdet_ref_up and envdet_ref_down, are drawn beside it for the gain ratio.

The sizing tool sweeps N, W, L, the finger width, the capacitors, the ladder and the trim code at ss for the point with the letter's highest objective that holds every row with its margin. It predicts R_in, C_in, the bandwidth of each output, the output noise, each branch's conversion gain and so the gain ratio at the letter's drive, A_V and the letter's objective from device tables, and its checks hold the prediction against ngspice on the drawn block. At the carrier the wells are not ground, and Magic's extraction leaves out their resistance and the p-well to deep n-well junction. `make well` therefore adds that network to the extraction, and signoff judges the result with the p-well floating at the carrier behind the ladder. Each part has a reference manual in doc/, listed under Repository.

## Commands

| command | what it does |
|---|---|
| `make size` | sizes the letter's case (109 MHz, 33.3 Hz, 0.4 pF, 0.4 V) for the three flavours, prints each answer and writes build/size/ (see Sizing tool) |
| `make test` | sets up a virtual environment in build/venv and passes the tests |
| `make netlist layout well` | writes the schematic from layout/envdet_params.tcl and netlists it, and builds the GDS and the judged netlist in build/ |
| `make signoff` | builds the schematic netlist, the GDS and the judged netlist from source and signs the block off |
| `make views` | writes the committed xschem/ views of layout/envdet_params.tcl (`arledsizer write`) |
| `make tables` | builds the device tables and the ladder's switch table in data/tables/ from the kit |
| `make check` | holds the detector model against ngspice on the drawn core and writes doc/model_check.rst |
| `make ladder` | holds the ladder model against the ladder and trim benches on the judged netlist and writes doc/ladder_check.rst |
| `make knobs` | tabulates the gain ratio at ss, the bias that ss needs, C_in and k_ED against each sizing knob and writes doc/knobs.rst |
| `make sweep` | the `make size` run kept in doc/sweep.rst, with the chosen lvt point's parameter file copied to sim/sweep/nfet_01v8_lvt.tcl |
| `make -C sim/conversion check` | holds the conversion bench's method against the full transient, its step, the square law and the real carrier, and the model against the bench, at tt, ss and ff (doc/conversion_check.rst) |
| `make -C sim/shift shift` | one finger of the chain device driven at Vds near 0: the cause of the outputs' common shift (doc/shift.rst) |
| `arledsizer drive --rin R --cin C` | A_V in the port convention and the peak at rf that -80.5 dBm at the matched port gives, the conversion bench's drive level |
| `make -C sim/sweep point PARAMS=file` | holds a parameter file's point against ngspice on its schematic netlist with the well network and the ladder |
| `make -C sim/FOLDER typical` | runs one probe outside sign-off (see Repository) |

`make size` and `make test` are the two commands, and each does its own set-up on a fresh machine of this project's kind, with an empty HOME. `.ci/run` installs what is missing, calls `make test`, builds with `make netlist layout well`, runs `signoff run signoff/envdet.toml` whole and prints signoff/pending.

## Tools

The project needs the SKY130A kit under `$PDK_ROOT` (default /opt/pdk), Magic, Netgen, xschem, ngspice, tclsh, KLayout's Python module and `signoff`, the machine's sign-off command. `signoff` judges DRC (KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction and the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## Ports

| port | direction | description |
|---|---|---|
| rf | input | carrier from the transformer secondary |
| outp, outn | output | pseudo-differential baseband output |
| vcm | input | middle node of the chain, tied to vss; the ladder's taps are referred to vss, so raising vcm above vss lowers the p-well's forward bias by about as much, and with it the output bandwidth, and every bench and figure here holds vcm at vss |
| code[3:0] | input | ladder code at vdd levels, static; code[0] is the least significant bit, and code c puts tap c of 34 on vbulk |
| vbulk | output | p-well bias from the ladder, brought out for test; a high impedance at the carrier, with no decoupling |
| vdd | supply | tops the ladder and biases the deep n-well rings |
| vss | supply | hold capacitors, substrate tap and the bottom of the ladder |

## Results

<!-- generated by arledsizer.figures: python -m arledsizer.figures build/signoff/envdet/spec/values.csv --readme README.md at commit 84bc747 -->

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| input resistance at the carrier, at the trimmed ladder code | >= 750 kOhm | 8858 kOhm | 2.307e+04 kOhm | 4315 kOhm |
| input capacitance at the carrier, at the trimmed ladder code | <= 1.4 pF | 0.06228 pF | 0.06444 pF | 0.06179 pF |
| highest output bandwidth over the 16 ladder codes, each output loaded by cload | >= 33.3 Hz | 114.8 Hz | 47.18 Hz | 272.3 Hz |
| differential output noise integrated from 0.1 Hz to 10 kHz, at the trimmed code | none (stretch) | 128.6 uV rms | 128.5 uV rms | 128.4 uV rms |
| differential conversion gain over the larger gain of the two single-branch references | >= 1.8 | 1.867 | 1.716 | 1.877 |
| input capacitance of the upward single-branch reference over that of the detector | 0.95 to 1.05 | 0.9982 to 1.002 | 0.9921 to 0.9969 | 1.009 to 1.013 |
| input capacitance of the downward single-branch reference over that of the detector | 0.95 to 1.05 | 0.9996 to 1.002 | 1.011 to 1.015 | 0.9889 to 0.9917 |
| conversion gain k_ED, differential output over the square of the input amplitude | >= 208.7 1/V (stretch) | 17.76 1/V | 16.72 1/V | 17.87 1/V |
| supply current of the bulk ladder, the highest over the 16 codes | <= 1 nA | 0.03402 nA | 0.01470 nA | 0.07811 nA |
| bulk forward bias over vcm, the highest over the 16 codes | <= 199.9 mV | 162.8 mV | 141.3 mV | 182.1 mV |
| smallest rise of the bulk voltage from one code to the next | >= 0 mV | 7.495 mV | 6.157 mV | 8.093 mV |

Each corner shows the worst value over its samples: the least for a row with only a lower limit, the greatest for a row with only an upper limit or with none, and the least and the greatest for a row with both.

<!-- end of generated results -->

Every corner is at 27 °C. The bandwidth falls steeply with temperature. On the schematic netlist of the drawn sizes, with the well network and the ladder, the top code meets 33.3 Hz from 3 °C at tt and from 18 °C at ss up to 70 °C, and at 0 °C it reads 27.58 Hz at tt and 10.94 Hz at ss, so below those temperatures no code meets it (`make -C sim/sweep span`, doc/sweep_span.rst, commit 3dd553f). The judged netlists have not been run away from 27 °C. At ss and 27 °C their nominal sample reads 52.30 Hz at code 15 against the schematic netlist's 55.75 Hz (`signoff sim signoff/envdet.toml conversion --corner ss --samples 0` at commit e6e21f8), so their span at ss starts about a degree warmer, by an estimate with the schematic netlist's slope between 0 and 27 °C that no run has checked.

The table above is written by `python -m arledsizer.figures` from signoff's values.csv, and its first line names that command and the commit. The values come from `make netlist layout well` and `taskset -c 0-3 signoff run signoff/envdet.toml` at commit 84bc747 (run on its tree before the conversion deck gained the reltol_at_zero parameter, whose default leaves the bench as it was), on the judged netlists of envdet and its two references: Magic's "rc" extraction with the well network and the ladder's island junctions, the p-well floating at the carrier and fed by the block's own ladder. values.csv does not hold the figures below.

| figure | value | made by | commit |
|---|---|---|---|
| trimmed code, tt / ss / ff | 0 / 9 (8 in 5 and 10 in 4 of 30 samples) / 0, the same in the conversion bench as in the trim bench in all 90 runs | the trim and conversion runs' logs of the same signoff run | 84bc747 |
| branch gains at the nominal sample, outp / outn, envdet_ref_up / envdet_ref_down | tt 8.88 / 8.91 and 9.30 / 9.52 /V, ss 7.65 / 9.40 and 7.98 / 9.71 /V, ff 8.95 / 8.95 and 9.37 / 9.52 /V | ``make -C sim/conversion check`` (doc/conversion_check.rst) | 11de875 with the uncommitted changes of 84bc747, as the page's first line says |
| conversion drive | 4.694 mV peak at rf: -80.5 dBm through A_V = 157.2 (43.93 dB, port convention, Q = 60) from R_in 10119 kOhm and C_in 0.06222 pF at tt | `arledsizer drive --rin 10119k --cin 0.06222p` | 11de875 |
| area | envdet 38697 um², envdet_ref_up 927.9 um², envdet_ref_down 1011.3 um² | signoff's figures | 84bc747 |
| DRC, LVS, extraction | pass, all three cells | the same signoff run | 84bc747 |
| whole signoff run on four cores | 21 min 58 s (1318 s, 81 min of CPU), of which the spec rows take 1025 s and the two faults 290 s, with other runs on the machine's other cores | `taskset -c 0-3 signoff run signoff/envdet.toml` | 84bc747 |
| whole CI run on two cores | 50 min 34 s (3034 s), exit 0 and SIGNOFF OPEN: the tests 11 min 16 s, then a whole signoff run of about 39 min, of which the spec rows take 1865 s (the conversion bench's 90 runs among them) and the two faults 434 s; a second CI run shared the machine on two other cores for its first half hour | `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1` | 930a686 |
| whole signoff run on two cores before the conversion bench and the re-size | 21 min 20 s (1280 s), of which the spec rows take 634 s and the two faults 646 s | `taskset -c 6,7 signoff run signoff/envdet.toml` | 3232d88 |

Every row holds at every corner and sample except gain_ratio at ss, where every sample misses: 1.716 to 1.792 against 1.8. Its two causes are in the design review (rows 40 and 41): at ss the forward bias that the bandwidth needs offsets the diodes and splits the branches, and at equal C_in each reference converts more than its branch, so even the balanced corners read about 1.87. The row stands in signoff/pending, and the block is re-sized again in its own step. k_ED is about 17 /V against the 208.7 /V stretch. The references' C_in stays within 1.5 % of the detector's at every corner and sample. The ladder-bit fault is caught, because every ss sample then reads 27.4 to 32.8 Hz. The widened-stage fault (stage up1 at W = 48 um in schematic and layout) is not caught. It raises the worst C_in from 0.0644 to 0.106 pF at ss, far under the 1.4 pF limit, as the design review predicted, and the miss stands in signoff/pending. Magic's extraction of one GDS is not repeatable, and R_in moves by up to 1.5 % from build to build (design review, finding 20). Figures of the first drawn block (N = 3, W = 90 um) are kept in the design review (Earlier states).

## Sizing tool

`arledsizer` with no command (`make size`) sizes the letter's case for nfet_01v8, nfet_01v8_lvt and nfet_03v3_nvt (Detector model, Sweep and optimum). It prints each flavour's answer, with progress lines on standard error, and writes build/size/.

| output | contents |
|---|---|
| printed answer | for each flavour: N, W, L, finger width, Cc and Ch, the ladder, the code, vbulk, R_in, C_in and branch gains at tt, ss and ff, the objective with A_V, k_ED and noise, the temperature span, and every predicted row with its limit and its bar with margin; for a flavour with no feasible point, its binding row and best point; then the drawn block and the A_V convention |
| size.json | the case, the search, the convention and, for each flavour, its status, its chosen or best point with every figure and row, and its parameter file; a figure beyond the model's reach, such as the nvt point's bandwidth above 10 kHz, is null here and inf in the printed answer |
| size.rst | the same answers as reStructuredText tables |
| FLAVOUR.tcl | the chosen point as a layout parameter file, in the form of layout/envdet_params.tcl |
| FLAVOUR_objective.png | the best objective against N, of the feasible points and of every point evaluated |
| FLAVOUR_width.png | R_in, A_V and C_in at tt against W at the chosen N, each width at its own trimmed code |
| FLAVOUR_codes.png | the bandwidth against the code at tt, ss and ff, with each corner's trimmed code |

| option | default | meaning |
|---|---|---|
| `--carrier F` | 109meg | carrier (Hz) |
| `--bandwidth F` | 33.3 | output bandwidth at ss (Hz), at most a tenth of the carrier |
| `--load C` | 0.4p | load on each output (F) |
| `--supply V` | 0.4 | supply at tt (V); ss and ff take 0.9 and 1.1 times it |
| `--flavour NAME ...` | all three | flavours to size |
| `--q Q` | 60 | the coil's Q in the port convention |
| `--stages LOW HIGH` | 1 8 | the range of N |
| `--length L` | searched | L (um), held fixed |
| `--multiples M ...` | 0.5 1 2 4 8 | Cc and Ch in node capacitances |
| `--temperature T` | 27 | temperature (°C), within the tables' 0 to 70 |
| `--out DIR` | build/size | results folder |
| `--jobs J` | the number of cores | worker processes |
| `--rst FILE` | none | also write the answers to FILE |

Frequencies and capacitances take a plain number or a SPICE scale (109meg, 0.4p). A unit after the number is refused, since SPICE reads 109MHz as 109 mHz.

| exit status | meaning |
|---|---|
| 0 | every requested flavour was evaluated; a flavour with no feasible point is an answer, printed with its binding row |
| 2 | refused input (nokit, a non-positive frequency or supply, a bandwidth above a tenth of the carrier, L outside every bin or the tables, an unknown option), a missing or garbled table or parameter file, or a failed ngspice or xschem call, with one line that names it |
| 3 | the one requested flavour has no feasible point |

`arledsizer write PARAMS` writes the xschem views of envdet (the block, its stage cells and the ladder) and the testbench tb_envdet.sch from a layout parameter file, to build/xschem/ or `--out DIR`, and `--netlist FILE` netlists envdet through xschem. The committed xschem/ views are its output for layout/envdet_params.tcl, so layout and schematic come from one file (Layout, Schematic).

### The letter's case

`make sweep` at commit 5008d4c (169 s on 4 cores) gave these answers (doc/sweep.rst). Each chosen point was drawn through layout/envdet.tcl.

| flavour | answer | N | W | L | Cc, Ch | codes tt / ss / ff | objective | binding row |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8_lvt | chosen | 1 | 12 um in 4 fingers of 3 um | 0.5 um | 147 fF, 74 fF | 0 / 8 / 0 | 4.851 | gain ratio at ss, 1.861 against a bar of 1.842 |
| nfet_01v8 | no feasible point; the nearest | 1 | 160 um in 32 fingers of 5 um | 0.15 um | 1236 fF, 155 fF | 4 / 13 / 0 | 0.661 | R_in at ff, 960 kOhm against a bar of 1627 kOhm |
| nfet_03v3_nvt | chosen | 1 | 2 um in 2 fingers of 1 um | 0.5 um | 9.2 fF, 9.2 fF | 0 / 0 / 0 | 0.070 | forward bias at ff, 192.7 mV against a bar of 196.8 mV; its k_ED is 0.0034 /V |
| drawn block | evaluated by the same code | 3 | 90 um in 18 fingers of 5 um | 0.35 um | 167 fF, 167 fF | 0 / 10 / 0 | 0.584 | misses the gain ratio at ss (1.473) |

The lvt point's objective is 8.3 times the drawn block's, from a C_in of 0.047 pF against 0.434 pF (A_V 45.0 against 35.7 dB) with about the same k_ED (19.9 against 17.4 /V). In the model its top code meets the bandwidth from 3 °C at tt and from 19 °C at ss up to 70 °C; the trim bench's span is under Results.

### Speed

| figure | value | goal |
|---|---|---|
| the sweep of the three flavours on two cores | 167.9 s | under 2 s, missed |
| ngspice's prediction check bench over the model, a point, on the same five figures (R_in, C_in, both bandwidths, the noise integral) | 153 (9802 against 64.1 ms) | at least 100, met |
| the same with the model's whole prediction, branch gains included | 87 (112.5 ms) | |
| the model's largest error on that grid of six points | 3.23 % (the bandwidth of outp at N = 3, W = 60 um) | |

The figures come from `taskset -c 4,5 make -C sim/benchmark benchmark JOBS=2 RST=doc/benchmark.rst` at commit 646dbd4, one run for both times.

## Repository

| path | contents |
|---|---|
| arledsizer/spice.py | ngspice runs and raw files, and the one reader and editor of SPICE netlists (logical lines, base net names, net joining, merging of parallel fingers, SPICE numbers) and of figures in ngspice logs |
| arledsizer/params.py | the layout parameter file, read as the layout script reads it, the one source of the drawn sizes |
| arledsizer/kit.py | kit data: flavours, corners and their supplies, model bins, junction strips and the MiM capacitor |
| arledsizer/tables.py | device tables (`make tables`) |
| arledsizer/switch.py | the switch table of the ladder's gates and inverters, with the gates' capacitances |
| arledsizer/topology.py | the chain's devices, nets and nodes |
| arledsizer/assembly.py | the dc system and the small-signal matrices |
| arledsizer/model.py | the point (sizes apart from bench conditions), the prediction and the analyses |
| arledsizer/branches.py | the branch gains at a drive, over a carrier cycle |
| arledsizer/drive.py | A_V at the matched port, the drive level and the objective |
| arledsizer/block.py | a block through its ladder model at every corner's trimmed code, driven at tt's drive |
| arledsizer/knobs.py | the knob table (`python -m arledsizer knobs`) |
| arledsizer/sweep.py | the sizing sweep: the search, the rows with their margins, the layout check of the chosen point and the temperature span |
| arledsizer/size.py | the sizing command (`arledsizer` with no command): the printed answers, size.json, size.rst and the plots |
| arledsizer/writer.py | the xschem views of envdet and tb_envdet.sch from a layout parameter file (`arledsizer write`) |
| arledsizer/well.py | the well network and the ladder's island junctions, and its command (`python -m arledsizer.well` with `network`, `insert` or `check`) |
| arledsizer/islands.py | the reverse current of the ladder's p-well islands, which the judged netlist cannot hold |
| arledsizer/extraction.py | what the model takes from a judged netlist: its wiring capacitance, its wire resistance, the supplies' pieces and the wiring of the ladder's gate tree |
| arledsizer/check.py | the prediction check (`python -m arledsizer check`) |
| arledsizer/ladder.py | the ladder model and the ladder check (`python -m arledsizer ladder`) |
| arledsizer/report.py | the reStructuredText tables and the commit line of generated documents |
| arledsizer/figures.py | the Results table from signoff's values.csv (`python -m arledsizer.figures`) |
| arledsizer/cli.py | argument parsing of `arledsizer` (also `python -m arledsizer`) and its exit statuses |
| data/tables/ | device tables and the switch table, generated by `make tables` |
| xschem/ | schematics: envdet, its stage cells, the ladder, the two single-branch references and tb_envdet.sch written by `arledsizer write`, the multiplexer, the inverter and every symbol drawn |
| layout/ | the Magic scripts (detector, references and ladder) and their parameter file |
| signoff/ | envdet.toml, the locked limits, pending |
| benches/ | every ngspice deck: trim.sp, ladder.sp and conversion.sp, which signoff runs, admittance.sp, which the ladder check runs, and check.sp and check_transient.sp, the prediction check's templates; codes.ctl sets the code levels, search.ctl is the trim search of the trim and conversion benches, and noise.ctl takes the noise integral |
| sim/conversion | the conversion bench's method, step, drive and carrier against runs of its own deck, and the model against the bench (target `check`, doc/conversion_check.rst) |
| sim/shift | one finger of the chain device at Vds near 0, the cause of the common shift (target `shift`, doc/shift.rst) |
| sim/branches | the branch gains of the drawn detector in a transient, schematic and per-finger netlists, against the model and the probes (targets `ss`, `typical`, `corners` and `all`) |
| sim/feed | the ladder's output admittance and the floating p-well's R_in at the carrier, model against ngspice (targets `typical` and `corners`) |
| sim/fingers | finger width at W = 60 um (targets `typical`, `sweep` and `table`) |
| sim/ladder | the ladder's size (targets `typical` and `sweep`) |
| sim/model | the model's speed against ngspice (targets `typical` and `speed`) |
| sim/node | capacitance of a middle node (target `typical` only) |
| sim/noise | ngspice's .noise against 4kT·Re(Z) of one finger in thermal equilibrium (targets `typical` and `corners`) |
| sim/pw2dn | the kit's p-well to deep n-well diode (targets `typical` and `cause`) |
| sim/benchmark | the sweep's time for the three flavours and the model against the prediction check bench point by point (target `benchmark`) |
| sim/sweep | a sweep point's model against the trim, admittance and ladder benches and the conversion transient, on its schematic netlist with the well network and the ladder, at tt, ss and ff (targets `check` for the drawn block and `point PARAMS=file`), and a point's temperature span against the trim bench at 0, 27 and 70 °C (target `span PARAMS=file`) |
| sim/well | R_in against a body resistance on every finger (targets `typical` and `spread`) |
| tests/ | pytest, cases/ (inputs written here), fixtures/ (figures taken from the probes beside the plan), faults/ |
| doc/layout.rst | layout reference: the detector, the single-branch references and the ladder, refused input, the schematic |
| doc/model.rst, doc/model_check.rst, doc/branches.rst, doc/knobs.rst, doc/sweep.rst, doc/sweep_check.rst, doc/sweep_check_drawn.rst, doc/sweep_span.rst, doc/benchmark.rst | detector model reference, its prediction check, the branch gains against the probes, the knob table, the sweep's answers, the chosen point and the drawn block against ngspice, the chosen point's temperature span against the trim bench, and the sweep's benchmark (all but the first generated) |
| doc/well.rst | well network reference |
| doc/ladder.rst, doc/ladder_check.rst | bulk ladder reference and its check (generated) |
| doc/benches.rst, doc/conversion_check.rst, doc/shift.rst | bench reference, the conversion bench's check and the common shift of one finger (the last two generated) |
| doc/design_review.rst | design review: failing cases, their status and earlier states of the block |
| .ci/run | CI |
