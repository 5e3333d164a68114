# gm1 layout

if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)} else {set outdir build/layout}
file mkdir $outdir

# device sizes, finger width and length in um
# The generator's w is one finger, so each entry is the schematic's w over ng.
# Both CMFB mirrors use the sense finger, so their ratios hold. cmfbtriode (about 300 kohm) and cmfbcap
# (1.2 pF) set the slow mirror's pole near 0.5 MHz.
array set size {
    tail       {4 2}
    load       {4 2}
    switch     {2 0.13}
    pair       {6 0.5}
    pcascode   {4 0.5}
    cmc        {2 0.5}
    inverterp  {0.5 0.13}
    sink       {5 2}
    ncascode   {4 0.15}
    park       {0.3 0.13}
    invertern  {0.3 0.13}
    cmfbtail   {4 2}
    cmfbpair   {4 0.5}
    cmfbmirror {0.5 0.5}
    cmfbsense  {0.5 0.5}
    cmfbtriode {0.15 10}
    cmfbcap    {10 5}
    diode      {2 0.5}
}
set degeneration {0.5 17}
set neutral {1.75 1.75}

# unit rows, bottom to top
# A pattern alternates diffusion strips and gates. The sinks, the NMOS cascodes and the input row are
# neighbours, so the folding nodes stay short.
set unit_rows {
    {nmos {{park {s1 enb vss enb s2}} {park {d1 en vss en d2}} {invertern {enb en vss}}}}
    {nmos {{sink {vss vbn fp vbn vss vbn fn vbn vss vbn fn vbn vss vbn fp vbn vss}}}}
    {nmos {{ncascode {fn vbcn outn}} {ncascode {fp vbcn outp}}}}
    {pmos {{pair {s1 inp fn inn d2 inn fp inn s2 inn fp inp d1 inp fn inp s1}}}}
    {pmos {{switch {s1 enb t1 enb s1}} {switch {d1 en t1 en d1}} {switch {d2 en t2 en d2}} {switch {s2 enb t2 enb s2}} {inverterp {enb en vdd}}}}
    {res {s1 s2}}
    {pmos {{tail {vdd vbp t1 vbp vdd vbp t2 vbp vdd vbp t2 vbp vdd vbp t1 vbp vdd}}}}
    {pmos {{load {l1 vbp vdd vbp l2 vbp vdd vbp l1 vbp vdd vbp l2}}}}
    {pmos {{pcascode {l1 vbcp outn vbcp l1}} {pcascode {l2 vbcp outp vbcp l2}} {cmc {l1 cmc vdd cmc l2}}}}
}

# unit spines, left to right, with their widths
# Each input, output and folding node lies between two supply or bias spines.
set unit_spines {
    {vss 0.6} {fp 0.2} {vbn 0.2} {inp 0.2} {vbp 0.2} {outn 0.2} {vbcn 0.2} {s1 0.2} {d1 0.2} {t1 0.2} {l1 0.2} {en 0.2}
    {enb 0.2} {l2 0.2} {t2 0.2} {d2 0.2} {s2 0.2} {vbcp 0.2} {outp 0.2} {cmc 0.2} {inn 0.2} {vdd 0.6} {fn 0.2}
}
set unit_ports {inp inn outp outn en cmc vbp vbn vbcn vbcp vdd vss}
set unit_shared {cmc vbp vbn vbcn vbcp vdd vss}

# neutralising capacitors: top plate, bottom plate, row and height in the row
set unit_caps {{inp fp 3 3.5} {inn fn 3 10}}

# metal5 lines across each array row, bottom to top, over the sinks and NMOS cascodes
# The fixed units take their enable from the vdd line. Signal lines alternate with static ones.
set band_lines {inp b0 outn b1 vdd outp b2 inn b3}
set band_row 1
set band_base 1.0
set band_pitch 2.0

# CMFB rows, bottom to top
# The sense diode sits among the vcm side's fingers and their copies, and the fast mirror's two
# fingers sit at the centres of the slow mirror's halves.
set cmfb_rows {
    {nmos {{cmfbsense {vss y y y vss y x y vss x x y vss y y y vss}}}}
    {nmos {{cmfbmirror {vss s cmc s vss s cmc s vss s cmc x vss s cmc s vss}} {cmfbtriode {x vdd s}}
           {cmfbmirror {vss s cmc s vss x cmc s vss s cmc s vss s cmc s vss}}}}
    {pmos {{cmfbtail {vdd vbp ta vbp vdd}} {cmfbcap {vdd s vdd s vdd}} {cmfbtail {vdd vbp tb vbp vdd}}}}
    {pmos {{cmfbpair {x outp ta vcm y vcm tb outn x}}}}
}
set cmfb_spines {
    {vss 0.6} {outp 0.2} {ta 0.2} {x 0.2} {s 0.2} {cmc 0.2} {vbp 0.2} {y 0.2} {vcm 0.2} {tb 0.2} {outn 0.2} {vdd 0.6}
}
set cmfb_shared {outp outn vcm cmc vbp vdd vss}
set cmfb_pins {outp senp outn senn}

