# Slitau core, drawn from the SG13G2 device generators into $SLITAU_LAYOUT_DIR or build/layout/slitau_core (um)

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

if {[info exists env(SLITAU_LAYOUT_DIR)]} {
    set outdir $env(SLITAU_LAYOUT_DIR)
} else {
    set outdir build/layout/slitau_core
}
file mkdir $outdir
cd $outdir
foreach stale [glob -nocomplain *.mag *.gds *.ext] {
    file delete $stale
}
# a fixed seed, so that a rerun writes the same GDS
random seed 1
drc off

# Device sizes {kind w l nf}, as in the schematics
set sizes(comp) {
    Mrn    {nmos 0.15 0.13 1}
    Mrp    {pmos 0.3  0.5  1}
    Mfoot  {nmos 1    0.13 1}
    Mclamp {pmos 0.15 0.13 1}
    Mn2    {nmos 0.15 0.5  1}
    Mp2    {pmos 0.6  0.13 1}
    Mn3    {nmos 0.3  0.13 1}
    Mp3    {pmos 0.6  0.13 1}
    Mn4    {nmos 0.6  0.13 1}
    Mp4    {pmos 1.55 0.18 1}
}
set sizes(pair) {
    Mn1    {nmos 0.57 10.5 1}
    Mp1    {pmos 7.2  0.84 2}
}
set sizes(reset) {
    Mreset {nmos 0.3 0.13 1}
}
set sizes(xor) {
    Mna1 {nmos 2    0.13 1}
    Mpa1 {pmos 1    0.13 1}
    Mna2 {nmos 0.3  0.13 1}
    Mpa2 {pmos 0.78 0.18 1}
    Mnb1 {nmos 2    0.13 1}
    Mpb1 {pmos 1    0.13 1}
    Mnb2 {nmos 0.3  0.13 1}
    Mpb2 {pmos 0.78 0.18 1}
    Mpu1 {pmos 1.04 0.18 1}
    Mpu2 {pmos 1.04 0.18 1}
    Mpu3 {pmos 1.04 0.18 1}
    Mpu4 {pmos 1.04 0.18 1}
    Mpd1 {nmos 0.4  0.13 1}
    Mpd2 {nmos 0.4  0.13 1}
    Mpd3 {nmos 0.4  0.13 1}
    Mpd4 {nmos 0.4  0.13 1}
    Mpd5 {nmos 0.4  0.13 1}
    Mpd6 {nmos 0.4  0.13 1}
    Mpd7 {nmos 0.4  0.13 1}
    Mpd8 {nmos 0.4  0.13 1}
}
# One ladder switch with its driver, in the fingers of the schematic. The
# PMOS is two halves in series with a pull-down on their middle node.
set sizes(slice) {
    Mn   {nmos 6    0.3  2}
    Mpa  {pmos 24   0.3  4}
    Mpb  {pmos 24   0.3  4}
    Mmid {nmos 0.15 0.13 1}
    Mdna {nmos 0.15 0.13 1}
    Mdnb {nmos 0.15 0.13 1}
    Mdpa {pmos 0.3  0.5  1}
    Mdpb {pmos 0.3  0.5  1}
    Min {nmos 0.15 0.13 1}
    Mip {pmos 0.3  0.5  1}
}
set sizes(enb) {
    Mebn {nmos 0.15 0.13 1}
    Mebp {pmos 0.3  0.5  1}
}

# Layout grid
set pitch 0.55
set railw 0.5

# ---------------------------------------------------------------- geometry

