# bias generator layout

if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)} else {set outdir build/layout}
file mkdir $outdir

# device sizes, finger width and length in um
# Each entry is the schematic's w over ng.
array set size {
    core     {4 3}
    copy     {2 3}
    slew     {1 3}
    sink     {5 2}
    cascode  {10 0.15}
    fold     {2 0.15}
    follower {2 0.13}
    pair     {6 0.5}
    tail     {4 2}
    pullup   {5 2}
    pcascode {4 0.5}
    wide     {2 0.5}
    drop     {5 0.13}
    switch   {2 0.13}
    rise     {1.5 0.5}
    pulldown {8 0.13}
    kick     {0.3 20}
    release  {1 0.5}
}

# rows, bottom to top: type, segments, and the rail of a well of its own
# The two wells of their own (xm2 on degen, xm13 on vbp) lie between NMOS rows. xm3 and xm4 share
# their source between the two fingers of xm8, xm26 and xm27 are interleaved ABBA, and xm9 and xm24
# pairwise ABAB BABA. The start-up devices sit next to the resistor strings.
set rows {
    {nmos {{slew {slew ngate vss}} {copy {vbcp ngate vss}} {core {vss ngate vbp}} {core {pgate ngate vss ngate ngate}}
           {core {vbp ngate vss}}}}
    {pmos {{pair {degen pgate ngate pgate degen pgate ngate pgate degen pgate ngate pgate degen pgate ngate pgate degen}}} degen}
    {nmos {{sink {rise vbn vss vbn rfold vbn vss vbn rfold vbn vss}} {sink {nfold nfold vss}}}}
    {pmos {{pair {vdd pdiode pdiode}} {pair {pgate pgate vdd pgate pgate}} {pair {rfold vcm rsrc vcm vbn vcm rsrc vcm rfold}}}}
    {pmos {{pullup {vdd vbp slew}}
           {tail {cfeed vbp vdd vbp ptail vbp vdd vbp rtail vbp vdd vbp ptail vbp vdd vbp rtail vbp vdd
                  vbp rtail vbp vdd vbp ptail vbp vdd vbp rtail vbp vdd vbp ptail vbp vdd vbp cfeed}}
           {tail {vdd vbp wfeed}}}}
    {pmos {{pcascode {ptail vbcp vbp vbcp ptail vbcp vbp vbcp ptail}} {pcascode {pload vbcp vbcp}}
           {pcascode {cfeed vbcp vbcn}} {wide {wfeed vbcp cwide}} {kick {vdd vss kick}} {drop {vdd pload pload}}
           {switch {rtail vss rsrc vss rtail vss rsrc vss rtail}} {rise {vdd pgate rise}}}}
    strings
    {nmos {{copy {kick ngate vss}} {release {pgate kick vss}} {cascode {vbn cwide rfold cwide vbn cwide rfold cwide vbn}}
           {cascode {nfold cwide cwide}} {fold {nfold vbcn vbcn}} {follower {vbn rise vdd}}}}
    {pmos {{pulldown {vss slew vbp}}} vbp}
}

# vbuf tap of the vcm string: lengths of xr5 and xr6 in um
set tap {20 108}

# rppd strings: first end, last end and length in um
set strings [list \
    xr1 {vdd degen 14.5} \
    xr2 {vdd pload 115} \
    xr3 {nfold vss 57} \
    xr4 {pdiode vcm 117} \
    xr5 [list vcm vbuf [lindex $tap 0]] \
    xr6 [list vbuf vss [lindex $tap 1]]]

# Each string is cut into strips near strip_length, joined on metal2 at alternate ends. Every strip past
# the first adds two heads of the kit's rppd model (70 ohm each at 0.5 um), so xr2 is 1.2 % higher.
set strip_width 0.5
set strip_length 20
set strip_pitch 1.2

# spines, left to right, with their widths
set spines {
    {vss 0.6} {slew 0.2} {ngate 0.2} {vbcp 0.2} {pgate 0.2} {degen 0.2} {kick 0.2} {vbp 0.2} {ptail 0.2}
    {cfeed 0.2} {vbcn 0.2} {wfeed 0.2} {cwide 0.2} {pload 0.2} {rtail 0.2} {rsrc 0.2} {rise 0.2} {vbn 0.2}
    {rfold 0.2} {nfold 0.2} {pdiode 0.2} {vcm 0.2} {vbuf 0.2} {vdd 0.6}
}
set ports {vbp vbn vbcn vbcp vcm vbuf vdd vss}

# wiring pitches in um
set gap 0.6
set track_pitch 0.45
set margin 1.0

source [file join [file dirname [info script]] rows.tcl]