set diode_rows {
    {pmos {{diode {cmc cmc vdd cmc cmc cmc vdd cmc cmc cmc vdd cmc cmc cmc vdd cmc cmc}}}}
}
set diode_spines {{cmc 0.2} {vdd 0.6}}
set diode_shared {cmc vdd}

# array slots, top row first: f fixed, b0 to b3 bit groups, d dummy unit
# Every group is point-symmetric about the centre slot, so its centroid is the array's centre.
set slots {
    {d  b3 f  b2 f  b3 b3}
    {b3 b2 b1 b0 b1 b2 b3}
    {b3 b3 f  b2 f  b3 d}
}

# top-level straps on metal5, and the metal4 feeds left of the array
set straps {vss vdd vbp vbn vbcn vbcp cmc}
set feeds {inp outn outp inn b0 b1 b2 b3}

# wiring pitches in um
set gap 0.6
set track_pitch 0.45
set margin 1.0

source [file join [file dirname [info script]] rows.tcl]

proc capacitor {w l} {
    global generated
    set key "cap_cmim $w $l"
    if {![dict exists $generated $key]} {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0]

        # drop the boundary, because repeated boundaries in a flattened GDS stop Magic's reading of it
        cellname property $cell FIXED_BBOX ""
        dict set generated $key $cell
    }
    return [dict get $generated $key]
}

# neutralising capacitor over the bottom plate's spine
# Via4 keeps 0.81 um from the MIM edge and TopVia1 keeps 1.17 um from the MIM contact.
proc draw_capacitor {xc yc topx} {
    global neutral
    lassign $neutral w l
    place [capacitor $w $l] $xc $yc
    set plate [expr {$l / 2.0 + 0.6}]
    set below [expr {$yc - $plate - 0.7}]
    set above [expr {$yc + $l / 2.0 + 1.53}]
    rect metal5 [expr {$xc - 0.3}] [expr {$below - 0.25}] [expr {$xc + 0.3}] [expr {$yc - $plate + 0.05}]
    square via4 $xc $below 0.1
    rect metal6 [expr {$xc - 0.82}] [expr {$yc - 0.82}] [expr {$xc + 0.82}] [expr {$above + 0.65}]
    square via5 $xc $above 0.31
    square metal5 $xc $above 0.45
    rect metal5 [expr {min($xc, $topx) - 0.25}] [expr {$above - 0.2}] [expr {max($xc, $topx) + 0.25}] [expr {$above + 0.2}]
    square via4 $topx $above 0.1
    return [list $below $above]
}


# draw a block of rows as its own cell
# Extra spine vias come as net and height pairs. Returns each spine's extent.
proc draw_block {cell plans spines shared dummy width spinex {caps {}} {extra {}}} {
    cellname create $cell
    load $cell
    set vias $extra
    set bottoms [row_bottoms $plans]
    foreach plan $plans y $bottoms {
        set x [expr {($width - [dict get $plan width]) / 2.0}]
        lappend vias {*}[draw_row $plan $x $y $dummy $spinex 0.4 [expr {$width - 0.4}] 0 $width]
    }
    foreach cap $caps {
        lassign $cap top bottom row offset
        set yc [expr {[lindex $bottoms $row] + $offset}]
        lassign [draw_capacitor [dict get $spinex $bottom] $yc [dict get $spinex $top]] low high
        lappend vias [list $bottom $low] [list $top $high]
    }
    return [draw_spines $spines $spinex $vias $shared [block_height $plans]]
}

# side dummies, one shorted segment for each unit row at that row's height
proc side_plans {plans} {
    global gap
    set side {}
    foreach plan $plans {
        if {[dict get $plan type] eq "res"} {
            dict set plan width 0
        } else {
            set segment [lindex [dict get $plan segments] 0]
            dict with segment {
                set nf 2
                set rail [dict get $plan rail]
                set pattern [list $rail $rail $rail $rail $rail]
                set xc [expr {$nf * $pitch / 2.0 + 0.15}]
                set conn [expr {$l < 0.5}]
            }
            dict set plan segments [list $segment]
            dict set plan width [expr {2 * [dict get $segment xc]}]
        }
        lappend side $plan
    }
    return $side
}

