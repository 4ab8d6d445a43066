*ng_script
* ngspice runs this file as commands only while its first line is *ng_script. Without that line,
* source loads the file as a new circuit, and the alters then miss the bench's sources.

* vc3 to vc0 from $code, at the levels of the vector supply
let b3 = floor($code / 8)
let b2 = floor($code / 4) - 2 * b3
let b1 = floor($code / 2) - 2 * floor($code / 4)
let b0 = $code - 2 * floor($code / 2)
let level = b3 * supply
alter vc3 dc = $&level
let level = b2 * supply
alter vc2 dc = $&level
let level = b1 * supply
alter vc1 dc = $&level
let level = b0 * supply
alter vc0 dc = $&level