proc label_port {name layer x y {w 0.4} {h 0.4}} {
    pad $layer $x $y $w $h
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# ---------------------------------------------------------------- devices

# Generate one device of total width w in nf fingers and measure its contacts
# in its own frame. NMOS get their gate contact on top and PMOS at the bottom,
# facing the channel. The generator takes the width of one finger.
proc device {kind w l nf {contacts {}}} {
    global geom
    if {$contacts eq {}} {
        set contacts [expr {$kind eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    }
    set finger [expr {$w / double($nf)}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $finger l $l nf $nf m 1 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
    if {[info exists geom($cell)]} {
        return $cell
    }
    load $cell
    select top cell
    set bb [box values]
    box values {*}$bb
    select clear
    select area ndc,pdc
    set sd [select bbox]
    select clear
    select area nfet,pfet
    set gate [select bbox]
    box values [lindex $bb 0] [lindex $gate 3] [lindex $bb 2] [lindex $bb 3]
    select clear
    select area pc
    set gtop [select bbox]
    box values [lindex $bb 0] [lindex $bb 1] [lindex $bb 2] [lindex $gate 1]
    select clear
    select area pc
    set gbot [select bbox]
    select clear
    save $cell
    set x0 [lindex $sd 0]
    set step [expr {([lindex $sd 2] - $x0 - 0.16) / double($nf)}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x0 + 0.08 + $k * $step}]
    }
    dict set g bbox $bb
    dict set g nf $nf
    dict set g sdx $xs
    dict set g sdy [list [lindex $sd 1] [lindex $sd 3]]
    dict set g gate $gate
    if {[lindex $gtop 2] - [lindex $gtop 0] > 0.01} {
        dict set g gtop [list [lindex $gtop 1] [lindex $gtop 3]]
    }
    if {[lindex $gbot 2] - [lindex $gbot 0] > 0.01} {
        dict set g gbot [list [lindex $gbot 1] [lindex $gbot 3]]
    }
    set geom($cell) $g
    return $cell
}

# Place a device with its origin at (x, y); orient is 0, h (mirrored in x) or 90
proc place {name cell x y {orient 0}} {
    global inst
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y $orient
    }
    identify $name
    set inst($name) [list $cell $x $y $orient]
}

# Point of a device frame in the cell
proc xform {name px py} {
    global inst
    lassign $inst($name) cell x y orient
    switch -- $orient {
        0   {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        h   {return [list [expr {$x - $px}] [expr {$y + $py}]]}
        90  {return [list [expr {$x + $py}] [expr {$y - $px}]]}
        default {error "orientation $orient"}
    }
}

proc g {name key} {
    global inst geom
    return [dict get $geom([lindex $inst($name) 0]) $key]
}

# Centre of source/drain contact k (0 is the left one in the device frame)
proc sd {name k} {
    set ys [g $name sdy]
    set px [lindex [g $name sdx] $k]
    return [xform $name $px [expr {([lindex $ys 0] + [lindex $ys 1]) / 2.0}]]
}

# Contact k as a box in the cell, for 0 and h only
proc sdbox {name k} {
    lassign [sd $name $k] x y
    set ys [g $name sdy]
    set dy [expr {$y - ([lindex $ys 0] + [lindex $ys 1]) / 2.0}]
    return [list $x [expr {[lindex $ys 0] + $dy}] [expr {[lindex $ys 1] + $dy}]]
}

# Gate contact of finger f: x and its y span, for 0 and h only
proc gc {name f {side {}}} {
    set xs [g $name sdx]
    set px [expr {([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2.0}]
    if {$side eq {}} {
        set side [expr {[dict exists $::geom([lindex $::inst($name) 0]) gtop] ? "gtop" : "gbot"}]
    }
    set ys [g $name $side]
    lassign [xform $name $px 0] x dy
    return [list $x [expr {[lindex $ys 0] + $dy}] [expr {[lindex $ys 1] + $dy}]]
}

# ---------------------------------------------------------------- wiring

# Contact k straight to a rail on metal1
proc to_rail {name k yrail} {
    lassign [sdbox $name $k] x y0 y1
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $yrail)}] [expr {$x + 0.13}] [expr {max($y1, $yrail)}]
}

# Contact k up or down to the metal2 track at y: vias at the contact edge
# nearest the track, metal3 riser, via2 onto the track unless the riser
# lands on the pad of a via next to it
proc to_track {name k y {landing 1}} {
    lassign [sdbox $name $k] x y0 y1
    if {$y > $y1} {
        set vy [expr {$y1 - 0.15}]
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.4}] [expr {$x + 0.13}] $y1
    } else {
        set vy [expr {$y0 + 0.15}]
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y0 + 0.4}]
    }
    pad m2 $x $vy 0.3 0.5
    pad via1 $x $vy 0.2 0.2
    via 2 $x $vy
    wire m3 $x $vy $x $y
    if {$landing} {
        via 2 $x $y
    }
}

# Gate of finger f to the metal2 track at y on metal1
proc gate_to_track {name f y} {
    lassign [gc $name $f] x y0 y1
    if {$y > $y1} {
        rect m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y
    } else {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y1
    }
    via 1 $x $y
}

# Metal1 strap over the gate contacts of all fingers
proc gate_strap {name} {
    set nf [g $name nf]
    lassign [gc $name 0] xa y0 y1
    lassign [gc $name [expr {$nf - 1}]] xb
    rect m1 [expr {min($xa, $xb) - 0.13}] $y0 [expr {max($xa, $xb) + 0.13}] $y1
}

proc track {y x0 x1} {
    wire m2 [expr {min($x0, $x1) - 0.05}] $y [expr {max($x0, $x1) + 0.05}] $y
}

