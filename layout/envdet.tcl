# drawn through layout/batch.tcl
# ENVDET_PARAMS names the parameter file, ENVDET_OUT the folder for envdet.gds and the .mag views

drc off
set root [file dirname [file dirname [file normalize [info script]]]]
set params [expr {[info exists env(ENVDET_PARAMS)] ? $env(ENVDET_PARAMS) : "$root/layout/envdet_params.tcl"}]
set out [expr {[info exists env(ENVDET_OUT)] ? $env(ENVDET_OUT) : "$root/build/gds"}]
set models "$env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice"

proc fail {message} {
    puts stderr "envdet.tcl: $message"
    exit 2
}

# parameters

proc positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$name = '$value' must be a positive number"
    }
}

proc whole {name value low high} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        fail "$name = '$value' must be a whole number from $low to $high"
    }
}

proc bins {models flavour} {
    if {![file readable $models]} {
        fail "model file $models not found"
    }
    set handle [open $models]
    set text [read $handle]
    close $handle
    set end -1
    if {[regexp -indices "\\.subckt\\s+sky130_fd_pr__${flavour}\\s" $text where]} {
        set start [lindex $where 0]
        set end [string first ".ends sky130_fd_pr__$flavour\n" $text $start]
    }
    if {$end < 0} {
        fail "flavour '$flavour' has no model in $models"
    }
    set block [string range $text $start $end]
    set found {}
    foreach chunk [lrange [split [string map {.model \x01} $block] \x01] 1 end] {
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $chunk -> value]} {
                fail "a model bin of $flavour has no $key in $models"
            }
            lappend bin [expr {$value * 1e6}]
        }
        lappend found $bin
    }
    if {$found eq {}} {
        fail "flavour '$flavour' has no model bins in $models"
    }
    return $found
}

proc in_bins {binlist length width} {
    foreach bin $binlist {
        lassign $bin lmin lmax wmin wmax
        if {$length >= $lmin - 1e-6 && $length <= $lmax + 1e-6 && $width >= $wmin - 1e-6 && $width <= $wmax + 1e-6} {
            return 1
        }
    }
    return 0
}

proc span {binlist index} {
    set values {}
    foreach bin $binlist {
        lappend values [lindex $bin $index] [lindex $bin [expr {$index + 1}]]
    }
    set values [lsort -real $values]
    return "[format %g [lindex $values 0]] to [format %g [lindex $values end]]"
}

if {![file readable $params]} {
    fail "parameter file $params not found"
}
array set stage {}
array set ref {}
if {[catch {source $params} problem]} {
    fail "parameter file $params: $problem"
}
foreach name {flavour stages w l fingers cc_w cc_l ch_w ch_l} {
    if {![info exists $name]} {
        fail "parameter file $params does not set $name"
    }
}
if {[info commands sky130::sky130_fd_pr__${flavour}_defaults] eq ""} {
    fail "flavour '$flavour' has no device generator in the kit"
}
whole stages $stages 1 8
set binlist [bins $models $flavour]

set names {}
for {set k $stages} {$k >= 1} {incr k -1} {lappend names up$k}
for {set k 1} {$k <= $stages} {incr k} {lappend names dn$k}
foreach name [array names stage] {
    if {[lsearch -exact $names $name] < 0} {
        fail "stage($name) names no stage; the stages are [join $names {, }]"
    }
}

proc checked {name size} {
    global binlist flavour
    dict for {key value} $size {positive "$key of $name" $value}
    whole "fingers of $name" [dict get $size fingers] 1 200
    if {[dict get $size fingers] % 2} {
        fail "fingers of $name = [dict get $size fingers] must be even: both outer strips of a device are its cathode"
    }
    foreach key {cc_w cc_l ch_w ch_l} {
        if {[dict get $size $key] < 2 || [dict get $size $key] > 30} {
            fail "$key of $name = [dict get $size $key] um is outside the 2 to 30 um of cap_mim_m3_1"
        }
    }
    set finger [expr {double([dict get $size w]) / [dict get $size fingers]}]
    if {![in_bins $binlist [dict get $size l] $finger]} {
        fail "$name: W/fingers = [format %g $finger] um at L = [dict get $size l] um is outside every $flavour model bin\
              (W per finger [span $binlist 2] um, L [span $binlist 0] um)"
    }
    if {$finger < 1.0 || $finger > 40} {
        fail "$name: W/fingers = [format %g $finger] um; the strap pattern takes 1 to 40 um per finger"
    }
    return $size
}