# strips of every string, left to right between two dummies
# A strip is its length, its bottom and top nets, and the end (top or bottom) that links it to the next.
proc cut_strings {strings} {
    global strip_length
    set strips {}
    foreach {name string} $strings {
        lassign $string first last length
        set length [expr {double($length)}]
        set count [expr {max(1, round($length / $strip_length))}]
        set part [expr {floor($length / $count * 100) / 100.0}]
        set rest [expr {round(($length - ($count - 1) * $part) * 100) / 100.0}]
        for {set k 1} {$k <= $count} {incr k} {
            set low [expr {$k == 1 ? $first : ""}]
            set high [expr {$k == $count ? $last : ""}]
            if {$k % 2 == 0} {lassign [list $high $low] low high}
            set link [expr {$k == $count ? "" : ($k % 2 ? "top" : "bottom")}]
            lappend strips [list [expr {$k == $count ? $rest : $part}] $low $high $link]
        }
    }
    set left [list [lindex $strips 0 0] vss vss ""]
    set right [list [lindex $strips end 0] vss vss ""]
    return [concat [list $left] $strips [list $right]]
}

proc plan_strings {strips} {
    global strip_pitch strip_width
    set sdnets {vss}
    set gatenets {vss}
    set longest 0
    foreach strip $strips {
        lassign $strip length low high
        if {$low ne ""} {add_unique sdnets $low}
        if {$high ne ""} {add_unique gatenets $high}
        set longest [expr {max($longest, $length)}]
    }
    set width [expr {([llength $strips] - 1) * $strip_pitch + $strip_width + 0.36}]
    return [row_heights [dict create type strings rail vss width $width wmax [expr {$longest + 0.86}] \
        strips $strips sdnets $sdnets gatenets $gatenets]]
}

# EXTBlock and pSD cells, one for each strip length
proc strip_marks {strips} {
    global strip_width
    set marks [dict create]
    foreach strip $strips {
        set length [lindex $strip 0]
        if {![dict exists $marks $length]} {
            dict set marks $length [resistor_marks $strip_width $length bias_marks[dict size $marks] 1]
        }
    }
    return $marks
}

# draw the strips bottom-aligned at x, y, and return the spine vias
proc draw_strings {plan x y spinex marks} {
    global strip_pitch strip_width
    set y0 [expr {$y + [dict get $plan y0]}]
    set xc [expr {$x + $strip_width / 2.0 + 0.18}]
    set sdpins {}
    set gatepins {}
    set previous {}
    foreach strip [dict get $plan strips] {
        lassign $strip length low high link
        set yc [expr {$y0 + 0.43 + $length / 2.0}]
        place [resistor $strip_width $length] $xc $yc
        place [dict get $marks $length] $xc $yc
        set ends [list bottom [expr {$yc - $length / 2.0 - 0.24}] top [expr {$yc + $length / 2.0 + 0.24}]]
        if {$low ne ""} {lappend sdpins [list $low $xc [dict get $ends bottom]]}
        if {$high ne ""} {lappend gatepins [list $high $xc [dict get $ends top]]}

        # link to the previous strip
        if {$previous ne ""} {
            lassign $previous side px py
            set ly [dict get $ends $side]
            rect metal2 [expr {$px - 0.18}] [expr {min($py, $ly) - 0.2}] [expr {$xc + 0.18}] [expr {max($py, $ly) + 0.2}]
        }
        set previous {}
        if {$link ne ""} {set previous [list $link $xc [dict get $ends $link]]}
        set xc [expr {$xc + $strip_pitch}]
    }
    return [draw_tracks $plan $y $spinex $sdpins $gatepins]
}

# plans and spine positions
set strips [cut_strings $strings]
set marks [strip_marks $strips]
set plans {}
foreach row $rows {
    if {$row eq "strings"} {lappend plans [plan_strings $strips]} else {lappend plans [plan_row $row]}
}
set width [block_width $plans]
set height [block_height $plans]
set spinex [spine_positions $spines $width]

# rows and spines
cellname create bias
load bias
set vias {}
foreach plan $plans y [row_bottoms $plans] {
    set x [expr {($width - [dict get $plan width]) / 2.0}]
    if {[dict get $plan type] eq "strings"} {
        lappend vias {*}[draw_strings $plan $x $y $spinex $marks]
    } else {
        lappend vias {*}[draw_row $plan $x $y 0 $spinex 0.4 [expr {$width - 0.4}] 0 $width]
    }
}
set extent [draw_spines $spines $spinex $vias $ports $height]

# port labels at the top, inner nets at mid-spine
foreach spine $spines {
    set net [lindex $spine 0]
    if {[lsearch -exact $ports $net] >= 0} {
        tag $net metal4 [dict get $spinex $net] [expr {$height - 0.3}] 1
    } else {
        lassign [dict get $extent $net] low high
        tag $net metal4 [dict get $spinex $net] [expr {($low + $high) / 2.0}]
    }
}

puts [format "bias: %.2f x %.2f um, %d strips" $width $height [llength $strips]]
select top cell
gds write $outdir/bias.gds
quit -noprompt
