# rows of kit devices, with their tracks and spines

proc snap {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {orientation 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$orientation == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation
    }
}

proc tag {name layer x y {port 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port} {port make}
}

# kit devices, one generated cell for each size
set generated [dict create]
proc device {type w l nf conn} {
    global generated
    set key "$type $w $l $nf $conn"
    if {![dict exists $generated $key]} {
        set via [expr {$w >= 1 ? 100 : 0}]
        dict set generated $key [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 0 \
            topc 1 botc 0 conn_gates $conn viasrc $via viadrn $via viagate 100 doports 0]
    }
    return [dict get $generated $key]
}

proc resistor {w l} {
    global generated
    set key "rppd $w $l"
    if {![dict exists $generated $key]} {
        dict set generated $key [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    }
    return [dict get $generated $key]
}

# EXTBlock and pSD over the rppd
# Magic writes no EXTBlock, and dropped the resistor's pSD once the g1 unit sat inside gm1. The cell is
# written as GDS here and read back read-only, so Magic copies both layers unchanged.
proc gds_record {type data} {
    return [binary format SH4 [expr {[string length $data] + 4}] $type][set data]
}

proc resistor_marks {w l {cell rppd_marks} {vertical 0}} {
    global outdir
    set name [binary format a[expr {([string length $cell] + 1) / 2 * 2}] $cell]
    set half_x [expr {round(($l / 2.0 + 0.61) * 1000)}]
    set half_y [expr {round(($w / 2.0 + 0.18) * 1000)}]
    if {$vertical} {lassign [list $half_y $half_x] half_x half_y}
    set stamp [binary format S12 {0 1 1 0 0 0 0 1 1 0 0 0}]
    set units [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]
    set xy [binary format I10 [list -$half_x -$half_y $half_x -$half_y $half_x $half_y -$half_x $half_y -$half_x -$half_y]]
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $stamp] [gds_record 0206 $name] [gds_record 0305 $units]
    append data [gds_record 0502 $stamp] [gds_record 0606 $name]
    foreach layer {111 14} {
        append data [gds_record 0800 ""] [gds_record 0D02 [binary format S $layer]] [gds_record 0E02 [binary format S 0]]
        append data [gds_record 1003 $xy] [gds_record 1100 ""]
    }
    append data [gds_record 0700 ""] [gds_record 0400 ""]
    set file [open $outdir/$cell.gds wb]
    puts -nonewline $file $data
    close $file
    gds readonly true
    gds read $outdir/$cell.gds
    gds readonly false
    return $cell
}

proc add_unique {listname item} {
    upvar $listname items
    if {[lsearch -exact $items $item] < 0} {lappend items $item}
}

# plan one row: segments, nets and heights
# Each row is closed by a shorted dummy finger at both ends, tied to the row's rail. A PMOS row may name
# its own rail, which is then its well's net.
proc plan_row {spec} {
    global size gap degeneration
    lassign $spec type segments rail
    if {$type eq "res"} {
        lassign $degeneration w l
        set length [expr {$l + 0.86}]
        set plan [dict create type res rail vss width $length wmax $w \
            ends $segments sdnets $segments gatenets {}]
    } else {
        if {$rail eq ""} {set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]}
        set first [lindex $segments 0 0]
        set last [lindex $segments end 0]
        set all [concat [list [list $first [list $rail $rail $rail]]] $segments \
            [list [list $last [list $rail $rail $rail]]]]
        set x 0.0
        set placed {}
        set sdnets [list $rail]
        set gatenets [list $rail]
        set wmax 0
        foreach segment $all {
            lassign $segment key pattern
            lassign $size($key) w l
            set nf [expr {([llength $pattern] - 1) / 2}]
            set pitch [expr {$l + 0.38}]
            set half [expr {$nf * $pitch / 2.0 + 0.15}]
            set gates {}
            for {set k 1} {$k < [llength $pattern]} {incr k 2} {add_unique gates [lindex $pattern $k]}
            set conn [expr {$l < 0.5 && $nf > 1 && [llength $gates] == 1}]
            if {$l < 0.2 && $nf > 1 && [llength $gates] > 1} {
                error "segment $pattern: the gate contacts of $l um fingers collide unless they share one net"
            }
            for {set k 0} {$k < [llength $pattern]} {incr k 2} {add_unique sdnets [lindex $pattern $k]}
            foreach gate $gates {add_unique gatenets $gate}
            set xc [expr {$x + $half}]
            lappend placed [dict create key $key w $w l $l nf $nf pitch $pitch xc $xc conn $conn pattern $pattern]
            set x [expr {$xc + $half + $gap}]
            if {$w > $wmax} {set wmax $w}
        }
        set plan [dict create type $type rail $rail width [expr {$x - $gap}] wmax $wmax \
            segments $placed sdnets $sdnets gatenets $gatenets]
    }
    return [row_heights $plan]
}