proc overridden {name base entry} {
    set size $base
    if {[catch {dict size $entry}] || [llength $entry] % 2} {
        fail "$name must be a list of names and values"
    }
    dict for {key value} $entry {
        if {![dict exists $size $key]} {
            fail "$name sets $key, which is not a size"
        }
        dict set size $key $value
    }
    return $size
}

set base [dict create w $w l $l fingers $fingers cc_w $cc_w cc_l $cc_l ch_w $ch_w ch_l $ch_l]
set sizes {}
foreach name $names {
    set size $base
    if {[info exists stage($name)]} {
        set size [overridden "stage($name)" $base $stage($name)]
    }
    dict set sizes $name [checked $name $size]
}

# single-branch references: one half each, every stage at the ref() sizes
set references {}
foreach {half polarity} {up up down dn} {
    if {![info exists ref($half)]} {
        continue
    }
    set size [checked "ref($half)" [overridden "ref($half)" $base $ref($half)]]
    set members {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend members ${polarity}${k}_ref
    }
    if {$polarity eq "up"} {
        set members [lreverse $members]
    }
    foreach name $members {
        dict set sizes $name $size
    }
    dict set references envdet_ref_$half $members
}
foreach half [array names ref] {
    if {$half ni {up down}} {
        fail "ref($half) names no reference; the references are up and down"
    }
}
source [file join $root layout ladder.tcl]

