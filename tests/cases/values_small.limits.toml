kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.40
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 0.36
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 0.44
temp = 27

[[spec]]
name = "rin"
figure = "trim.rin_kohm"
min = 750
unit = "kOhm"
about = "input resistance at the carrier"
samples = 2

[[spec]]
name = "cin"
figure = "trim.cin_pf"
max = 1.4
unit = "pF"
about = "input capacitance at the carrier"
samples = 2

[[spec]]
name = "gain_ratio"
figure = "conversion.gain_ratio"
min = 1.8
about = "differential conversion gain over the larger single-branch gain"
samples = 2

[[spec]]
name = "equal_cin_up"
figure = "conversion.cin_ratio_up"
min = 0.95
max = 1.05
about = "input capacitance of the upward reference over that of the detector"
samples = 2

[[spec]]
name = "noise"
figure = "trim.vnoise_uv"
stretch = true
unit = "uV rms"
about = "differential output noise, 0.1 Hz to 10 kHz"
samples = 2

[[spec]]
name = "ked"
figure = "conversion.ked_per_v"
min = 208.7
stretch = true
unit = "1/V"
about = "conversion gain k_ED"
corners = ["tt"]
samples = 2

[[spec]]
name = "monotonic"
figure = "ladder.step_min_mv"
min = 0
unit = "mV"
samples = 2
