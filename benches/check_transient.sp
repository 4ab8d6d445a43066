prediction check transient
* template: arledsizer.check fills in the fields in braces
.lib {library} {corner}
.temp {temperature}
.include {dut}
xdut rf outp outn vcm vbulk vdd vss{codes} envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
{feed}
vrf rf 0 dc 0 sin(0 {peak} {frequency})
cp outp 0 {cload}
cn outn 0 {cload}
* the rectified shift is a few percent of the carrier and is lost to charge error at default tolerances
.option reltol=1e-6 abstol=1e-16 chgtol=1e-20 vntol=1e-9
.control
set num_threads=1
set numdgt=8
tran {step} {seconds} 0 {step}
let diff = v(outp) - v(outn)
let start = diff[0]
meas tran earlier avg diff from = {earlier_from} to = {earlier_to}
meas tran settled avg diff from = {settled_from} to = {seconds}
let ked = (settled - start) / {peak}^2
let ked_earlier = (earlier - start) / {peak}^2
echo "figure ked $&ked"
echo "figure ked_earlier $&ked_earlier"
.endc
.end