# drawing helpers, um on the 5 nm grid

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc stack {x y {top metal4}} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$top eq "metal4"} {
        rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc place {def x y {turn {}}} {
    box 0 0 0 0
    if {$turn eq ""} {
        getcell $def child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $def $turn child 0 0 parent [grid $x]um [grid $y]um
    }
}

proc generate {generator args} {
    set scratch scratch[incr ::generated]
    load $scratch -force
    box 0 0 0 0
    magic::gencell sky130::$generator dev {*}$args
    set def [lindex [cellname list children $scratch] 0]
    load $def
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area mimcap
    set capm [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    cellname delete $scratch
    return [list $def [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] $capm]
}

# diode-connected device: gates on a top strap, anode (inner strips) on an
# upper m2 band, cathode (outer strips) on a lower m2 band

proc device {flavour size} {
    set w [dict get $size w]
    set l [dict get $size l]
    set nf [dict get $size fingers]
    set finger [expr {double($w) / $nf}]
    lassign [generate sky130_fd_pr__$flavour w [grid $finger] l $l nf $nf \
        topc 1 botc 0 guard 1 full_metal 1 viagb 100] def width height
    return [dict create def $def width $width height $height finger $finger pitch [expr {$l + 0.29}] nf $nf]
}

proc wire_device {dev x0} {
    set half [expr {[dict get $dev finger] / 2.0}]
    set pitch [dict get $dev pitch]
    set nf [dict get $dev nf]
    set anode_y [expr {$half / 2.0}]
    set gate_y [expr {$half + 0.29}]
    set first [expr {$x0 - $nf * $pitch / 2.0}]
    set last [expr {$x0 + $nf * $pitch / 2.0}]
    rect metal1 [expr {$first + 0.5 * $pitch - 0.155}] [expr {$half + 0.13}] [expr {$last - 0.5 * $pitch + 0.155}] [expr {$half + 0.45}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$first + $k * $pitch}]
        set y [expr {$k % 2 ? $anode_y : -$anode_y}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        if {$k < $nf} {
            set x [expr {$x + 0.5 * $pitch}]
            rect via1 [expr {$x - 0.13}] [expr {$gate_y - 0.13}] [expr {$x + 0.13}] [expr {$gate_y + 0.13}]
        }
    }
    rect metal2 [expr {$first + 0.5 * $pitch - 0.155}] [expr {$anode_y - 0.18}] [expr {$last - 0.5 * $pitch + 0.155}] [expr {$half + 0.45}]
    rect metal2 [expr {$first - 0.13}] [expr {-$anode_y - 0.18}] [expr {$last + 0.13}] [expr {-$anode_y + 0.18}]
    return [dict create anode [list [expr {$anode_y - 0.18}] [expr {$anode_y + 0.18}]] \
                        cathode [list [expr {-$anode_y - 0.18}] [expr {-$anode_y + 0.18}]] \
                        first [expr {$first - 0.13}] last [expr {$last + 0.13}]]
}

# one stage: in on the left, out on the right, devices centred on y = 0;
# the mim generator puts a bottom-plate via3 on the right of each capacitor,
# so every top-plate route leaves on the left or from below

proc draw_stage {name polarity flavour size rows} {
    set left [device $flavour $size]
    set right [device $flavour $size]
    lassign [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $size cc_w] l [dict get $size cc_l]] cc_def - - cc_capm
    lassign [generate sky130_fd_pr__cap_mim_m3_1 w [dict get $size ch_w] l [dict get $size ch_l]] ch_def - - ch_capm
    set slot [expr {[dict get $left width] + 0.6}]
    set cap_w [expr {max([dict get $size cc_w], [dict get $size ch_w])}]
    set sw [expr {max(2 * $slot, $cap_w + 3.6)}]
    set cap_right [expr {$sw - 1.6}]
    set ch_left [expr {$cap_right - [dict get $size ch_w]}]
    set drop [expr {max($slot + 1.1, $ch_left + 0.5)}]
    if {$drop + 0.3 > $cap_right - 0.2} {
        fail "$name: ch_w = [dict get $size ch_w] um leaves no room for its top-plate route"
    }

    load envdet_$name -force
    place [dict get $left def] [expr {$slot / 2}] 0
    place [dict get $right def] [expr {1.5 * $slot}] 0
    set a [wire_device $left [expr {$slot / 2}]]
    set b [wire_device $right [expr {1.5 * $slot}]]

    # nets of the bands: left device in-mid, right device mid-out
    if {$polarity eq "up"} {
        set nets {left anode in left cathode mid right anode mid right cathode out}
    } else {
        set nets {left anode mid left cathode in right anode out right cathode mid}
    }
    set reach [dict create in 0 mid $slot out $sw]
    set low [expr {min([lindex [dict get $a cathode] 0], [lindex [dict get $b cathode] 0])}]
    set high [expr {max([lindex [dict get $a anode] 1], [lindex [dict get $b anode] 1])}]
    foreach {side band net} $nets {
        set bands [expr {$side eq "left" ? $a : $b}]
        lassign [dict get $bands $band] y1 y2
        set x [dict get $reach $net]
        rect metal2 [expr {min($x, [dict get $bands first])}] $y1 [expr {max($x, [dict get $bands last])}] $y2
    }

    # vbulk along the guard rings' bottom metal
    set bottom [expr {-[dict get $left height] / 2}]
    rect metal1 0 [expr {$bottom - 0.115}] $sw [expr {$bottom + 0.115}]

    # stacks above the deep n-well ring
    set stack_y [dict get $rows stack]
    rect metal2 -0.15 $low 0.15 $high
    rect metal2 [expr {$slot - 0.15}] $low [expr {$slot + 0.15}] [expr {$stack_y + 0.25}]
    rect metal2 [expr {$sw - 0.15}] $low [expr {$sw + 0.15}] [expr {$stack_y + 0.25}]
    rect metal2 $drop [expr {$stack_y - 0.25}] [expr {$sw + 0.15}] [expr {$stack_y + 0.25}]
    stack $slot $stack_y
    stack $drop $stack_y

    # capacitor rows: ch on the vss rail, cc under the rf rail
    set vss_y [dict get $rows vss]
    rect metal3 0 $vss_y $sw [expr {$vss_y + 1.0}]
    set ch_bottom [expr {$vss_y + 1.1}]
    set ch_top [expr {$ch_bottom + [dict get $size ch_l]}]
    lassign $ch_capm x1 y1 x2 y2
    place $ch_def [expr {$cap_right - $x2}] [expr {$ch_bottom - $y1}]
    set cc_bottom [expr {$ch_top + 1.8}]
    set cc_top [expr {$cc_bottom + [dict get $size cc_l]}]
    lassign $cc_capm x1 y1 x2 y2
    place $cc_def [expr {$cap_right - $x2}] [expr {$cc_bottom - $y1}]
    rect metal3 0 [expr {$cc_top + 0.1}] $sw [expr {$cc_top + 1.1}]

    # top plates: ch straight down to its stack, cc down the left column to mid
    rect metal4 [expr {$drop - 0.3}] [expr {$stack_y - 0.25}] [expr {$drop + 0.3}] [expr {$ch_bottom + 1.0}]
    set cc_mid [expr {($cc_bottom + $cc_top) / 2}]
    set cc_left [expr {$cap_right - [dict get $size cc_w]}]
    rect metal4 0.6 [expr {$cc_mid - 0.3}] [expr {$cc_left + 1.0}] [expr {$cc_mid + 0.3}]
    rect metal4 0.6 [expr {$stack_y - 0.25}] 1.2 [expr {$cc_mid + 0.3}]
    rect metal4 0.6 [expr {$stack_y - 0.25}] [expr {$slot + 0.25}] [expr {$stack_y + 0.25}]
    save envdet_$name
    return [dict create width $sw height [dict get $left height] rf [expr {$cc_top + 1.1}]]
}

