*ng_script
* vnoise (uV rms): 4kT Re(Z) of the differential output, 1 A into outp and out of outn (times sense), integrated
* by trapezoids from 0.1 Hz to 10 kHz at $kelvin; 20 points a decade read an RC within 0.2 %. vnoise stays 0
* when the sweep fails.

alter @vrf[acmag] = 0
let drive = sense
alter @iop[acmag] = $&drive
let drive = -sense
alter @ion[acmag] = $&drive
set before = $curplot
ac dec 20 0.1 10k
strcmp new_plot $curplot $before
set vnoise = 0
if $new_plot <> 0
  * the band is checked because ngspice sweeps a default band on a bad ac line, and an aborted sweep leaves
  * the points that it reached
  let first = real(frequency[0])
  let last = real(frequency[length(frequency) - 1])
  if abs(first / 0.1 - 1) < 1e-6 and abs(last / 10k - 1) < 1e-6
    let density = 4 * 1.380649e-23 * $kelvin * real(v(outp, outn)) / sense
    let power = integ(density)
    let power = power[length(power) - 1]
    if power > 0
      let value = 1e6 * sqrt(power)
      set vnoise = "$&value"
    end
  end
end
