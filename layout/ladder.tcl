# sourced by envdet.tcl once the detector sizes are checked; draws envdet_ladder

# ladder sizes

foreach name {ladder_devices ladder_w ladder_l ladder_fingers} {
    if {![info exists $name]} {
        fail "parameter file $params does not set $name"
    }
}
# the mux tree reads t[0] to t[15], so the stack needs 16 devices at least
whole ladder_devices $ladder_devices 16 64
positive ladder_w $ladder_w
positive ladder_l $ladder_l
whole ladder_fingers $ladder_fingers 2 200
if {$ladder_fingers % 2} {
    fail "ladder_fingers = '$ladder_fingers' must be even: both outer strips are sources, tied to the guard ring"
}
set ladder_bins [bins $models nfet_01v8_lvt]
set ladder_finger [expr {double($ladder_w) / $ladder_fingers}]
if {![in_bins $ladder_bins $ladder_l $ladder_finger]} {
    fail "ladder: ladder_w/ladder_fingers = [format %g $ladder_finger] um at ladder_l = $ladder_l um is outside every\
          nfet_01v8_lvt model bin (W per finger [span $ladder_bins 2] um, L [span $ladder_bins 0] um)"
}
if {$ladder_finger < 1.0 || $ladder_finger > 40} {
    fail "ladder: ladder_w/ladder_fingers = [format %g $ladder_finger] um; the strap pattern takes 1 to 40 um per finger"
}

# mux and inverter devices as drawn in the schematic: flavour, w, l
set mux_n {nfet_01v8_lvt 2 1}
set mux_p {pfet_01v8_lvt 1 0.35}
set inv_n {nfet_01v8 0.42 1}
set inv_p {pfet_01v8 0.42 1}