# rows shared by the stages of a block

proc rows_of {names sizes} {
    set half 0
    foreach name $names {
        set size [dict get $sizes $name]
        set finger [expr {[dict get $size w] / double([dict get $size fingers])}]
        set half [expr {max($half, $finger / 2.0 + 0.64)}]
    }
    return [dict create stack [expr {$half + 4.3}] vss [expr {$half + 5.6}]]
}

# a block's stages in a row, upper half flipped, on one p-well in a deep n-well ringed on vdd,
# with a substrate tap on vss below

proc frame {cell names drawn rows} {
    load $cell -force
    set x 0
    set top 0
    set ports {}
    foreach name $names {
        set sw [dict get $drawn $name width]
        if {[string match up* $name]} {
            place envdet_$name [expr {$x + $sw}] 0 h
        } else {
            place envdet_$name $x 0
        }
        dict set ports $name [list $x [expr {$x + $sw}]]
        set top [expr {max($top, [dict get $drawn $name rf])}]
        set x [expr {$x + $sw}]
    }
    set total $x
    set device_half 0
    foreach name $names {
        set device_half [expr {max($device_half, [dict get $drawn $name height] / 2.0)}]
    }

    # vbulk rail under the lowest guard ring, a drop from every higher one
    set rail [expr {-$device_half}]
    rect metal1 0 [expr {$rail - 0.115}] $total [expr {$rail + 0.115}]
    foreach name $names {
        lassign [dict get $ports $name] x1 x2
        set bottom [expr {-[dict get $drawn $name height] / 2.0}]
        if {$bottom - $rail <= 1.0} {
            rect metal1 $x1 [expr {$rail - 0.115}] $x2 [expr {$bottom + 0.115}]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            rect metal1 [expr {$middle - 0.15}] [expr {$rail - 0.115}] [expr {$middle + 0.15}] [expr {$bottom + 0.115}]
        }
    }

    # deep n-well with its n-well ring on vdd, p-well inside on vbulk
    set inner [list -0.8 [expr {-$device_half - 0.8}] [expr {$total + 0.8}] [expr {$device_half + 0.8}]]
    lassign $inner ix1 iy1 ix2 iy2
    rect pwell $ix1 $iy1 $ix2 $iy2
    ring nwell [expr {$ix1 - 2.0}] [expr {$iy1 - 2.0}] [expr {$ix2 + 2.0}] [expr {$iy2 + 2.0}] 2.0
    rect dnwell [expr {$ix1 - 1.5}] [expr {$iy1 - 1.5}] [expr {$ix2 + 1.5}] [expr {$iy2 + 1.5}]
    set c 1.0
    ring nsd [expr {$ix1 - $c - 0.3}] [expr {$iy1 - $c - 0.3}] [expr {$ix2 + $c + 0.3}] [expr {$iy2 + $c + 0.3}] 0.6
    ring nsc [expr {$ix1 - $c - 0.085}] [expr {$iy1 - $c - 0.085}] [expr {$ix2 + $c + 0.085}] [expr {$iy2 + $c + 0.085}] 0.17
    ring locali [expr {$ix1 - $c - 0.17}] [expr {$iy1 - $c - 0.17}] [expr {$ix2 + $c + 0.17}] [expr {$iy2 + $c + 0.17}] 0.34
    ring mcon [expr {$ix1 - $c - 0.085}] [expr {$iy1 - $c - 0.085}] [expr {$ix2 + $c + 0.085}] [expr {$iy2 + $c + 0.085}] 0.17
    ring metal1 [expr {$ix1 - $c - 0.17}] [expr {$iy1 - $c - 0.17}] [expr {$ix2 + $c + 0.17}] [expr {$iy2 + $c + 0.17}] 0.34

    # substrate tap on vss below the ring, tied up the left side to the vss rail
    set tap_y [expr {$iy1 - 2.0 - 1.2}]
    set tap_x1 [expr {$ix1 - 4.0}]
    set tap_x2 [expr {$ix2 + 2.0}]
    rect psd $tap_x1 [expr {$tap_y - 0.3}] $tap_x2 [expr {$tap_y + 0.3}]
    rect psc [expr {$tap_x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$tap_y + 0.085}]
    rect locali [expr {$tap_x1 + 0.12}] [expr {$tap_y - 0.17}] [expr {$tap_x2 - 0.12}] [expr {$tap_y + 0.17}]
    rect mcon [expr {$tap_x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$tap_y + 0.085}]
    rect metal1 [expr {$tap_x1 + 0.12}] [expr {$tap_y - 0.17}] [expr {$tap_x2 - 0.12}] [expr {$tap_y + 0.17}]
    set rail_x [expr {$tap_x1 + 0.6}]
    rect metal1 [expr {$rail_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$rail_x + 0.3}] [expr {$tap_y + 0.3}]
    rect via1 [expr {$rail_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$rail_x + 0.2}] [expr {$tap_y + 0.2}]
    stack $rail_x $tap_y metal3
    set vss_y [dict get $rows vss]
    rect metal3 [expr {$rail_x - 0.3}] [expr {$tap_y - 0.25}] [expr {$rail_x + 0.3}] [expr {$vss_y + 1.0}]
    rect metal3 [expr {$rail_x - 0.3}] $vss_y 0 [expr {$vss_y + 1.0}]
    return [dict create total $total top $top ports $ports device_half $device_half rail $rail \
        ix1 $ix1 iy1 $iy1 ix2 $ix2 iy2 $iy2 c $c tap_y $tap_y rail_x $rail_x vss_y $vss_y]
}

