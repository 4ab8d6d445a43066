branch gains of the detector at a fixed peak on rf
* template: sim/branches/branches.py fills in the fields in braces
.lib {library} {corner}
.temp 27
.include {dut}
xdut rf outp outn vcm vbulk vdd vss envdet
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0
vbias vbulk 0 dc {vbulk}
vrf rf 0 dc 0 sin(0 {peak} {frequency})
cp outp 0 {cload}
cn outn 0 {cload}
* the rectified shift is microvolts on a carrier of millivolts; abstol 1e-16 stalls the per-finger
* netlist at ff, so 1e-15
.option gmin=1e-15 reltol=1e-6 abstol=1e-15 chgtol=1e-19 vntol=1e-9
.control
set num_threads=1
set numdgt=8
tran {step} {seconds} 0 {step}
* the mean of the last ten cycles; a geometric extrapolation from three such means amplified the
* solver's noise by a few percent, so the run is long enough to need none
foreach net outp outn
  let trace = v($net)
  let start = trace[0]
  meas tran settled avg trace from = {last_from} to = {seconds}
  let change = settled - start
  echo "figure $net $&change"
end
.endc
.end