# unit and its dummies
resistor_marks {*}$degeneration
set unit_plans [plan_block $unit_rows]
set unit_width [block_width $unit_plans]
set unit_height [block_height $unit_plans]
set unit_x [spine_positions $unit_spines $unit_width]
set band_bottom [expr {[lindex [row_bottoms $unit_plans] $band_row] + $band_base}]
set band_y [dict create]
set extra {}
foreach net $band_lines {
    dict set band_y $net [expr {$band_bottom + [dict size $band_y] * $band_pitch}]
}
foreach net {inp inn outp outn} {lappend extra [list $net [dict get $band_y $net]]}
lappend extra [list en $band_bottom] [list en [expr {$band_bottom + ([llength $band_lines] - 1) * $band_pitch}]]

set unit_extent [draw_block gm1_unit $unit_plans $unit_spines $unit_shared 0 $unit_width $unit_x $unit_caps $extra]
foreach net {inp inn outp outn} {
    set sx [dict get $unit_x $net]
    set ly [dict get $band_y $net]
    square via4 $sx $ly 0.1
    rect metal5 [expr {$sx - 0.3}] [expr {$ly - 0.2}] [expr {$sx + 0.3}] [expr {$ly + 0.2}]
}
foreach net $unit_ports {
    set sx [dict get $unit_x $net]
    if {[lsearch -exact $unit_shared $net] >= 0} {
        tag $net metal4 $sx [expr {$unit_height - 0.3}] 1
    } else {
        tag $net metal4 $sx [expr {[lindex [dict get $unit_extent $net] 0] + 0.1}] 1
    }
}
foreach net {fp fn s1 s2 d1 d2 t1 t2 l1 l2 enb} {
    lassign [dict get $unit_extent $net] low high
    tag $net metal4 [dict get $unit_x $net] [expr {($low + $high) / 2.0}]
}
puts [format "gm1_unit: %.2f x %.2f um" $unit_width $unit_height]
gds write $outdir/gm1_unit.gds

draw_block gm1_dummy $unit_plans $unit_spines $unit_shared 1 $unit_width $unit_x

set side [side_plans $unit_plans]
set side_width [block_width $side]
set side_spines {{vss 0.6} {vdd 0.6}}
set side_x [spine_positions $side_spines $side_width]
draw_block gm1_edge_side $side $side_spines {vss vdd} 1 $side_width $side_x

set end_bottom [list [lindex $unit_plans 0]]
set end_top [list [lindex $unit_plans end]]
draw_block gm1_edge_bottom $end_bottom $unit_spines $unit_shared 1 $unit_width $unit_x
draw_block gm1_edge_top $end_top $unit_spines $unit_shared 1 $unit_width $unit_x
set bottom_height [block_height $end_bottom]
set top_height [block_height $end_top]

# CMFB and the cmc diode
set cmfb_plans [plan_block $cmfb_rows]
set cmfb_width [block_width $cmfb_plans]
set cmfb_height [block_height $cmfb_plans]
set cmfb_x [spine_positions $cmfb_spines $cmfb_width]
draw_block cmfb $cmfb_plans $cmfb_spines $cmfb_shared 0 $cmfb_width $cmfb_x
foreach net $cmfb_shared {tag $net metal4 [dict get $cmfb_x $net] [expr {$cmfb_height - 0.3}] 1}
gds write $outdir/cmfb.gds

set diode_plans [plan_block $diode_rows]
set diode_width [block_width $diode_plans]
set diode_height [block_height $diode_plans]
set diode_x [spine_positions $diode_spines $diode_width]
draw_block gm1_cmc $diode_plans $diode_spines $diode_shared 0 $diode_width $diode_x

# top cell
cellname create gm1
load gm1
set columns [llength [lindex $slots 0]]
set rows [llength $slots]
set feed_pitch 0.8
set left [expr {[llength $feeds] * $feed_pitch + 1.0}]
set x0 [expr {$left + $side_width}]
set y0 $bottom_height
set array_right [expr {$x0 + $columns * $unit_width}]
set array_top [expr {$y0 + $rows * $unit_height}]

# units, named by group, with dummies around the array
set count [dict create]
for {set row 0} {$row < $rows} {incr row} {
    set uy [expr {$y0 + ($rows - 1 - $row) * $unit_height}]
    for {set column 0} {$column < $columns} {incr column} {
        set ux [expr {$x0 + $column * $unit_width}]
        set group [lindex $slots $row $column]
        dict incr count $group
        if {$group eq "d"} {
            place gm1_dummy $ux $uy
            identify xd[dict get $count d]
            continue
        }
        place gm1_unit $ux $uy
        if {$group eq "f"} {
            set name xf[dict get $count f]
            set line vdd
        } else {
            set name x${group}u[dict get $count $group]
            set line $group
        }
        identify $name

        # enable to its bit line, supply spine to the vdd line
        square via4 [expr {$ux + [dict get $unit_x en]}] [expr {$uy + [dict get $band_y $line]}] 0.1
        square via4 [expr {$ux + [dict get $unit_x vdd]}] [expr {$uy + [dict get $band_y vdd]}] 0.1
    }
    place gm1_edge_side [expr {$x0 - $side_width}] $uy
    identify xsl$row
    place gm1_edge_side $array_right $uy
    identify xsr$row
}
for {set column 0} {$column < $columns} {incr column} {
    set ux [expr {$x0 + $column * $unit_width}]
    place gm1_edge_bottom $ux 0
    identify xeb$column
    place gm1_edge_top $ux $array_top
    identify xet$column
}