# ports on metal
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# magic reads any stale view of a cell it finds beside it, so views start empty
file mkdir $out
file delete -force $out/mag
file mkdir $out/mag
cd $out/mag
set drawn {}
set stages_width 0
set rows [rows_of $names $sizes]
foreach name $names {
    dict set drawn $name [draw_stage $name [string range $name 0 1] $flavour [dict get $sizes $name] $rows]
    set stages_width [expr {$stages_width + [dict get $drawn $name width]}]
}
set ladder [draw_ladder $ladder_devices [dict create w $ladder_w l $ladder_l fingers $ladder_fingers] [expr {$stages_width + 5.6}]]

# the references: output at the far end from vcm
dict for {cell members} $references {
    set own_rows [rows_of $members $sizes]
    foreach name $members {
        dict set drawn $name [draw_stage $name [string range $name 0 1] $flavour [dict get $sizes $name] $own_rows]
    }
    set f [frame $cell $members $drawn $own_rows]
    set total [dict get $f total]
    set device_half [dict get $f device_half]
    set out_x [expr {[string match up* [lindex $members 0]] ? 0 : $total}]
    set vcm_x [expr {$total - $out_x}]
    pin out metal2 [expr {$out_x - 0.15}] -0.3 [expr {$out_x + 0.15}] 0.3
    pin vcm metal2 [expr {$vcm_x - 0.15}] -0.3 [expr {$vcm_x + 0.15}] 0.3
    pin rf metal3 [expr {$total / 2 - 1.0}] [expr {[dict get $f top] - 0.9}] [expr {$total / 2 + 1.0}] [expr {[dict get $f top] - 0.1}]
    set rail_x [dict get $f rail_x]
    set vss_y [dict get $f vss_y]
    pin vss metal3 [expr {$rail_x - 0.3}] [expr {$vss_y - 2.0}] [expr {$rail_x + 0.3}] [expr {$vss_y - 1.0}]
    pin vbulk metal1 1.0 [expr {-$device_half - 0.115}] 2.0 [expr {-$device_half + 0.115}]
    set ring_top [expr {[dict get $f iy2] + [dict get $f c]}]
    pin vdd metal1 [expr {$total / 2 - 1.0}] [expr {$ring_top - 0.17}] [expr {$total / 2 + 1.0}] [expr {$ring_top + 0.17}]
    select top cell
    save $cell
    gds write ../$cell.gds
    puts "$cell: [format %.2f $total] um of stages, written to $out/$cell.gds"
}

