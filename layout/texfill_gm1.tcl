set top texfill_gm1
set out build/layout   ;# relative to the repository root, or LAYOUT_OUT
if {[info exists env(LAYOUT_OUT)]} {set out $env(LAYOUT_OUT)}
set ports {vdd vss inp inn vm dump corp corn ib phi1 phi2 fill}

# PITCHES (um)
set finger_space 0.34
set group_gap 1.0
set ring_gap 0.5
set tap_width 0.6
set channel_gap 0.6
set stub_width 0.26
set track_width 0.32
set track_pitch 0.66
set spine_width 0.4
set spine_pitch 1.0
set dnw_margin 1.7
set segment_gap 2.0

# DEVICE ROWS, BOTTOM TO TOP
# A row is a name and one or more segments side by side, each {kind well orientation
# pattern letters} with its own tap ring. A letter is {w l left gate right}; the pattern
# spells the fingers left to right, each "." widens the gap between groups and "|" puts
# a tap column between fingers, as no diffusion may lie 15 um from a tap (LU.3). Well
# "ns" is an isolated p-well in deep n-well. A row of kind "r" is a series chain of poly
# resistors: name r well {w l} {nets along the chain}.
set rows {
  {bias_ref {n vss mirror "bacd" {
      a {4 20 ib ib b0m1}
      b {4 20 b0m1 ib vss}
      c {4 20 pt ib b1m1}
      d {4 20 b1m1 ib vss}}}}
  {bias_branch {n vss mirror "bacd" {
      a {1 20 pc ib b2m1}
      b {1 20 b2m1 ib vss}
      c {2 20 vs ib b3m1}
      d {2 20 b3m1 ib vss}}}}
  {sink_lower {n vss mirror "DAEKBFC" {
      A {3 12 kl1m1 nk vss}
      B {3 12 kl2m1 nk vss}
      C {3 12 kl3m1 nk vss}
      D {3 12 kr1m1 nk vss}
      E {3 12 kr2m1 nk vss}
      F {3 12 kr3m1 nk vss}
      K {3 12 kdm1 nk vss}}}}
  {sink_upper {n vss mirror "adbkecf" {
      a {3 12 corp nk kl1m1}
      b {3 12 corp nk kl2m1}
      c {3 12 corp nk kl3m1}
      d {3 12 corn nk kr1m1}
      e {3 12 corn nk kr2m1}
      f {3 12 corn nk kr3m1}
      k {3 12 nk nk kdm1}}}}
  {bias_cascode {n vss mirror "f a b c d e . l r" {
      f {0.42 12 nc nc ny}
      a {0.42 10 ny nc cb1m}
      b {0.42 10 cb1m nc nz}
      c {0.42 10 nz nc cb2m}
      d {0.42 10 cb2m nc cb3m}
      e {0.42 10 cb3m nc vss}
      l {12 8 nl nc corp}
      r {12 8 nr nc corn}}}}
  {pair_p
    {p vdd mirror "xabbax . LR" {
        a {12 1.4 tl g vdd}
        b {12 1.4 tr g vdd}
        x {12 1.4 vdd vdd vdd}
        L {32 2 g pc sl}
        R {32 2 pr pc sr}}}
    {p vr mirror "S" {
        S {40 0.5 vs vs vr}}}
    {p ps alternate "x ABBAABBA | BAABBAAB x . DDDD" {
        A {35 0.5 corp gl ps}
        B {35 0.5 corn gr ps}
        x {35 0.5 ps ps ps}
        D {40 0.5 nd vs ps}}}}
  {switch
    {n vss mirror "abcd . efgh . ijkl . mn" {
        a {2 0.15 inp p1t gr}
        b {2 0.15 inp p2t gl}
        c {2 0.15 inn p2t gr}
        d {2 0.15 inn p1t gl}
        e {1 0.15 tl p2b sl}
        f {1 0.15 tl p1b sr}
        g {1 0.15 tr p1b sl}
        h {1 0.15 tr p2b sr}
        i {1 0.15 g p1t nl}
        j {1 0.15 g p2t nr}
        k {1 0.15 pr p2t nl}
        l {1 0.15 pr p1t nr}
        m {0.42 0.15 pr flb vm}
        n {0.42 0.15 pr flt dump}}}
    {p vdd mirror "abcd . efgh . ijkl . mn" {
        a {2 0.15 inp p1b gr}
        b {2 0.15 inp p2b gl}
        c {2 0.15 inn p2b gr}
        d {2 0.15 inn p1b gl}
        e {1 0.15 tl p2t sl}
        f {1 0.15 tl p1t sr}
        g {1 0.15 tr p1t sl}
        h {1 0.15 tr p2t sr}
        i {1 0.15 g p1b nl}
        j {1 0.15 g p2b nr}
        k {1 0.15 pr p2b nl}
        l {1 0.15 pr p1b nr}
        m {0.42 0.15 pr flt vm}
        n {0.42 0.15 pr flb dump}}}}
  {tail_pair_n
    {n vss alternate "x DTDKTDTD x" {
        D {20 5 nd nd vss}
        T {20 5 ns nd vss}
        K {13.3 5 nk nd vss}
        x {20 5 vss vss vss}}}
    {n ns alternate "x ABBAABBA BAABBAAB x" {
        A {24 0.5 tl gl ns}
        B {24 0.5 tr gr ns}
        x {24 0.5 ns ns ns}}}}
  {inverter
    {n vss mirror "abcdef" {
        a {0.42 0.15 p1b phi1 vss}
        b {0.42 0.15 p1t p1b vss}
        c {0.42 0.15 p2b phi2 vss}
        d {0.42 0.15 p2t p2b vss}
        e {0.42 0.15 flb fill vss}
        f {0.42 0.15 flt flb vss}}}
    {p vdd mirror "abcdef . CN" {
        a {0.84 0.15 p1b phi1 vdd}
        b {0.84 0.15 p1t p1b vdd}
        c {0.84 0.15 p2b phi2 vdd}
        d {0.84 0.15 p2t p2b vdd}
        e {0.84 0.15 flb fill vdd}
        f {0.84 0.15 flt flb vdd}
        C {0.5 10 pc pc vdd}
        N {0.42 11 nc pc vdd}}}}
  {steer_res r vss {0.35 90} {vdd rs1 rs2 rs3 vr}}
  {ptail {p vdd mirror "xT|TKT|Tx | abcd" {
      T {40 4 ps pt vdd}
      K {40 4 nk pt vdd}
      x {40 4 vdd vdd vdd}
      a {36 4 pt pt pt1m1}
      b {36 4 pt1m1 pt vdd}
      c {36 4 pt pt pt2m1}
      d {36 4 pt2m1 pt vdd}}}}
}

