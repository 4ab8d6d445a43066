*ng_script
* the trim search, shared by the trim and conversion benches: $hi is the trimmed code, $bw_max the
* bandwidth at code 15 and $bw_trim at the trimmed code; iop and ion drive the outputs, trim_hz is the target,
* and $benches names the folder of codes.ctl, because a sourced script cannot read $ROOT; a sourced
* meas fails on spaces around its equals signs

* bandwidth of a code: the lower of the two outputs' -3 dB points, swept in full at code 15 and at the
* trimmed code
set code = 15
set lo = -1
set hi = 15
set full = 1
while $full = 1
  source $benches/codes.ctl
  alter @iop[acmag] = 1
  alter @ion[acmag] = 0
  ac dec 40 0.1 3k
  let target = vdb(outp)[0] - 3.0103
  meas ac f3p when vdb(outp)=$&target fall=1
  set fp = "$&f3p"
  alter @iop[acmag] = 0
  alter @ion[acmag] = 1
  ac dec 40 0.1 3k
  let target = vdb(outn)[0] - 3.0103
  meas ac f3n when vdb(outn)=$&target fall=1
  set fn = "$&f3n"
  set bw = $fp
  if $fn < $fp
    set bw = $fn
  end
  echo "code $code: outp $fp Hz, outn $fn Hz"
  set bw_trim = $bw
  set full = 0
  if $code = 15
    set bw_max = $bw
    if $bw < $&trim_hz
      set lo = 15
    end

    * bisection on two points an output: a code meets when |Z| at trim_hz is at least 1/sqrt(2) of |Z|
    * at 1 mHz, which holds while |Z| falls with frequency (the sweep at code 15 shows it). ngspice's
    * ac lin 2 returns its first point alone, so lin 3 is run and its middle point is unused.
    while $hi - $lo > 1
      let middle = floor(($lo + $hi) / 2)
      set code = "$&middle"
      source $benches/codes.ctl
      alter @iop[acmag] = 1
      alter @ion[acmag] = 0
      ac lin 3 1m $&trim_hz
      let ratio = vm(outp)[2] / vm(outp)[0]
      set gp = "$&ratio"
      set gn = "not read"
      let short = ratio lt 1 / sqrt(2)
      set short = "$&short"
      if $short = 0
        alter @iop[acmag] = 0
        alter @ion[acmag] = 1
        ac lin 3 1m $&trim_hz
        let ratio = vm(outn)[2] / vm(outn)[0]
        set gn = "$&ratio"
        let short = ratio lt 1 / sqrt(2)
        set short = "$&short"
      end
      echo "code $code: |Z($&trim_hz Hz)|/|Z(1 mHz)| outp $gp, outn $gn"
      if $short = 1
        set lo = $code
      else
        set hi = $code
      end
    end
    if $hi < 15
      set code = $hi
      set full = 1
    end
  end
end