# heights above the row's bottom: source and drain tracks, devices of height wmax, gate tracks
proc row_heights {plan} {
    global track_pitch
    set count [llength [dict get $plan sdnets]]
    set y0 [expr {1.2 + ($count - 1) * $track_pitch + 1.1}]
    dict set plan tapy 0.5
    dict set plan y0 $y0
    set index 0
    foreach net [dict get $plan sdnets] {
        dict set plan sdy $net [expr {1.2 + $index * $track_pitch}]
        incr index
    }
    set top [expr {$y0 + [dict get $plan wmax] + 0.9}]
    set index 0
    foreach net [dict get $plan gatenets] {
        dict set plan gatey $net [expr {$top + $index * $track_pitch}]
        incr index
    }
    dict set plan height [expr {$top + $index * $track_pitch + ($index ? 0.25 : 0.2)}]
    return $plan
}

# draw one row at x, y
# A dummy row ties every net to the rail. Returns the spine vias as net and height pairs.
proc draw_row {plan x y dummy spinex tapx1 tapx2 wellx1 wellx2} {
    global degeneration
    set rail [dict get $plan rail]
    set y0 [expr {$y + [dict get $plan y0]}]
    set sdpins {}
    set gatepins {}

    # devices and their pins
    if {[dict get $plan type] eq "res"} {
        if {!$dummy} {
            lassign $degeneration w l
            set xc [expr {$x + [dict get $plan width] / 2.0}]
            place [resistor $w $l] [expr {$xc - $l / 2.0 - 0.43}] $y0 90
            place rppd_marks $xc [expr {$y0 + $w / 2.0}]
            set offset [expr {$l / 2.0 + 0.24}]
            set yc [expr {$y0 + $w / 2.0}]
            foreach net [dict get $plan ends] side {-1 1} {
                set px [expr {$xc + $side * $offset}]
                rect metal2 [expr {$px - 0.18}] [expr {$yc - 0.2}] [expr {$px + 0.18}] [expr {$yc + 0.2}]
                lappend sdpins [list $net $px $yc]
            }
        }
    } else {
        foreach segment [dict get $plan segments] {
            dict with segment {
                set type [dict get $plan type]
                set cell [device sg13_lv_$type $w $l $nf $conn]
                set cx [expr {$x + $xc}]
                place $cell $cx [expr {$y0 + $w / 2.0 + 0.095}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set net [lindex $pattern [expr {2 * $k}]]
                    if {$dummy} {set net $rail}
                    set px [expr {$cx + ($k - $nf / 2.0) * $pitch}]
                    if {$w >= 1} {
                        lappend sdpins [list $net $px [expr {$y0 + 0.3}]]
                    } else {
                        # narrow fingers take their via below the diffusion
                        rect metal1 [expr {$px - 0.13}] [expr {$y0 - 0.55}] [expr {$px + 0.13}] [expr {$y0 + $w / 2.0}]
                        square via1 $px [expr {$y0 - 0.4}] 0.1
                        lappend sdpins [list $net $px [expr {$y0 - 0.25}]]
                    }
                }
                set gy [expr {$y0 + $w + 0.12}]
                if {$conn} {
                    # fill the generator's gate bar, whose metal2 leaves notches at the stub
                    set reach [expr {$nf * $pitch / 2.0}]
                    rect metal2 [expr {$cx - $reach}] [expr {$y0 + $w + 0.075}] [expr {$cx + $reach}] [expr {$y0 + $w + 0.365}]
                }
                if {$conn || $nf == 1} {
                    set net [lindex $pattern 1]
                    if {$dummy} {set net $rail}
                    lappend gatepins [list $net $cx $gy]
                } else {
                    for {set k 0} {$k < $nf} {incr k} {
                        set net [lindex $pattern [expr {2 * $k + 1}]]
                        if {$dummy} {set net $rail}
                        lappend gatepins [list $net [expr {$cx + ($k + 0.5 - $nf / 2.0) * $pitch}] $gy]
                    }
                }
            }
        }
    }

    set vias [draw_tracks $plan $y $spinex $sdpins $gatepins]
    if {[dict get $plan type] eq "res"} {return $vias}

    # tap stripe, tied to the rail spine through a via stack
    set ty [expr {$y + [dict get $plan tapy]}]
    if {[dict get $plan type] eq "pmos"} {lassign {nsd nsc} diffusion contact} else {lassign {psd psc} diffusion contact}
    rect $diffusion $tapx1 [expr {$ty - 0.18}] $tapx2 [expr {$ty + 0.18}]
    rect $contact [expr {$tapx1 + 0.1}] [expr {$ty - 0.08}] [expr {$tapx2 - 0.1}] [expr {$ty + 0.08}]
    rect metal1 [expr {$tapx1 + 0.05}] [expr {$ty - 0.13}] [expr {$tapx2 - 0.05}] [expr {$ty + 0.13}]
    set sx [dict get $spinex $rail]
    rect metal1 [expr {$sx - 0.2}] [expr {$ty - 0.15}] [expr {$sx + 0.2}] [expr {$ty + 0.15}]
    square via1 $sx $ty 0.1
    square metal2 $sx $ty 0.2
    square via2 $sx $ty 0.1
    square metal3 $sx $ty 0.2
    square via3 $sx $ty 0.1
    lappend vias [list $rail $ty]

    if {[dict get $plan type] eq "pmos"} {
        rect nwell $wellx1 $y $wellx2 [expr {$y + [dict get $plan height]}]
    }
    return $vias
}