# bbox of one layer of a cell in um, {} when the cell has none
proc extent {def layer} {
    load $def
    select top cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set found [lmap value [select bbox] {expr {$value * 0.005}}]
    select clear
    if {[lindex $found 2] - [lindex $found 0] < 0.01} {
        return {}
    }
    return $found
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc hline {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# one-finger device with its gate contact on one side and its guard ring's
# metal on the other; places are from the device's origin
proc small {spec side} {
    lassign $spec flavour w l
    if {$side eq "top"} {
        set contacts {topc 1 botc 0 viagb 100}
    } else {
        set contacts {topc 0 botc 1 viagt 100}
    }
    lassign [generate sky130_fd_pr__$flavour w $w l $l nf 1 guard 1 full_metal 1 {*}$contacts] def
    lassign [extent $def [string index $flavour 0]diffc] sx1 sy1 sx2 sy2
    lassign [extent $def polycont] gx1 gy1 gx2 gy2
    set well [extent $def [expr {[string index $flavour 0] eq "n" ? "pwell" : "nwell"}]]
    load $def
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    return [dict create def $def left [expr {$sx1 + 0.085}] right [expr {$sx2 - 0.085}] \
        low [expr {$sy1 - 0.06}] high [expr {$sy2 + 0.06}] mid [expr {($sy1 + $sy2) / 2.0}] \
        gate [expr {($gy1 + $gy2) / 2.0}] gate_low [expr {$gy1 - 0.03}] gate_high [expr {$gy2 + 0.03}] \
        ring_low [expr {$y1 * 0.005}] ring_high [expr {$y2 * 0.005}] well $well]
}

# stack device: diode-connected, drain and gates on the anode band, source and
# guard ring on the cathode band

proc draw_rung {size} {
    set dev [device nfet_01v8_lvt $size]
    set island [extent [dict get $dev def] pwell]
    load envdet_rung -force
    place [dict get $dev def] 0 0
    set bands [wire_device $dev 0]
    set pitch [dict get $dev pitch]
    set nf [dict get $dev nf]
    set first [expr {[dict get $bands first] + 0.13}]
    set bottom [expr {-[dict get $dev height] / 2.0}]
    lassign [dict get $bands cathode] c1 c2

    # body on the source: outer strips down to the guard ring's bottom metal
    for {set k 0} {$k <= $nf} {incr k 2} {
        vline metal1 [expr {$first + $k * $pitch}] $bottom $c2 0.23
    }
    save envdet_rung

    lassign [dict get $bands anode] a1 a2
    set half [expr {[dict get $dev finger] / 2.0}]
    return [dict create island $island link [expr {$first + 2 * round($nf / 4.0) * $pitch}] \
        anode [list [expr {$first + 0.5 * $pitch - 0.155}] $a1 [expr {$first + ($nf - 0.5) * $pitch + 0.155}] [expr {$half + 0.45}]] \
        cathode [list [dict get $bands first] $c1 [dict get $bands last] $c2]]
}

# mux: left column a to y (nfet gate sb, pfet gate s), right column y to b
# (nfet gate s, pfet gate sb); gates are wired by the row, which owns the tracks

proc draw_mux {n p yn yp} {
    set x2 2.6
    set dx 0.75
    load envdet_mux -force
    foreach x [list 0 $x2] {
        place [dict get $n def] $x $yn
        place [dict get $p def] [expr {$x + $dx}] $yp
    }
    set xa -1.4
    set xb [expr {$x2 + 1.55}]
    set ny [expr {$yn + [dict get $n mid]}]
    set py [expr {$yp + [dict get $p mid]}]
    set nl [dict get $n left]
    set nr [dict get $n right]
    set pl [expr {$dx + [dict get $p left]}]
    set pr [expr {$dx + [dict get $p right]}]

    # stubs at mid strip, columns up the side and between
    hline metal1 $xa $nl $ny 0.23
    hline metal1 $nr [expr {$x2 + $nl}] $ny 0.23
    hline metal1 [expr {$x2 + $nr}] $xb $ny 0.23
    hline metal1 $xa $pl $py 0.23
    hline metal1 $pr [expr {$x2 + $pl}] $py 0.23
    hline metal1 [expr {$x2 + $pr}] $xb $py 0.23
    set xy [expr {$x2 / 2.0}]
    foreach x [list $xa $xy $xb] {
        vline metal1 $x $py $ny 0.23
    }

    save envdet_mux
    set pins [dict create a -0.7 y 2.2 b $xb]
    return [dict create pins $pins pin_y $py a $xa a_top $ny \
        gates [list [list -0.2 n sb] [list $dx p s] [list [expr {$x2 - 0.2}] n s] [list [expr {$x2 + $dx}] p sb]]]
}

# inverter: input up the gate column, output up the right side, sources to the rails

proc draw_inv {n p yn yp} {
    load envdet_inv -force
    place [dict get $n def] 0 $yn
    place [dict get $p def] 0 $yp
    set xo 1.55
    vline metal1 0 [expr {$yp + [dict get $p gate]}] [expr {$yn + [dict get $n gate]}] 0.23
    set ny [expr {$yn + [dict get $n mid]}]
    set py [expr {$yp + [dict get $p mid]}]
    hline metal1 [dict get $n right] $xo $ny 0.23
    hline metal1 [dict get $p right] $xo $py 0.23
    vline metal1 $xo $py $ny 0.23
    vline metal1 [dict get $n left] [expr {$yn + [dict get $n mid]}] [expr {$yn + [dict get $n ring_high]}] 0.23
    vline metal1 [dict get $p left] [expr {$yp + [dict get $p ring_low]}] [expr {$yp + [dict get $p mid]}] 0.23
    save envdet_inv
    return [dict create in 0 out $xo]
}

# the ladder cell: mux row on top (vdd rail at y = 0), routing channel, stack below

proc draw_ladder {devices size width} {
    set mux_n [small $::mux_n bottom]
    set mux_p [small $::mux_p top]
    set inv_n [small $::inv_n bottom]
    set inv_p [small $::inv_p top]
    set rung [draw_rung $size]

    # row: pfet rings on the vdd rail at y = 0, nfet rings on the vss rail at y = rail
    set tracks 8
    set pad_top [expr {max(-[dict get $mux_p ring_low] + [dict get $mux_p gate_high], \
                           -[dict get $inv_p ring_low] + [dict get $inv_p gate_high])}]
    set first [expr {$pad_top + 0.5}]
    set last [expr {$first + ($tracks - 1) * 0.8}]
    set rail [expr {$last + 0.5 + max([dict get $mux_n ring_high] - [dict get $mux_n gate_low], \
                                      [dict get $inv_n ring_high] - [dict get $inv_n gate_low])}]
    set mux [draw_mux $mux_n $mux_p [expr {$rail - [dict get $mux_n ring_high]}] [expr {-[dict get $mux_p ring_low]}]]
    set inv [draw_inv $inv_n $inv_p [expr {$rail - [dict get $inv_n ring_high]}] [expr {-[dict get $inv_p ring_low]}]]

    # stack: columns up and down in turn, t[0] at the top left
    lassign [dict get $rung island] ix1 iy1 ix2 iy2
    set iw [expr {$ix2 - $ix1}]
    set ih [expr {$iy2 - $iy1}]
    set gap 1.2
    set px [expr {$iw + $gap}]
    set py [expr {$ih + $gap}]
    set columns [expr {max(1, int(($width - 5.6 + $gap) / $px))}]
    set rows [expr {int(ceil(double($devices) / $columns))}]
    set columns [expr {int(ceil(double($devices) / $rows))}]
    set inner_right [expr {1.6 + $columns * $iw + ($columns - 1) * $gap}]
    lassign [dict get $rung anode] ax1 ay1 ax2 ay2
    lassign [dict get $rung cathode] cx1 cy1 cx2 cy2
    set link [dict get $rung link]

    # row places: muxes in tree order, inverters at the right
    set pitch 6.2
    set x0 4.0
    set places {}
    set pins {}
    for {set level 0} {$level < 4} {incr level} {
        for {set j 0} {$j < (8 >> $level)} {incr j} {
            set x [expr {$x0 + ((2 << $level) * $j + (1 << $level) - 1) * $pitch}]
            dict set places $level,$j $x
            dict for {pin offset} [dict get $mux pins] {
                dict set pins $level,$j,$pin [expr {$x + $offset}]
            }
        }
    }
    set inv_x [expr {$x0 + 15 * $pitch + 0.6}]
    set row_left [expr {$x0 - 3.0}]
    set row_right [expr {$inv_x + 3 * 3.4 + 2.0}]
    set rail_right [expr {$row_right + 2.0}]
    set pin_y [dict get $mux pin_y]

    # taps t[0] to t[15] leave their cathode bands on metal4, apart within a column
    set taps {}
    for {set k 0} {$k < 16} {incr k} {
        set c [expr {$k / $rows}]
        set x [expr {0.8 + $c * $px - $ix1}]
        set target [dict get $pins 0,[expr {$k / 2}],[expr {$k % 2 ? "b" : "a"}]]
        set best {}
        for {set tx [expr {$x + $cx1 + 0.5}]} {$tx <= $x + $cx2 - 0.5} {set tx [expr {$tx + 0.05}]} {
            # a tap's stack clears the column's metal2 link
            set clear [expr {abs($tx - ($x + $link)) >= 0.75}]
            dict for {other tap} $taps {
                if {[lindex $tap 0] == $c && abs($tx - [lindex $tap 1]) < 1.0} {
                    set clear 0
                    break
                }
            }
            if {$clear && ($best eq {} || abs($tx - $target) < abs($best - $target))} {
                set best $tx
            }
        }
        if {$best eq {}} {
            fail "ladder: no room for the tap t\[$k\] on the stack"
        }
        dict set taps $k [list $c [grid $best] $target]
    }

    # channel nets, packed left edge first onto metal3 tracks under the row
    set nets {}
    dict for {k tap} $taps {
        lassign $tap c tx target
        lappend nets [list [list $tx tap $k] [list $target pin]]
    }
    for {set level 1} {$level < 4} {incr level} {
        for {set j 0} {$j < (8 >> $level)} {incr j} {
            foreach {pin from} [list a [expr {2 * $j}] b [expr {2 * $j + 1}]] {
                lappend nets [list [list [dict get $pins [expr {$level - 1}],$from,y] pin] \
                                   [list [dict get $pins $level,$j,$pin] pin]]
            }
        }
    }
    set spans {}
    foreach net $nets {
        set xs [lmap point $net {lindex $point 0}]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    set ends {}
    set routes {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span low high net
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 1.0 < $low} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $high
        } else {
            lset ends $track $high
        }
        lappend routes [list [expr {-1.0 - $track * 0.9}] $low $high $net]
    }
    set lowest [expr {-1.0 - ([llength $ends] - 1) * 0.9}]

    # the stack's deep n-well keeps 4.5 um from the row's n-well, and its tap ring clears the tracks
    set nwell_low [expr {min(-[dict get $mux_p ring_low] + [lindex [dict get $mux_p well] 1], \
                             -[dict get $inv_p ring_low] + [lindex [dict get $inv_p well] 1])}]
    set inner_top [expr {min($nwell_low - 4.5 - 1.5 - 0.5, $lowest - 1.75)}]
    set inner_bottom [expr {$inner_top - 1.6 - $rows * $ih - ($rows - 1) * $gap}]
    set slots {}
    for {set k 0} {$k < $devices} {incr k} {
        set c [expr {$k / $rows}]
        set r [expr {$c % 2 ? $rows - 1 - $k % $rows : $k % $rows}]
        set x [expr {0.8 + $c * $px - $ix1}]
        set y [expr {$inner_top - 0.8 - $r * $py - $iy2}]
        lappend slots [list $c $r $x $y [expr {$c % 2 == 0}]]
    }

    load envdet_ladder -force
    box 0 0 0 0

    # mux row
    set code_y {}
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set code_y s$bit [expr {$first + 2 * $bit * 0.8}]
        dict set code_y sb$bit [expr {$first + (2 * $bit + 1) * 0.8}]
    }
    set well_high [expr {max(-[dict get $mux_p ring_low] + [lindex [dict get $mux_p well] 3], \
                             -[dict get $inv_p ring_low] + [lindex [dict get $inv_p well] 3])}]
    rect nwell $row_left $nwell_low $row_right $well_high
    rect metal1 $row_left -0.4 $rail_right 0.115
    rect metal1 $row_left [expr {$rail - 0.115}] $rail_right [expr {$rail + 0.4}]
    dict for {key y} $code_y {
        hline metal2 [expr {$row_left - 0.5}] $row_right $y 0.32
    }
    dict for {place x} $places {
        lassign [split $place ,] level j
        place envdet_mux $x 0
        foreach gate [dict get $mux gates] {
            lassign $gate gx side net
            set ty [dict get $code_y $net$level]
            if {$side eq "n"} {
                set from [expr {$rail - [dict get $mux_n ring_high] + [dict get $mux_n gate]}]
            } else {
                set from [expr {-[dict get $mux_p ring_low] + [dict get $mux_p gate]}]
            }
            vline metal1 [expr {$x + $gx}] $from $ty 0.23
            via1 [expr {$x + $gx}] $ty
        }
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$inv_x + (3 - $bit) * 3.4}]
        place envdet_inv $x 0
        via1 [expr {$x + [dict get $inv in]}] [dict get $code_y s$bit]
        via1 [expr {$x + [dict get $inv out]}] [dict get $code_y sb$bit]
    }

    # t[0] is vss: tie that pin to the rail
    set xa [expr {[dict get $places 0,0] + [dict get $mux a]}]
    vline metal1 $xa [dict get $mux a_top] $rail 0.23

    # stack wells: n-well on vdd between the p-well islands, tap ring around
    set right $inner_right
    rect nwell -2.0 [expr {$inner_bottom - 2.0}] [expr {$right + 2.0}] [expr {$inner_top + 2.0}]
    rect dnwell -1.5 [expr {$inner_bottom - 1.5}] [expr {$right + 1.5}] [expr {$inner_top + 1.5}]
    foreach slot $slots {
        lassign $slot c r x y
        rect pwell [expr {$x + $ix1}] [expr {$y + $iy1}] [expr {$x + $ix2}] [expr {$y + $iy2}]
    }
    set inset 1.0
    ring nsd [expr {-$inset - 0.3}] [expr {$inner_bottom - $inset - 0.3}] [expr {$right + $inset + 0.3}] [expr {$inner_top + $inset + 0.3}] 0.6
    ring nsc [expr {-$inset - 0.085}] [expr {$inner_bottom - $inset - 0.085}] [expr {$right + $inset + 0.085}] [expr {$inner_top + $inset + 0.085}] 0.17
    ring locali [expr {-$inset - 0.17}] [expr {$inner_bottom - $inset - 0.17}] [expr {$right + $inset + 0.17}] [expr {$inner_top + $inset + 0.17}] 0.34
    ring mcon [expr {-$inset - 0.085}] [expr {$inner_bottom - $inset - 0.085}] [expr {$right + $inset + 0.085}] [expr {$inner_top + $inset + 0.085}] 0.17
    ring metal1 [expr {-$inset - 0.17}] [expr {$inner_bottom - $inset - 0.17}] [expr {$right + $inset + 0.17}] [expr {$inner_top + $inset + 0.17}] 0.34

    # stack devices and their links on metal2, on a source strip near the middle
    set k 0
    foreach slot $slots {
        lassign $slot c r x y flip
        if {$flip} {
            place envdet_rung $x $y v
        } else {
            place envdet_rung $x $y
        }
        set sign [expr {$flip ? -1 : 1}]
        if {$k == $devices - 1} {
            # vdd on the last drain: through the empty slots to the tap ring
            set to [expr {$flip ? $inner_bottom - $inset : $inner_top + $inset}]
            vline metal2 [expr {$x + $link}] [expr {$y + $sign * ($ay1 + $ay2) / 2.0}] $to 0.6
            via1 [expr {$x + $link}] $to
        } else {
            lassign [lindex $slots [expr {$k + 1}]] nc nr nx ny nflip
            if {$nc == $c} {
                set from [expr {$y + $sign * ($ay1 + $ay2) / 2.0}]
                set to [expr {$ny + $sign * ($cy1 + $cy2) / 2.0}]
                vline metal2 [expr {$x + $link}] $from $to 0.6
            } else {
                set band [expr {$flip ? $cy1 : -$cy2}]
                rect metal2 [expr {$x + $ax2 - 0.3}] [expr {$y + $band}] [expr {$nx + $cx1 + 0.3}] [expr {$y + $band + $cy2 - $cy1}]
            }
        }
        incr k
    }

    # channel: metal4 up from the taps, metal2 down from the row pins, metal3 across;
    # no via at a track needs a pad on a layer that the other side runs on
    dict for {pin x} $pins {
        via1 $x $pin_y
    }
    stack [dict get $pins 3,0,y] $pin_y metal3
    foreach route $routes {
        lassign $route ty low high net
        hline metal3 [expr {$low - 0.25}] [expr {$high + 0.25}] $ty 0.5
        foreach point $net {
            lassign $point x kind k
            if {$kind eq "tap"} {
                lassign [lindex $slots $k] c r sx sy flip
                set band [expr {$sy + ($flip ? -1 : 1) * ($cy1 + $cy2) / 2.0}]
                stack $x $band
                vline metal4 $x $band $ty 0.3
                via3 $x $ty
            } else {
                vline metal2 $x $pin_y $ty 0.3
                stack $x $ty metal3
            }
        }
    }

    # vdd from the row down to the stack's tap ring
    rect metal1 $row_left [expr {$inner_top + $inset - 0.17}] [expr {$row_left + 1.0}] 0.115
    save envdet_ladder

    return [dict create left -2.0 right [expr {$right + 2.0}] bottom [expr {$inner_bottom - 2.0}] top [expr {$rail + 0.4}] \
        rail $rail straps [list $row_left [expr {$row_right - 1.0}]] vbulk [list [dict get $pins 3,0,y] $pin_y] vdd [expr {$row_right + 1.0}] \
        code [dict create {*}[concat {*}[lmap bit {0 1 2 3} {list $bit [list [expr {$row_left - 0.5}] [dict get $code_y s$bit]]}]]] \
        tracks [llength $ends] columns $columns rows $rows]
}