set f [frame envdet $names $drawn $rows]
dict with f {}
set inner [list $ix1 $iy1 $ix2 $iy2]

# ladder below the tap strip: vss rail straps, vdd to the ring, vbulk to the rail
set ladder_x $ix1
set ladder_y [expr {$tap_y - 1.3 - [dict get $ladder top]}]
place envdet_ladder $ladder_x $ladder_y
set vss_top [expr {$ladder_y + [dict get $ladder rail]}]
foreach x [dict get $ladder straps] {
    rect metal1 [expr {$ladder_x + $x}] $vss_top [expr {$ladder_x + $x + 1.0}] $tap_y
}
set vdd_x [expr {$ladder_x + [dict get $ladder vdd]}]
set ring_y [expr {$iy1 - $c}]
vline metal2 $vdd_x $ladder_y $ring_y 0.6
via1 $vdd_x $ladder_y
# a ladder wider than the stages reaches the ring's corner and the rail's end
set ring_x [expr {min($vdd_x, $ix2 + $c)}]
if {$ring_x < $vdd_x} {
    hline metal2 $ring_x $vdd_x $ring_y 0.6
}
via1 $ring_x $ring_y
lassign [dict get $ladder vbulk] x y
set vbulk_x [expr {$ladder_x + $x}]
set bulk_x [expr {min($vbulk_x, $total - 0.5)}]
vline metal3 $vbulk_x [expr {$ladder_y + $y}] $rail 0.3
if {$bulk_x < $vbulk_x} {
    hline metal3 $bulk_x $vbulk_x $rail 0.3
    rect metal3 [expr {$vbulk_x - 0.15}] [expr {$rail - 0.15}] [expr {$vbulk_x + 0.15}] [expr {$rail + 0.15}]
}
stack $bulk_x $rail metal3
via1 $bulk_x $rail

set middle [lindex [dict get $ports dn1] 0]
pin outp metal2 -0.15 -0.3 0.15 0.3
pin outn metal2 [expr {$total - 0.15}] -0.3 [expr {$total + 0.15}] 0.3
pin vcm metal2 [expr {$middle - 0.15}] -0.3 [expr {$middle + 0.15}] 0.3
pin rf metal3 [expr {$total / 2 - 1.0}] [expr {$top - 0.9}] [expr {$total / 2 + 1.0}] [expr {$top - 0.1}]
pin vss metal3 [expr {$rail_x - 0.3}] [expr {$vss_y - 2.0}] [expr {$rail_x + 0.3}] [expr {$vss_y - 1.0}]
pin vbulk metal1 1.0 [expr {-$device_half - 0.115}] 2.0 [expr {-$device_half + 0.115}]
pin vdd metal1 [expr {$total / 2 - 1.0}] [expr {$iy2 + $c - 0.17}] [expr {$total / 2 + 1.0}] [expr {$iy2 + $c + 0.17}]
dict for {bit end} [dict get $ladder code] {
    lassign $end x y
    pin code\[$bit\] metal2 [expr {$ladder_x + $x}] [expr {$ladder_y + $y - 0.16}] [expr {$ladder_x + $x + 1.0}] [expr {$ladder_y + $y + 0.16}]
}

select top cell
save envdet
writeall force
gds write ../envdet.gds
set ladder_width [expr {[dict get $ladder right] - [dict get $ladder left]}]
set ladder_height [expr {[dict get $ladder top] - [dict get $ladder bottom]}]
puts "envdet: [format %.2f [expr {$total}]] um of stages, ladder [format %.1f $ladder_width] x [format %.1f $ladder_height] um\
      ([dict get $ladder columns] x [dict get $ladder rows] devices, [dict get $ladder tracks] tracks), written to $out/envdet.gds"