# Matched nets. A channel puts one member of each pair nearest its row, the other
# farthest in mirrored order, and every other net between them. The members trade
# places from channel to channel, so that each net's load averages out.
set matched {inp inn gl gr sl sr nl nr tl tr g pr corp corn}

# Spines in the bus, left to right. Control spines come first, so that every signal track
# crosses both phases' spines alike and no control track crosses a signal spine. The
# matched spines are mirrored about the middle, so that each has its partner's neighbours.
# The MIM's bottom plate net goes last, beside the MIM.
set spine_order {phi1 phi2 fill p1b p1t p2b p2t flb flt vss ib nc pt pc nd nk vs vr
    kl1m1 kr1m1 kl2m1 kr2m1 kl3m1 kr3m1 kdm1 vm dump
    ns inp gl corp tl sl nl g pr nr sr tr corn gr inn ps vdd}

# MIM as {w 12.2 l 12.2 top g bottom vdd}, or empty where the netlist has none
set mim {}

# GEOMETRY
proc snapped {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x0 y0 x1 y1} {
    box values [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

proc bbox_um {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    select clear
    select area $type
    set b [select bbox]
    select clear
    if {[llength $b] < 4 || [lindex $b 0] == [lindex $b 2]} {return {}}
    set result {}
    foreach v $b {lappend result [expr {$v * [cif scale out]}]}
    return $result
}

proc device_name {kind} {
    if {$kind eq "n"} {return sky130_fd_pr__nfet_01v8}
    return sky130_fd_pr__pfet_01v8
}

# One cell for each device size, drawn by the kit's generator at the cell origin.
# Returns the cell name and the terminal positions. Metal1 covers only the lower quarter
# of each source and drain contact, where the stub lands, and local interconnect carries
# the rest: the currents are a few uA, and a full-height strip beside the other terminal's
# strip added about 40 fF to each bottom folding node.
proc device_cell {kind w l} {
    global geometry top
    set cell gm1_${kind}fet_w[string map {. p} $w]_l[string map {. p} $l]
    if {[info exists geometry($cell)]} {return [list $cell $geometry($cell)]}
    set name [device_name $kind]
    load $cell -silent
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 viasrc +25 viadrn +25]]
    set diff [expr {$kind eq "n" ? "ndiffusion" : "pdiffusion"}]
    set contact [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    set g [dict create]
    dict set g diff [bbox_um $diff -100 -100 100 100]
    dict set g poly [bbox_um poly -100 -100 100 100]
    dict set g metal [bbox_um metal1 -100 -100 100 100]
    dict set g left [bbox_um $contact -100 -100 0 100]
    dict set g right [bbox_um $contact 0 -100 100 100]
    dict set g gate [bbox_um polycont -100 -100 100 100]
    load $top
    set geometry($cell) $g
    return [list $cell $g]
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snapped $x]um [snapped $y]um
}