# Rails with their taps: vss over a p+ tap, vdd over an n+ tap in the well
proc vss_rail {x0 x1 y} {
    global railw
    rect m1 $x0 [expr {$y - $railw / 2.0}] $x1 [expr {$y + $railw / 2.0}]
    rect psd [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect psc [expr {$x0 + 0.4}] [expr {$y - 0.08}] [expr {$x1 - 0.4}] [expr {$y + 0.08}]
}

proc vdd_rail {x0 x1 y} {
    global railw
    rect m1 $x0 [expr {$y - $railw / 2.0}] $x1 [expr {$y + $railw / 2.0}]
    rect nsd [expr {$x0 + 0.3}] [expr {$y - 0.15}] [expr {$x1 - 0.3}] [expr {$y + 0.15}]
    rect nsc [expr {$x0 + 0.4}] [expr {$y - 0.08}] [expr {$x1 - 0.4}] [expr {$y + 0.08}]
}

# Start a fresh cell
proc begin {cell} {
    global inst
    array unset inst
    load $cell
    select top cell
    box values 0 0 0 0
}

# Generate the devices of one leaf
proc make_devices {leaf} {
    global sizes cellof
    foreach {name size} $sizes($leaf) {
        lassign $size kind w l nf
        set cellof($leaf,$name) [device $kind $w $l $nf]
    }
}

# Two rows of devices in columns, NMOS over the vss rail at y = 0 and PMOS
# under the vdd rail, with ntracks metal2 tracks between the gate contacts,
# the first no lower than base. A cell without PMOS gets no vdd rail.
# nudge(leaf,name) moves an NMOS off its column centre.
# Returns the column centres, the track heights and the cell size.
proc two_rows {leaf cols ntracks minH left right {base 0}} {
    global cellof geom pitch nudge
    set x $left
    set xs {}
    foreach col $cols {
        set widest 0
        foreach name $col {
            if {$name eq "-"} continue
            set sx [dict get $geom($cellof($leaf,$name)) sdx]
            set widest [expr {max($widest, [lindex $sx end] - [lindex $sx 0] + 0.3)}]
        }
        lappend xs [expr {$x + $widest / 2.0}]
        set x [expr {$x + $widest + 0.35}]
    }
    set width [expr {$x - 0.35 + $right}]

    # NMOS diffusion bottoms at 0.65
    set top 0
    foreach col $cols cx $xs {
        set name [lindex $col 0]
        if {$name eq "-"} continue
        set gd $geom($cellof($leaf,$name))
        set sx [dict get $gd sdx]
        set ox [expr {$cx - ([lindex $sx 0] + [lindex $sx end]) / 2.0}]
        if {[info exists nudge($leaf,$name)]} {
            set ox [expr {$ox + $nudge($leaf,$name)}]
        }
        set oy [expr {0.65 - ([lindex [dict get $gd sdy] 0] - 0.07)}]
        place $name $cellof($leaf,$name) [snap $ox] [snap $oy]
        set top [expr {max($top, $oy + [lindex [dict get $gd gtop] 1])}]
    }
    set tracks {}
    set first [expr {max($top + 0.25, $base)}]
    for {set i 0} {$i < $ntracks} {incr i} {
        lappend tracks [snap [expr {$first + $i * $pitch}]]
    }

    # PMOS diffusion tops level, gate contacts clear of the last track
    set reach 0
    foreach col $cols {
        set name [lindex $col 1]
        if {$name eq "-"} continue
        set gd $geom($cellof($leaf,$name))
        set reach [expr {max($reach, [lindex [dict get $gd sdy] 1] + 0.07 - [lindex [dict get $gd gbot] 0])}]
    }
    if {$reach == 0} {
        set height [snap [expr {max($minH, [lindex $tracks end] + 0.4)}]]
        vss_rail 0 $width 0
        return [dict create xs $xs tracks $tracks width [snap $width] height $height]
    }
    set ptop [expr {[lindex $tracks end] + 0.25 + $reach}]
    set height [snap [expr {max($minH, $ptop + 0.6)}]]
    set ptop [expr {$height - 0.6}]
    set wellbottom $height
    foreach col $cols cx $xs {
        set name [lindex $col 1]
        if {$name eq "-"} continue
        set gd $geom($cellof($leaf,$name))
        set sx [dict get $gd sdx]
        set ox [expr {$cx - ([lindex $sx 0] + [lindex $sx end]) / 2.0}]
        set oy [expr {$ptop - ([lindex [dict get $gd sdy] 1] + 0.07)}]
        place $name $cellof($leaf,$name) [snap $ox] [snap $oy]
        set wellbottom [expr {min($wellbottom, $oy + [lindex [dict get $gd sdy] 0] - 0.07)}]
    }

    vss_rail 0 $width 0
    vdd_rail 0 $width $height
    set well [snap [expr {min($wellbottom - 0.35, $height - 0.45)}]]
    rect nwell 0 $well $width [expr {$height + 0.45}]
    return [dict create xs $xs tracks $tracks width [snap $width] height $height well $well]
}

# ---------------------------------------------------------------- leaves

# Comparator without its input pair: hold inverter, footer and clamp,
# second inverter and output buffer. Ports on metal2 tracks.
proc comp_leaf {minH} {
    global port
    make_devices comp
    begin core_comp
    set L [two_rows comp {{Mrn Mrp} {Mfoot Mclamp} {Mn2 Mp2} {Mn3 Mp3} {Mn4 Mp4}} 7 $minH 1.4 1.0]
    lassign [dict get $L tracks] tx1 trst tfoot trun tx2 tx3 tout
    set H [dict get $L height]
    set W [dict get $L width]

    # hold inverter
    gate_to_track Mrn 0 $trst
    gate_to_track Mrp 0 $trst
    to_track Mrn 0 $trun
    to_track Mrp 0 $trun [expr {abs([lindex [sd Mrn 0] 0] - [lindex [sd Mrp 0] 0]) > 0.45}]
    to_rail Mrn 1 0
    to_rail Mrp 1 $H

    # footer and clamp
    gate_to_track Mfoot 0 $trun
    gate_to_track Mclamp 0 $trun
    to_rail Mfoot 0 0
    to_track Mfoot 1 $tfoot
    to_track Mclamp 0 $tx1
    to_rail Mclamp 1 $H

    # inverters
    foreach {n p in out} {Mn2 Mp2 tx1 tx2  Mn3 Mp3 tx2 tx3  Mn4 Mp4 tx3 tout} {
        gate_to_track $n 0 [set $in]
        gate_to_track $p 0 [set $in]
        to_track $n 0 [set $out]
        to_track $p 0 [set $out] [expr {abs([lindex [sd $n 0] 0] - [lindex [sd $p 0] 0]) > 0.45}]
        to_rail $n 1 0
        to_rail $p 1 $H
    }

    # tracks and port points
    track $tfoot 0.35 [lindex [sd Mfoot 1] 0]
    track $tx1 0.35 [lindex [gc Mn2 0] 0]
    track $trst 0.35 [lindex [gc Mrn 0] 0]
    track $trun [lindex [sd Mrp 0] 0] [lindex [gc Mfoot 0] 0]
    track $tx2 [lindex [sd Mn2 0] 0] [lindex [gc Mn3 0] 0]
    track $tx3 [lindex [sd Mn3 0] 0] [lindex [gc Mn4 0] 0]
    track $tout 0.95 [lindex [sd Mn4 0] 0]
    set port(comp) [dict create foot [list 0.35 $tfoot] x1 [list 0.35 $tx1] \
        rst [list 0.35 $trst] out [list 0.95 $tout] width $W height $H]
    save core_comp
}

# Reset switch: one NMOS from sense to vss
proc reset_leaf {minH} {
    global port
    make_devices reset
    begin core_reset
    set L [two_rows reset {{Mreset -}} 2 $minH 1.0 1.0]
    lassign [dict get $L tracks] tsense trst
    set H [dict get $L height]
    set W [dict get $L width]
    gate_to_track Mreset 0 $trst
    to_track Mreset 0 $tsense
    to_rail Mreset 1 0
    track $tsense 0.35 [lindex [sd Mreset 0] 0]
    track $trst [lindex [gc Mreset 0] 0] [expr {$W - 0.35}]
    set port(reset) [dict create sense [list 0.35 $tsense] rst [list [expr {$W - 0.35}] $trst] \
        width $W height $H]
    save core_reset
}

# Heights in the pair block: the turned Mn1 from the vss rail up, then the
# sense track clear of its drain's via pad and the x1 track one track higher
# up, so that the two do not run side by side.
proc pair_rows {} {
    global sizes geom pitch
    lassign [dict get $sizes(pair) Mn1] kind wn ln
    set ncell [device nmos $wn $ln 1 {topc 1 botc 1}]
    set csd [lindex [dict get $geom($ncell) sdx] 1]
    set cy [expr {0.65 + $csd + 0.15}]
    set ytop [expr {$cy + $csd}]
    set tsense [snap [expr {$ytop + 0.6}]]
    return [list $ncell $cy $ytop [expr {$cy - $csd}] $tsense [expr {$tsense + 2 * $pitch}]]
}

# First stages of both comparators at the axis (x = 0), in one orientation:
# Mn1 turned so that its drain is on top, Mp1 with the drain finger pair in
# the middle, and a shorted dummy at each end of both rows.
proc pair_block {minH} {
    global sizes geom port
    lassign [dict get $sizes(pair) Mp1] kind wp lp nfp
    lassign [pair_rows] ncell cy ytop ybot tsense tx1
    set pcell [device pmos $wp $lp $nfp]
    set dcell [device pmos [expr {$wp / $nfp}] $lp 1 {topc 1 botc 0}]
    begin core_pair

    # Mn1 row, turned: contact 0 on top, gate contacts along both sides
    set ng $geom($ncell)
    set gin [lindex [dict get $ng gtop] 0]
    set gout [lindex [dict get $ng gtop] 1]
    set glen [expr {-[lindex [dict get $ng gate] 0] - 0.02}]
    set xn {-2.7 -0.9 0.9 2.7}
    foreach name {DnL Mn1A Mn1B DnR} x $xn {
        place $name $ncell $x [snap $cy] 90
    }

    # dummies: contacts and gates on one metal1 frame down to vss
    foreach x {-2.7 2.7} {
        rect m1 [expr {$x - $gout}] [expr {$ytop - 0.13}] [expr {$x + $gout}] [expr {$ytop + 0.13}]
        rect m1 [expr {$x - $gout}] [expr {$cy - $glen}] [expr {$x - $gin}] [expr {$ytop + 0.13}]
        rect m1 [expr {$x + $gin}] [expr {$cy - $glen}] [expr {$x + $gout}] [expr {$ytop + 0.13}]
        rect m1 [expr {$x - $gout}] 0 [expr {$x + $gout}] [expr {$cy - $glen + 0.1}]
    }

    # Mn1 of A and B: gate strips up to the sense track, drain to x1,
    # source to the foot track above the vss rail
    foreach x {-0.9 0.9} {
        foreach side {-1 1} {
            set xs [expr {$x + $side * ($gin + $gout) / 2.0}]
            rect m1 [expr {$xs - 0.08}] [expr {$cy - $glen}] [expr {$xs + 0.08}] $tsense
            via 1 $xs $tsense
        }
        pad m2 $x $ytop 0.3 0.5
        pad via1 $x $ytop 0.2 0.2
        via 2 $x $ytop
        wire m3 $x $ytop $x $tx1
        via 2 $x $tx1
        via 1 $x $ybot
    }

    # Mp1 row under the vdd rail, drain in the middle
    set pg $geom($pcell)
    set reach [expr {[lindex [dict get $pg sdy] 1] + 0.07 - [lindex [dict get $pg gbot] 0]}]
    set H [snap [expr {max($minH, $tx1 + 0.25 + $reach + 0.6)}]]
    set ptop [expr {$H - 0.6}]
    set xhalf [expr {[lindex [dict get $pg sdx] end] + 0.15}]
    set xa [expr {$xhalf + 0.175}]
    set dg $geom($dcell)
    set dhalf [expr {[lindex [dict get $dg sdx] end] + 0.15}]
    set xd [expr {2 * $xhalf + 0.35 + 0.175 + $dhalf}]
    set py [snap [expr {$ptop - [lindex [dict get $pg sdy] 1] - 0.07}]]
    set dy [snap [expr {$ptop - [lindex [dict get $dg sdy] 1] - 0.07}]]
    place Mp1A $pcell [snap [expr {-$xa}]] $py
    place Mp1B $pcell [snap $xa] $py
    place DpL $dcell [snap [expr {-$xd}]] $dy
    place DpR $dcell [snap $xd] $dy
    foreach name {DpL DpR} {
        lassign [sdbox $name 0] xl y0 y1
        lassign [sdbox $name 1] xr
        rect m1 [expr {$xl - 0.13}] [expr {$y1 - 0.2}] [expr {$xr + 0.13}] $H
    }
    foreach name {Mp1A Mp1B} finger {0 1} {
        to_rail $name 0 $H
        to_rail $name 2 $H
        to_track $name 1 $tx1
        gate_strap $name
        gate_to_track $name $finger $tsense
    }

    set W [snap [expr {$xd + $dhalf + 0.6}]]
    vss_rail [expr {-$W}] $W 0
    vdd_rail [expr {-$W}] $W $H
    set wellbottom [expr {min($py + [lindex [dict get $pg sdy] 0], $dy + [lindex [dict get $dg sdy] 0]) - 0.07 - 0.35}]
    rect nwell [expr {-$W}] $wellbottom $W [expr {$H + 0.45}]

    # tracks out to both edges
    set edge [expr {$W - 0.35}]
    foreach s {-1 1} {
        track $tsense [expr {$s * (0.9 - ($gin + $gout) / 2.0)}] [expr {$s * $edge}]
        track $tx1 [expr {$s * 0.9}] [expr {$s * $edge}]
        track $ybot [expr {$s * 0.9}] [expr {$s * $edge}]
    }
    set port(pair) [dict create sense $tsense x1 $tx1 foot $ybot edge $edge width [expr {2 * $W}] height $H]
    save core_pair
}

# XOR, mirror-symmetric: the a side on the left, the b side on the right.
# Right-hand devices use their contacts the other way round, so the two
# halves are mirror images. a and b enter at the two ends, y in the middle.
proc xor_leaf {minH} {
    global port
    make_devices xor
    begin core_xor
    set L [two_rows xor {{Mna1 Mpa1} {Mna2 Mpa2} {Mpd2 Mpu1} {Mpd1 -} {Mpd5 Mpu2} {Mpd6 -}
        {Mpd8 -} {Mpd7 Mpu4} {Mpd3 -} {Mpd4 Mpu3} {Mnb2 Mpb2} {Mnb1 Mpb1}} 7 $minH 1.0 1.0]
    lassign [dict get $L tracks] tpd ty tan tbn tad tbd tpu
    set H [dict get $L height]
    set W [dict get $L width]

    # input buffers
    foreach {n1 p1 n2 p2 out1 out2 near far} {Mna1 Mpa1 Mna2 Mpa2 tan tad 0 1  Mnb1 Mpb1 Mnb2 Mpb2 tbn tbd 1 0} {
        gate_to_track $n1 0 $tpd
        gate_to_track $p1 0 $tpd
        to_track $n1 $near [set $out1]
        to_track $p1 $near [set $out1] 0
        to_rail $n1 $far 0
        to_rail $p1 $far $H
        gate_to_track $n2 0 [set $out1]
        gate_to_track $p2 0 [set $out1]
        to_track $n2 $near [set $out2]
        to_track $p2 $near [set $out2] 0
        to_rail $n2 $far 0
        to_rail $p2 $far $H
    }

    # pull-up stacks and pull-down pairs, left half then its mirror
    foreach {lo mid pin pout up ud gfoot gup k0 k1 tin tout} {
        Mpd2 Mpd1 Mpd5 Mpd6 Mpu1 Mpu2 tbd tad 0 1 tan tbn
        Mpd4 Mpd3 Mpd7 Mpd8 Mpu3 Mpu4 tad tbd 1 0 tbn tan
    } {
        gate_to_track $lo 0 [set $gfoot]
        gate_to_track $up 0 [set $gfoot]
        to_rail $lo $k0 0
        to_track $lo $k1 $tpd
        to_track $up $k0 $tpu
        to_rail $up $k1 $H
        gate_to_track $mid 0 [set $gup]
        to_track $mid $k0 $tpd
        to_track $mid $k1 $ty
        gate_to_track $pin 0 [set $tin]
        gate_to_track $ud 0 [set $tin]
        to_track $pin $k0 $ty
        to_track $ud $k0 $ty 0
        to_track $pin $k1 $tpd
        to_track $ud $k1 $tpu
        gate_to_track $pout 0 [set $tout]
        to_track $pout $k0 $tpd
        to_rail $pout $k1 0
    }

    # tracks
    track $tpd 0.35 [lindex [gc Mna1 0] 0]
    track $tpd [lindex [gc Mnb1 0] 0] [expr {$W - 0.35}]
    track $tpd [lindex [sd Mpd2 1] 0] [lindex [sd Mpd1 0] 0]
    track $tpd [lindex [sd Mpd5 1] 0] [lindex [sd Mpd6 0] 0]
    track $tpd [lindex [sd Mpd8 1] 0] [lindex [sd Mpd7 0] 0]
    track $tpd [lindex [sd Mpd3 1] 0] [lindex [sd Mpd4 0] 0]
    track $tpu [lindex [sd Mpu1 0] 0] [lindex [sd Mpu2 1] 0]
    track $tpu [lindex [sd Mpu4 0] 0] [lindex [sd Mpu3 1] 0]
    track $ty [lindex [sd Mpd1 1] 0] [lindex [sd Mpd3 0] 0]
    track $tan [lindex [sd Mna1 0] 0] [lindex [gc Mpd8 0] 0]
    track $tbn [lindex [gc Mpd6 0] 0] [lindex [sd Mnb1 1] 0]
    track $tad [lindex [sd Mna2 0] 0] [lindex [gc Mpd4 0] 0]
    track $tbd [lindex [gc Mpd2 0] 0] [lindex [sd Mnb2 1] 0]
    set port(xor) [dict create a [list 0.35 $tpd] b [list [expr {$W - 0.35}] $tpd] \
        y [list [snap [expr {$W / 2.0}]] $ty] width $W height $H well [dict get $L well]]
    save core_xor
}

# One ladder switch slice: NOR(s, enb) driver, local inverter and the
# transmission gate from t_in (left) to t_out (right). enb runs edge to edge,
# and t_out leaves on the t_next track at the right edge, where the next slice
# takes it as its t_in. The PMOS halves have the taps on their inner contacts
# and the middle node on the outer ones, on the top track.
proc slice_leaf {minH} {
    global port cellof geom nudge
    make_devices slice
    begin core_slice

    # The pull-down sits under the second PMOS half with its drain contact
    # right below the half's centre contact, so that both risers meet on
    # one via and miss the tap risers beside them.
    set sx [dict get $geom($cellof(slice,Mmid)) sdx]
    set nudge(slice,Mmid) [expr {([lindex $sx end] - [lindex $sx 0]) / 2.0}]
    set L [two_rows slice {{Mdna Mdpa} {Mdnb Mdpb} {Min Mip} {Mn Mpa} {Mmid Mpb}} 8 $minH 1.55 0.6]
    lassign [dict get $L tracks] ts tdp tgn tgp tenb tin tnext tmid
    set H [dict get $L height]
    set W [dict get $L width]

    # NOR: parallel NMOS, series PMOS through dp
    gate_to_track Mdna 0 $ts
    gate_to_track Mdpa 0 $ts
    to_track Mdna 0 $tgn
    to_rail Mdna 1 0
    to_rail Mdpa 0 $H
    to_track Mdpa 1 $tdp
    gate_to_track Mdnb 0 $tenb
    gate_to_track Mdpb 0 $tenb
    to_rail Mdnb 0 0
    to_track Mdnb 1 $tgn
    to_track Mdpb 0 $tdp
    to_track Mdpb 1 $tgn 0

    # inverter
    gate_to_track Min 0 $tgn
    gate_to_track Mip 0 $tgn
    to_track Min 0 $tgp
    to_track Mip 0 $tgp 0
    to_rail Min 1 0
    to_rail Mip 1 $H

    # transmission gate, the PMOS halves and the middle node's pull-down
    gate_strap Mn
    gate_strap Mpa
    gate_strap Mpb
    gate_to_track Mn 0 $tgn
    gate_to_track Mpa 0 $tgp
    gate_to_track Mpb 0 $tgp
    gate_to_track Mmid 0 $tgp
    foreach k {0 1 2} t {tin tnext tin} {
        to_track Mn $k [set $t]
    }
    foreach k {0 1 2 3 4} t {tmid tin tmid tin tmid} {
        to_track Mpa $k [set $t] [expr {$t eq "tmid"}]
    }
    foreach k {0 1 2 3 4} t {tmid tnext tmid tnext tmid} {
        to_track Mpb $k [set $t] [expr {$k != 2}]
    }
    to_track Mmid 0 $tmid
    to_rail Mmid 1 0

    # t_in comes in on the t_next track and steps down to its own at the jog
    set jog 1.2
    via 2 $jog $tin
    via 2 $jog $tnext
    wire m3 $jog $tin $jog $tnext
    track $tnext 0 $jog
    track $tin $jog [lindex [sd Mn 2] 0]
    track $tnext [lindex [sd Mn 1] 0] $W
    track $ts 0.6 [lindex [gc Mdna 0] 0]
    track $tdp [lindex [sd Mdpa 1] 0] [lindex [sd Mdpb 0] 0]
    track $tgn [lindex [sd Mdna 0] 0] [lindex [gc Mn 0] 0]
    track $tgp [lindex [sd Min 0] 0] [lindex [gc Mmid 0] 0]
    track $tmid [lindex [sd Mpa 0] 0] [lindex [sd Mpb 4] 0]
    track $tenb 0 $W
    set port(slice) [dict create s [list 0.6 $ts] t [list [lindex [sd Mn 1] 0] $tnext] \
        tin $tin tnext $tnext enb $tenb base [lindex [dict get $L tracks] 0] width $W height $H \
        well [dict get $L well]]
    save core_slice
}

# en inverter of one switch set, on the slice's rails and tracks, with enb
# out to the left edge and both ports at the right
proc enb_leaf {} {
    global port
    make_devices enb
    begin core_enb
    set S $port(slice)
    set L [two_rows enb {{Mebn Mebp}} 7 [dict get $S height] 0.6 1.4 [dict get $S base]]
    set H [dict get $L height]
    set W [dict get $L width]
    set ten [lindex [dict get $L tracks] 0]
    set tenb [dict get $S enb]
    gate_to_track Mebn 0 $ten
    gate_to_track Mebp 0 $ten
    to_track Mebn 1 $tenb
    to_track Mebp 1 $tenb 0
    to_rail Mebn 0 0
    to_rail Mebp 0 $H
    track $ten [lindex [gc Mebn 0] 0] [expr {$W - 0.95}]
    track $tenb 0 [expr {$W - 0.35}]
    set port(enb) [dict create en [list [expr {$W - 0.95}] $ten] \
        enb [list [expr {$W - 0.35}] $tenb] width $W height $H]
    save core_enb
}

# ---------------------------------------------------------------- core

# Place a leaf with its origin at (x, y); orient 0, h (mirrored in x),
# v (mirrored in y) or 180
proc put {cell name x y orient} {
    global leaf
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell child 0 0 parent $x $y $orient
    }
    identify $name
    set leaf($name) [list $x $y $orient]
}