# metal5 lines of each unit row and the feeds that gather them
set feed_x [dict create]
foreach net $feeds {dict set feed_x $net [expr {$left - 0.6 - [dict size $feed_x] * $feed_pitch}]}
set line_left [expr {[tcl::mathfunc::min {*}[dict values $feed_x]] - 0.4}]
set line_right [expr {$array_right + $side_width}]
for {set row 0} {$row < $rows} {incr row} {
    set uy [expr {$y0 + $row * $unit_height}]
    foreach net $band_lines {
        set ly [expr {$uy + [dict get $band_y $net]}]
        set x1 [expr {[dict exists $feed_x $net] ? $line_left : $x0 - 0.5}]
        rect metal5 $x1 [expr {$ly - 0.2}] $line_right [expr {$ly + 0.2}]
        if {[dict exists $feed_x $net]} {square via4 [dict get $feed_x $net] $ly 0.1}
    }
}

# CMFB and the cmc diode right of the array, tops level with the array's
set strap_base [expr {$array_top + $top_height + 1.0}]
set cmfb_left [expr {$line_right + 2.0}]
set cmfb_bottom [expr {$array_top + $top_height - $cmfb_height}]
place cmfb $cmfb_left $cmfb_bottom
identify xcm
set diode_left [expr {$cmfb_left + $cmfb_width + 1.0}]
set diode_bottom [expr {$array_top + $top_height - $diode_height}]
place gm1_cmc $diode_left $diode_bottom
identify xmd
set right [expr {$diode_left + $diode_width}]

# straps over the array, fed by every column's spines
set strap_y [dict create]
foreach net $straps {
    set sy [expr {$strap_base + [dict size $strap_y] * 1.2}]
    dict set strap_y $net $sy
    set half [expr {$net eq "vdd" || $net eq "vss" ? 0.4 : 0.25}]
    rect metal5 $line_left [expr {$sy - $half}] $right [expr {$sy + $half}]
    tag $net metal5 [expr {$line_left + 0.5}] $sy [expr {$net ne "cmc"}]
}
set label_y [expr {$strap_base + [llength $straps] * 1.2 + 0.5}]
set rises {}
for {set column 0} {$column < $columns} {incr column} {
    set ux [expr {$x0 + $column * $unit_width}]
    foreach net $straps {lappend rises [list [expr {$ux + [dict get $unit_x $net]}] $array_top $net]}
}
foreach sx [list [expr {$x0 - $side_width}] $array_right] {
    foreach net {vss vdd} {lappend rises [list [expr {$sx + [dict get $side_x $net]}] $array_top $net]}
}
foreach net $cmfb_shared {
    set top [expr {[dict exists $cmfb_pins $net] ? [dict get $cmfb_pins $net] : $net}]
    lappend rises [list [expr {$cmfb_left + [dict get $cmfb_x $net]}] $cmfb_bottom $top]
}
foreach net $diode_shared {lappend rises [list [expr {$diode_left + [dict get $diode_x $net]}] $diode_bottom $net]}
foreach rise $rises {
    lassign $rise sx from net
    if {[dict exists $strap_y $net]} {
        set sy [dict get $strap_y $net]
        rect metal4 [expr {$sx - 0.1}] $from [expr {$sx + 0.1}] [expr {$sy + 0.15}]
        square via4 $sx $sy 0.1
    } else {
        rect metal4 [expr {$sx - 0.1}] $from [expr {$sx + 0.1}] $label_y
        tag $net metal4 $sx [expr {$label_y - 0.2}] 1
    }
}
dict for {net fx} $feed_x {
    set low [expr {$y0 + [dict get $band_y $net] - 0.15}]
    rect metal4 [expr {$fx - 0.1}] $low [expr {$fx + 0.1}] $label_y
    tag $net metal4 $fx [expr {$label_y - 0.2}] 1
}

puts [format "gm1: %.2f x %.2f um" [expr {$right - $line_left}] $label_y]
select top cell
gds write $outdir/gm1.gds
quit -noprompt