proc center {b axis} {
    if {$axis eq "x"} {return [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]}
    return [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
}

# Fingers of a row, and "tap" where the pattern has a tap column. With "alternate" an
# even group flips every other finger, starting with the first, so that neighbouring
# fingers of a pair face each other with the same net. Otherwise the right half of the
# group is flipped. Either way the fingers' orientations are mirror-symmetric.
proc expand {pattern letters {orient alternate}} {
    set fingers {}
    set gap 0
    foreach group [split [string map {" " ""} $pattern] .] {
        set devices [string map {| ""} $group]
        set n [string length $devices]
        if {$n == 0} {
            incr gap
            continue
        }
        set i 0
        foreach char [split $group ""] {
            if {$char eq "|"} {
                lappend fingers tap
                continue
            }
            lassign [dict get $letters $char] w l left gate right
            if {$orient eq "mirror" || $n % 2} {
                set flip [expr {2 * $i >= $n + $n % 2}]
            } else {
                set flip [expr {$i % 2 == 0}]
            }
            if {$flip} {lassign [list $right $left] left right}
            lappend fingers [list $w $l $left $gate $right [expr {$i == 0 ? $gap : 0}]]
            incr i
        }
        set gap 1
    }
    return $fingers
}

proc track_order {nets swap} {
    global matched
    set left {}
    set middle {}
    set right {}
    foreach {a b} $matched {
        if {$swap} {lassign [list $b $a] a b}
        if {$a in $nets} {lappend left $a}
        if {$b in $nets} {set right [linsert $right 0 $b]}
    }
    foreach net $nets {
        if {$net ni $matched} {lappend middle $net}
    }
    return [concat $left $middle $right]
}

proc ordered_union {list items} {
    foreach item $items {
        if {[lsearch -exact $list $item] < 0} {lappend list $item}
    }
    return $list
}

# STUBS AND TRACKS
# A stub is a vertical metal1 strap from a terminal to its net's metal2 track.
proc stub {net x y0 y_track} {
    global tracks stub_width
    set h [expr {$stub_width / 2.0}]
    if {$y_track < $y0} {
        rect metal1 [expr {$x - $h}] [expr {$y_track - 0.19}] [expr {$x + $h}] $y0
    } else {
        rect metal1 [expr {$x - $h}] $y0 [expr {$x + $h}] [expr {$y_track + 0.19}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y_track - 0.13}] [expr {$x + 0.13}] [expr {$y_track + 0.13}]
    dict lappend tracks "$net $y_track" $x
}

proc channel {nets y0} {
    global track_pitch track_width channel_gap
    set y [expr {$y0 + $channel_gap + $track_width / 2.0}]
    set result [dict create]
    foreach net $nets {
        dict set result $net $y
        set y [expr {$y + $track_pitch}]
    }
    return [list $result [expr {$y - $track_pitch + $track_width / 2.0 + $channel_gap}]]
}

# TAP RING
# Contacts stop short of the corners, where the mcon of each well connection sits. Tap
# columns cross the ring from side to side between fingers.
proc tap_ring {kind net x0 y0 x1 y1 y_track {columns {}}} {
    global tap_width
    if {$kind eq "p"} {lassign {nsd nsc} tap contact} else {lassign {psd psc} tap contact}
    set t $tap_width
    set c [expr {$t / 2.0}]
    foreach a $columns {
        set cx [expr {$a + $t}]
        rect $tap $a $y0 $cx $y1
        rect locali $a $y0 $cx $y1
        rect $contact [expr {$a + $c - 0.085}] [expr {$y0 + $t + 0.1}] [expr {$a + $c + 0.085}] [expr {$y1 - $t - 0.1}]
    }
    foreach {a b cx cy} [list $x0 $y0 $x1 [expr {$y0 + $t}] $x0 [expr {$y1 - $t}] $x1 $y1] {
        rect $tap $a $b $cx $cy
        rect locali $a $b $cx $cy
        rect $contact [expr {$a + $t + 0.1}] [expr {$b + $c - 0.085}] [expr {$cx - $t - 0.1}] [expr {$b + $c + 0.085}]
    }
    foreach {a b cx cy} [list $x0 $y0 [expr {$x0 + $t}] $y1 [expr {$x1 - $t}] $y0 $x1 $y1] {
        rect $tap $a $b $cx $cy
        rect locali $a $b $cx $cy
        rect $contact [expr {$a + $c - 0.085}] [expr {$b + $t + 0.1}] [expr {$a + $c + 0.085}] [expr {$cy - $t - 0.1}]
    }
    foreach x [list [expr {$x0 + $c}] [expr {$x1 - $c}]] {
        set y [expr {$y0 + $c}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
        stub $net $x [expr {$y + 0.1}] $y_track
    }
}

# ROW
# A row holds one or more segments side by side, each with its own tap ring and well,
# all on the same channels. A segment's lead runs from its outer well edge to its ring.
proc segment_lead {kind well {side x}} {
    global dnw_margin
    if {$well eq "ns"} {return [expr {($side eq "below" ? 0.6 : 0.4) + $dnw_margin}]}
    return [expr {$kind eq "p" ? 0.2 : 0.0}]
}

proc ring_width {kind fingers} {
    global ring_gap tap_width finger_space group_gap
    set span [expr {-$finger_space}]
    foreach f $fingers {
        if {$f eq "tap"} {
            set span [expr {$span + 2 * $ring_gap + $tap_width - $finger_space}]
            continue
        }
        lassign $f w l left gate right gap
        lassign [dict get [lindex [device_cell $kind $w $l] 1] diff] dx0 dy0 dx1 dy1
        set span [expr {$span + $dx1 - $dx0 + $finger_space + $gap * $group_gap}]
    }
    return [expr {2 * ($tap_width + $ring_gap) + $span}]
}

proc row_width {segments} {
    global segment_gap
    set width [expr {-$segment_gap}]
    foreach segment $segments {
        lassign $segment kind well orient pattern letters
        set fingers [expand $pattern $letters $orient]
        set width [expr {$width + $segment_gap + 2 * [segment_lead $kind $well] + [ring_width $kind $fingers]}]
    }
    return $width
}

# Rows are right-aligned on the bus. From the bottom: source/drain channel, tap rings
# (in deep n-well for "ns"), fingers, gate channel.
proc draw_row {name args} {
    global tracks ycur xright row_index ring_gap tap_width dnw_margin finger_space group_gap segment_gap

    set sd_nets {}
    set gate_nets {}
    set below 0.0
    set above 0.0
    set extension 0.0
    foreach segment $args {
        lassign $segment kind well orient pattern letters
        foreach f [expand $pattern $letters $orient] {
            if {$f eq "tap"} continue
            lassign $f w l left gate right
            set sd_nets [ordered_union $sd_nets [list $left $right]]
            set gate_nets [ordered_union $gate_nets [list $gate]]
            set g [lindex [device_cell $kind $w $l] 1]
            set extension [expr {max($extension, [lindex [dict get $g diff] 1] - [lindex [dict get $g poly] 1])}]
        }
        set sd_nets [ordered_union $sd_nets [list $well]]
        if {$well eq "ns"} {set sd_nets [ordered_union $sd_nets vdd]}
        set below [expr {max($below, [segment_lead $kind $well below])}]
        set above [expr {max($above, [segment_lead $kind $well])}]
    }

    # Supply tracks begin and end every channel. The outer one shields it from the next
    # row's channel, and the inner one keeps the source/drain and gate channels' nearest
    # tracks, which Magic couples across the row, apart.
    set shield [expr {[lindex $args 0 0] eq "n" ? "vss" : "vdd"}]
    set swap [expr {[incr row_index] % 2}]
    set inner [list ${shield}_inner]
    set sd_nets [concat $inner [track_order [lsearch -all -inline -not -exact $sd_nets $shield] $swap] $shield]
    set gate_nets [concat $inner [track_order [lsearch -all -inline -not -exact $gate_nets $shield] [expr {!$swap}]] $shield]
    lassign [channel [lreverse $sd_nets] $ycur] sd_tracks y
    set ring_y0 [expr {$y + $below}]
    set inner_y [expr {$ring_y0 + $tap_width + $ring_gap}]

    # Fingers
    set left_edge [expr {$xright - [row_width $args]}]
    set top $inner_y
    set terminals {}
    set rings {}
    set count 0
    foreach segment $args {
        lassign $segment kind well orient pattern letters
        set lead [segment_lead $kind $well]
        set x0 [expr {$left_edge + $lead}]
        set x [expr {$x0 + $tap_width + $ring_gap}]
        set columns {}
        foreach f [expand $pattern $letters $orient] {
            if {$f eq "tap"} {
                set x [expr {$x - $finger_space + $ring_gap}]
                lappend columns $x
                set x [expr {$x + $tap_width + $ring_gap}]
                continue
            }
            lassign $f w l left gate right gap
            lassign [device_cell $kind $w $l] cell g
            set x [expr {$x + $gap * $group_gap}]
            lassign [dict get $g diff] dx0 dy0 dx1 dy1
            set ox [expr {$x - $dx0}]
            set oy [expr {$inner_y + $extension - $dy0}]
            place $cell $ox $oy
            foreach side {left right} net [list $left $right] {
                set b [dict get $g $side]
                lappend terminals sd $net [expr {$ox + [center $b x]}] [expr {$oy + [lindex $b 1] + 0.1}]
            }
            set b [dict get $g gate]
            lappend terminals gate $gate [expr {$ox + [center $b x]}] [expr {$oy + [center $b y]}]
            set top [expr {max($top, $oy + [lindex [dict get $g poly] 3], $oy + [lindex [dict get $g metal] 3])}]
            set x [expr {$ox + $dx1 + $finger_space}]
            incr count
        }
        set x1 [expr {$x - $finger_space + $ring_gap + $tap_width}]
        lappend rings [list $kind $well $x0 $x1 $columns]
        set left_edge [expr {$x1 + $lead + $segment_gap}]
    }
    set y1 [expr {$top + $ring_gap + $tap_width}]

    # Taps and wells
    foreach ring $rings {
        lassign $ring kind well x0 x1 columns
        set tap_kind [expr {$well eq "ns" ? "n" : $kind}]
        tap_ring $tap_kind $well $x0 $ring_y0 $x1 $y1 [dict get $sd_tracks $well] $columns
        if {$kind eq "p"} {
            rect nwell [expr {$x0 - 0.2}] [expr {$ring_y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
        }
        if {$well eq "ns"} {
            set dnw_x0 [expr {$x0 - $dnw_margin}]
            set dnw_y0 [expr {$ring_y0 - $dnw_margin}]
            set dnw_x1 [expr {$x1 + $dnw_margin}]
            set dnw_y1 [expr {$y1 + $dnw_margin}]
            rect pwell $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
            box values [snapped $dnw_x0]um [snapped $dnw_y0]um [snapped $dnw_x1]um [snapped $dnw_y1]um
            sky130::deep_nwell_draw
            # The kit's ring puts its li line on the box edge, 0.03 um out; tap it at the corner.
            set xc [expr {$dnw_x0 - 0.03}]
            set yc [expr {$dnw_y0 - 0.03}]
            rect viali [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            rect metal1 [expr {$xc - 0.13}] [expr {$yc - 0.145}] [expr {$xc + 0.13}] [expr {$yc + 0.145}]
            stub vdd $xc [expr {$yc + 0.1}] [dict get $sd_tracks vdd]
        }
    }

    # Channels
    lassign [channel $gate_nets [expr {$y1 + $above}]] gate_tracks ycur
    set x0 [lindex $rings 0 2]
    foreach key [list $shield ${shield}_inner] {
        dict lappend tracks "$shield [dict get $gate_tracks $key]" [expr {$x0 + 0.2}]
        dict lappend tracks "$shield [dict get $sd_tracks $key]" [expr {$x0 + 0.2}]
    }
    foreach {side net x yt} $terminals {
        if {$side eq "sd"} {
            stub $net $x $yt [dict get $sd_tracks $net]
        } else {
            stub $net $x $yt [dict get $gate_tracks $net]
        }
    }
    puts "row $name: $count fingers, x [snapped [expr {$xright - [row_width $args]}]] to [snapped $xright], top [snapped $ycur]"
}

# RESISTOR CHAIN
# Bars are drawn upright by the kit's generator and placed turned on their side, so that
# each end lies at x = X + y of the upright cell.
proc resistor_cell {w l} {
    global geometry top
    set suffix [string map {. p} [format %.2f $w]]
    set cell gm1_res_w${suffix}_l[string map {. p} $l]
    if {[info exists geometry($cell)]} {return [list $cell $geometry($cell)]}
    set name sky130_fd_pr__res_high_po_$suffix
    load $cell -silent
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] [list w $w l $l nx 1 guard 0]]
    set g [dict create top [bbox_um xpolycontact -100 0 100 100]]
    load $top
    set geometry($cell) $g
    return [list $cell $g]
}

proc chain_size {w l} {
    global ring_gap tap_width
    lassign [dict get [lindex [resistor_cell $w $l] 1] top] x0 y0 x1 y1
    return [expr {2 * ($tap_width + $ring_gap + $y1)}]
}

# Bar k runs from nets k to k + 1. Neighbouring bars are joined at alternate ends, the
# chain's first net leaves down to the lower channel and its last net up to the upper one.
proc draw_chain {name kind well size nets} {
    global tracks ycur xright ring_gap tap_width
    lassign $size w l
    lassign [resistor_cell $w $l] cell g
    set pitch 1.5
    set bars [expr {[llength $nets] - 1}]
    set first [lindex $nets 0]
    set last [lindex $nets end]

    lassign [channel [list $well $first] $ycur] sd_tracks y
    set x0 [expr {$xright - [chain_size $w $l]}]
    set ring_y0 $y
    set inner_x [expr {$x0 + $tap_width + $ring_gap}]
    set inner_y [expr {$y + $tap_width + $ring_gap}]
    lassign [dict get $g top] ex0 ey0 ex1 ey1
    set xc [expr {$inner_x + $ey1}]
    set reach [expr {($ey0 + $ey1) / 2.0}]

    for {set k 0} {$k < $bars} {incr k} {
        set yk [expr {$inner_y + 0.3 + $k * $pitch}]
        box values 0 0 0 0
        getcell $cell 90 child 0 0 parent [snapped $xc]um [snapped $yk]um
        if {$k < $bars - 1} {
            set xj [expr {$k % 2 ? $xc - $reach : $xc + $reach}]
            rect metal1 [expr {$xj - 0.15}] [expr {$yk - 0.125}] [expr {$xj + 0.15}] [expr {$yk + $pitch + 0.125}]
        }
    }
    set top [expr {$inner_y + 0.3 + ($bars - 1) * $pitch}]
    set x1 [expr {$xc + $ey1 + $ring_gap + $tap_width}]
    set y1 [expr {$top + 0.3 + $ring_gap + $tap_width}]
    tap_ring n $well $x0 $ring_y0 $x1 $y1 [dict get $sd_tracks $well]

    lassign [channel [list $last $well] $y1] gate_tracks ycur
    stub $first [expr {$xc - $reach}] [expr {$inner_y + 0.3}] [dict get $sd_tracks $first]
    set xl [expr {($bars - 1) % 2 ? $xc - $reach : $xc + $reach}]
    stub $last $xl $top [dict get $gate_tracks $last]
    dict lappend tracks "$well [dict get $gate_tracks $well]" [expr {$x0 + 0.2}]
    puts "row $name: $bars resistors, x [snapped $x0] to [snapped $x1], top [snapped $ycur]"
}

# MIM
proc mim_cell {parameters} {
    global top
    load gm1_mim -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] $parameters]
    set g [dict create plate [bbox_um metal3 -100 -100 100 100] top [bbox_um mimcc -100 -100 100 100]]
    load $top
    return $g
}

# DRAWING
drc off
snap internal
load $top -silent
if {$mim ne ""} {set mim_geometry [mim_cell [dict filter $mim key w l]]}

set xright 0.0
foreach row $rows {
    if {[lindex $row 1] eq "r"} {
        set width [chain_size {*}[lindex $row 3]]
    } else {
        set width [row_width [lrange $row 1 end]]
    }
    set xright [expr {max($xright, $width)}]
}
set tracks [dict create]
set row_index 0
set ycur 0.0
foreach row $rows {
    if {[lindex $row 1] eq "r"} {draw_chain {*}$row} else {draw_row {*}$row}
}

# BUS
# Nets that leave their channel, and every port, get a metal3 spine.
set count [dict create]
dict for {key xs} $tracks {dict incr count [lindex $key 0]}
set spines {}
set plate_net [expr {$mim eq "" ? "" : [dict get $mim bottom]}]
foreach net [ordered_union $spine_order [dict keys $count]] {
    if {$net ne $plate_net && [dict exists $count $net] && ([dict get $count $net] > 1 || $net in $ports)} {
        lappend spines $net
    }
}
if {$plate_net ne ""} {lappend spines $plate_net}
set bus_x0 [expr {$xright + 1.5}]
set spine_x [dict create]
set spine_y [dict create]
foreach net $spines {
    dict set spine_x $net [expr {$bus_x0 + [lsearch $spines $net] * $spine_pitch}]
}
# The MIM's plate keeps 1.34 um from unrelated metal3 (capm.11).
if {$plate_net ne ""} {dict set spine_x $plate_net [expr {[dict get $spine_x $plate_net] + 1.5}]}

dict for {key xs} $tracks {
    lassign $key net y
    set xs [lsort -real $xs]
    set x0 [expr {[lindex $xs 0] - 0.2}]
    set x1 [expr {[lindex $xs end] + 0.2}]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        set x1 [expr {$sx + 0.3}]
        rect via2 [expr {$sx - 0.14}] [expr {$y - 0.14}] [expr {$sx + 0.14}] [expr {$y + 0.14}]
        dict lappend spine_y $net $y
    }
    rect metal2 $x0 [expr {$y - $track_width / 2.0}] $x1 [expr {$y + $track_width / 2.0}]
}