# stubs from the pins to the row's tracks, and tracks to the spines
# Pins are net, x and y; source and drain pins lie above their tracks, gate pins below theirs. Returns the
# spine vias as net and height pairs.
proc draw_tracks {plan y spinex sdpins gatepins} {
    set vias {}
    foreach {pins side which} [list $sdpins -1 sdy $gatepins 1 gatey] {
        set reach [dict create]
        foreach pin $pins {
            lassign $pin net px py
            set ty [expr {$y + [dict get $plan $which $net]}]
            rect metal2 [expr {$px - 0.1}] [expr {min($py, $ty) - ($side < 0 ? 0.15 : 0)}] \
                [expr {$px + 0.1}] [expr {max($py, $ty) + ($side > 0 ? 0.15 : 0)}]
            square via2 $px $ty 0.1
            dict lappend reach $net $px
        }
        dict for {net xs} $reach {
            if {![dict exists $spinex $net]} {error "net $net has no spine"}
            set sx [dict get $spinex $net]
            lappend xs $sx
            set ty [expr {$y + [dict get $plan $which $net]}]
            set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, $sx - 0.4)}]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $sx + 0.4)}]
            rect metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
            square via3 $sx $ty 0.1
            lappend vias [list $net $ty]
        }
    }
    return $vias
}

# spines across a cell, spread evenly
proc spine_positions {spines width} {
    global margin
    set count [llength $spines]
    set pitch [expr {($width - 2 * $margin) / $count}]
    set positions [dict create]
    set index 0
    foreach spine $spines {
        dict set positions [lindex $spine 0] [snap [expr {$margin + ($index + 0.5) * $pitch}]]
        incr index
    }
    return $positions
}

proc draw_spines {spines spinex vias shared height} {
    set extent [dict create]
    foreach via $vias {
        lassign $via net vy
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $vy)}] [expr {max($high, $vy)}]]
        } else {
            dict set extent $net [list $vy $vy]
        }
    }
    foreach spine $spines {
        lassign $spine net width
        set sx [dict get $spinex $net]
        if {[lsearch -exact $shared $net] >= 0} {
            set low 0
            set high $height
        } elseif {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            set low [expr {$low - 0.15}]
            set high [expr {$high + 0.15}]
        } else {
            continue
        }
        rect metal4 [expr {$sx - $width / 2.0}] $low [expr {$sx + $width / 2.0}] $high
    }
    return $extent
}

# block geometry before drawing
proc plan_block {rows} {
    set plans {}
    foreach row $rows {lappend plans [plan_row $row]}
    return $plans
}

proc block_width {plans} {
    global margin
    set width 0
    foreach plan $plans {set width [expr {max($width, [dict get $plan width])}]}
    return [snap [expr {$width + 2 * $margin}]]
}

proc row_bottoms {plans} {
    set bottoms {}
    set y 0.0
    foreach plan $plans {
        lappend bottoms $y
        set y [expr {$y + [dict get $plan height]}]
    }
    return $bottoms
}

proc block_height {plans} {
    global margin
    set height 0.0
    foreach plan $plans {set height [expr {$height + [dict get $plan height]}]}
    return [snap [expr {$height + $margin}]]
}