# A point of a placed leaf in core coordinates
proc at {name px py} {
    global leaf
    lassign $leaf($name) x y orient
    switch -- $orient {
        0   {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        h   {return [list [expr {$x - $px}] [expr {$y + $py}]]}
        v   {return [list [expr {$x + $px}] [expr {$y - $py}]]}
        180 {return [list [expr {$x - $px}] [expr {$y - $py}]]}
    }
}

proc portof {name kind pin} {
    global port
    return [at $name {*}[dict get $port($kind) $pin]]
}

# Rail of a placed leaf, carried on metal1 from x0 to x1
proc rail_link {y x0 x1} {
    global railw
    rect m1 $x0 [expr {$y - $railw / 2.0}] $x1 [expr {$y + $railw / 2.0}]
}

proc core {} {
    global port
    comp_leaf 0
    reset_leaf 0
    xor_leaf 0
    slice_leaf 0
    enb_leaf
    set C $port(comp)
    set S $port(slice)
    set X $port(xor)
    set R $port(reset)

    # comparator height: its x1 track lines up with the pair's
    set tx1 [lindex [pair_rows] 5]
    set cy [snap [expr {$tx1 - [lindex [dict get $C x1] 1]}]]
    pair_block [expr {$cy + [dict get $C height]}]
    set P $port(pair)
    set Hp [dict get $P height]
    set edge [dict get $P edge]
    set pw [expr {[dict get $P width] / 2.0}]

    # branch geometry, B to the right of the axis
    set W [dict get $S width]
    set Hs [dict get $S height]
    # The switch rows start 0.5 from the axis, which keeps the sense ends of
    # the two branches apart.
    set xs0 0.5
    set senx [expr {$xs0 + [lindex [dict get $S t] 0] - 0.68}]
    set rx [snap [expr {$senx - [lindex [dict get $R sense] 0]}]]
    set cx [snap [expr {$senx + 0.4}]]
    set footx [snap [expr {($pw + $senx) / 2.0}]]
    set ys1 [snap [expr {$Hp + 1.2}]]
    set ytop [expr {$ys1 + 2 * $Hs}]
    set Hx [dict get $X height]
    set yx [snap [expr {-$Hx - 1.1}]]
    set xw [dict get $X width]
    set xb [snap [expr {$xw / 2.0 + 0.4}]]
    set Wen [dict get $port(enb) width]
    set xen [expr {$xs0 + 3 * $W}]
    set exx [snap [expr {$xen + $Wen + 0.4}]]
    set vddx [expr {$exx + 0.7}]
    set vssx [expr {$exx + 1.4}]
    set yrst 6.0
    set xrst [expr {$rx + [lindex [dict get $R rst] 0]}]
    set yex [expr {$ytop - 1.2}]
    set yen [expr {$ytop - 2.2}]
    set ypin [expr {$ytop + 0.9}]
    set ybottom [expr {$yx - 0.9}]

    begin slitau_core
    put core_pair pair 0 0 0
    put core_xor xor_diff [expr {-$xw / 2.0}] $yx 0
    # B as drawn, A mirrored; the upper switch row is also turned upside down
    # and runs from the outer end back to the axis, so t6 ends near ex
    foreach b {a b} s {-1 1} mirror {h 0} outer {0 h} upper {v 180} {
        put core_comp comp_$b [expr {$s * $cx}] $cy $mirror
        put core_reset reset_$b [expr {$s * $rx}] 0 $mirror
        put core_xor xor_$b [expr {$s * ($xb + $xw)}] $yx $outer
        for {set k 0} {$k < 3} {incr k} {
            put core_slice sw${k}_$b [expr {$s * ($xs0 + $k * $W)}] $ys1 $mirror
            put core_slice sw[expr {5 - $k}]_$b [expr {$s * ($xs0 + ($k + 1) * $W)}] $ytop $upper
        }
        put core_enb enb_$b [expr {$s * $xen}] $ys1 $mirror
    }

    foreach b {a b} s {-1 1} {
        # first stage to the rest of the comparator: x1 straight across,
        # foot up from under the pair, sense down from the switches
        set tfoot [lindex [portof comp_$b comp foot] 1]
        set cport [expr {$s * ($cx + 0.35)}]
        track $tx1 [expr {$s * $edge}] $cport
        track [dict get $P sense] [expr {$s * $edge}] [expr {$s * $senx}]
        track [dict get $P foot] [expr {$s * $edge}] [expr {$s * $footx}]
        via 2 [expr {$s * $footx}] [dict get $P foot]
        wire m3 [expr {$s * $footx}] [dict get $P foot] [expr {$s * $footx}] $tfoot
        via 2 [expr {$s * $footx}] $tfoot
        track $tfoot [expr {$s * $footx}] $cport

        # sense: reset drain, first stage gates and the sense end of the switches
        lassign [portof reset_$b reset sense] x ysense
        set ytin [expr {$ys1 + [dict get $S tin]}]
        stack 2 4 [expr {$s * $senx}] $ysense
        stack 2 4 [expr {$s * $senx}] [dict get $P sense]
        via 3 [expr {$s * $senx}] $ytin
        wire m4 [expr {$s * $senx}] $ysense [expr {$s * $senx}] $ytin
        label_port sense_$b m4 [expr {$s * $senx}] [expr {$cy - 1.0}] 0.3 0.5

        # rst to the comparator hold and the reset switch, on a metal5 line
        foreach name [list comp_$b reset_$b] kind {comp reset} {
            lassign [portof $name $kind rst] x y
            stack 2 4 $x $y
            wire m4 $x $y $x $yrst
            via 4 $x $yrst
        }

        # comparator output to its own XOR and to the differential one
        lassign [portof comp_$b comp out] x y
        lassign [portof xor_$b xor b] xb1
        lassign [portof xor_diff xor $b] xb2 yb
        stack 2 4 $x $y
        wire m4 $x $y $x $yb
        stack 2 4 $x $yb
        track $yb $xb1 $xb2

        # pulse outputs down to the bottom edge
        foreach name [list xor_$b xor_diff] pin [list pwm_$b pwm_diff] {
            if {$name eq "xor_diff" && $b eq "a"} continue
            lassign [portof $name xor y] x y
            stack 2 4 $x $y
            wire m4 $x $y $x $ybottom
            label_port $pin m4 $x $ybottom 0.3 0.5
        }

        # ex: trunk over the upper switch row, down to the ex end of the
        # switches (t6) near the axis and to both XORs at the outer edges
        lassign [portof sw5_$b slice t] x y
        via 3 $x $y
        wire m4 $x $y $x $yex
        via 4 $x $yex
        lassign [portof xor_$b xor a] xa ya
        via 4 [expr {$s * $exx}] $yex
        wire m4 [expr {$s * $exx}] $yex [expr {$s * $exx}] $ya
        via 4 [expr {$s * $exx}] $ya
        wire m5 [expr {$s * $exx}] $ya $xa $ya
        stack 2 5 $xa $ya

        # en, and enb carried up to the upper switch row
        lassign [portof enb_$b enb en] x y
        stack 2 4 $x $y
        wire m4 $x $y $x $yen
        via 4 $x $yen
        lassign [portof enb_$b enb enb] x y
        set yup [expr {$ytop - [dict get $S enb]}]
        stack 2 4 $x $y
        wire m4 $x $y $x $yup
        stack 2 4 $x $yup
        track $yup $x [expr {$s * $xen}]

        # t3 steps from the lower to the upper switch row at the outer end
        set x [expr {$s * $xen}]
        set y [expr {$ys1 + [dict get $S tnext]}]
        set yup [expr {$ytop - [dict get $S tnext]}]
        stack 2 4 $x $y
        stack 2 4 $x $yup
        wire m4 $x $y $x $ypin
        label_port t${b}3 m4 $x $ypin 0.3 0.5

        # code bits and ladder taps up to the top edge; switch k takes bit 5-k
        for {set k 0} {$k < 6} {incr k} {
            lassign [portof sw${k}_$b slice s] x y
            stack 2 4 $x $y
            wire m4 $x $y $x $ypin
            label_port c$b[expr {5 - $k}] m4 $x $ypin 0.3 0.5
            if {$k == 2 || $k == 5} continue
            lassign [portof sw${k}_$b slice t] x y
            via 3 $x $y
            wire m4 $x $y $x $ypin
            label_port t$b[expr {$k + 1}] m4 $x $ypin 0.3 0.5
        }
    }
    wire m5 [expr {-$xrst}] $yrst $xrst $yrst
    label_port rst m5 0 $yrst
    wire m5 [expr {-$exx}] $yex $exx $yex
    label_port ex m5 0 $yex
    lassign [portof enb_b enb en] xenp
    wire m5 [expr {-$xenp}] $yen $xenp $yen
    label_port en m5 0 $yen

    # supplies: rails bridged across gaps and carried out to straps at both sides
    set Wc [dict get $C width]
    foreach s {-1 1} {
        rail_link 0 [expr {$s * $pw}] [expr {$s * $vssx}]
        rail_link $Hp [expr {$s * $pw}] [expr {$s * $cx}]
        rail_link $Hp [expr {$s * ($cx + $Wc)}] [expr {$s * $vddx}]
        rail_link $cy [expr {$s * ($cx + $Wc)}] [expr {$s * $vssx}]
        rail_link $yx [expr {$s * ($xb + $xw)}] [expr {$s * $vssx}]
        rail_link [expr {$yx + $Hx}] [expr {$s * ($xb + $xw)}] [expr {$s * $vddx}]
        rail_link $ys1 [expr {$s * ($xen + $Wen)}] [expr {$s * $vssx}]
        rail_link [expr {$ys1 + $Hs}] [expr {$s * ($xen + $Wen)}] [expr {$s * $vddx}]
        rail_link $ytop [expr {$s * $xen}] [expr {$s * $vssx}]
        foreach y [list $yx 0 $cy $ys1 $ytop] {
            stack 1 4 [expr {$s * $vssx}] $y
        }
        foreach y [list [expr {$yx + $Hx}] $Hp [expr {$ys1 + $Hs}]] {
            stack 1 4 [expr {$s * $vddx}] $y
        }
        wire m4 [expr {$s * $vssx}] $yx [expr {$s * $vssx}] $ytop
        wire m4 [expr {$s * $vddx}] [expr {$yx + $Hx}] [expr {$s * $vddx}] [expr {$ys1 + $Hs}]
        foreach y [list $yx [expr {$yx + $Hx}]] {
            rail_link $y [expr {$s * $xw / 2.0}] [expr {$s * $xb}]
        }
        rect nwell [expr {$s * $xw / 2.0}] [expr {$yx + [dict get $X well]}] [expr {$s * $xb}] [expr {$yx + $Hx + 0.45}]
    }
    foreach y [list $ys1 [expr {$ys1 + $Hs}] $ytop] {
        rail_link $y [expr {-$xs0}] $xs0
    }
    rect nwell [expr {-$xs0}] [expr {$ys1 + [dict get $S well]}] $xs0 [expr {$ytop - [dict get $S well]}]
    label_port vdd m4 $vddx [expr {$Hp + 1.0}] 0.3 0.5
    label_port vss m4 $vssx [expr {$cy - 1.0}] 0.3 0.5
    save slitau_core
}

core
load slitau_core
gds write slitau_core.gds
quit -noprompt