# MIM beside its bottom plate's spine. The metal4 strap of the top plate runs level with
# one of the top plate net's own tracks, where no other net's track lies beneath it.
if {$mim ne ""} {
    lassign [dict get $mim_geometry plate] px0 py0 px1 py1
    lassign [dict get $mim_geometry top] tx0 ty0 tx1 ty1
    set mx [expr {[dict get $spine_x $plate_net] + $spine_width / 2.0 - $px0 - 0.1}]
    set net [dict get $mim top]
    set ys [lsort -real [dict get $spine_y $net]]
    set yc [lindex $ys [expr {[llength $ys] / 2}]]
    set my [expr {$yc - ($ty0 + $ty1) / 2.0}]
    place gm1_mim $mx $my
    set sx [dict get $spine_x $net]
    rect metal4 [expr {$sx - 0.4}] [expr {$yc - 0.4}] [expr {$mx + $tx0 + 1.0}] [expr {$yc + 0.4}]
    rect via3 [expr {$sx - 0.16}] [expr {$yc - 0.16}] [expr {$sx + 0.16}] [expr {$yc + 0.16}]
}

# Spines and port labels
foreach net $spines {
    set x [dict get $spine_x $net]
    set ys [lsort -real [dict get $spine_y $net]]
    set y0 [expr {[lindex $ys 0] - 0.3}]
    set y1 [expr {[lindex $ys end] + 0.3}]
    rect metal3 [expr {$x - $spine_width / 2.0}] $y0 [expr {$x + $spine_width / 2.0}] $y1
    if {$net in $ports} {
        box values [snapped [expr {$x - 0.2}]]um [snapped [expr {$y1 - 0.4}]]um [snapped [expr {$x + 0.2}]]um [snapped $y1]um
        label $net c metal3
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# OUTPUT
select top cell
puts "texfill_gm1: [snapped [expr {[magic::i2u [box width]]}]] um x [snapped [expr {[magic::i2u [box height]]}]] um"
file mkdir $out
cd $out
writeall force
gds write $top.gds
quit -noprompt
