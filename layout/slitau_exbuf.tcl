# Slitau excitation buffer, drawn from the SG13G2 device generators into $SLITAU_LAYOUT_DIR or build/layout/slitau_exbuf (um)

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

if {[info exists env(SLITAU_LAYOUT_DIR)]} {
    set outdir $env(SLITAU_LAYOUT_DIR)
} else {
    set outdir build/layout/slitau_exbuf
}
file mkdir $outdir
cd $outdir
foreach stale [glob -nocomplain *.mag *.gds *.ext] {
    file delete $stale
}
random seed 1
drc off

# Columns of {NMOS PMOS}, left to right: NAND, on inverter, ex delay, rst
# path with its delay, ex path. Devices are {name kind w l nf gate contacts},
# with one net per source/drain contact from left to right.
set columns {
    {{Mna1  nmos 0.5  0.13 1 exc      {onb na}}        {Mpa1  pmos 0.5  0.13 1 exc      {onb vdd}}}
    {{Mna2  nmos 0.5  0.13 1 en       {na vss}}        {Mpa2  pmos 0.5  0.13 1 en       {vdd onb}}}
    {{Mon_n nmos 0.5  0.13 1 onb      {vss on}}        {Mon_p pmos 1.3  0.18 1 onb      {vdd on}}}
    {{Md3n  nmos 0.15 0.13 1 ex       {exd vss}}       {Md3p  pmos 0.3  1    1 ex       {exd vdd}}}
    {{Md4n  nmos 0.15 0.13 1 exd      {ex_late vss}}   {Md4p  pmos 0.3  1    1 exd      {ex_late vdd}}}
    {{Mrn1  nmos 0.5  0.13 1 on       {rsts vss}}      {Mrp1  pmos 1    0.13 1 on       {vdd ra}}}
    {{Mrn2  nmos 0.5  0.13 1 ex_late  {vss rsts}}      {Mrp2  pmos 1    0.13 1 ex_late  {ra rsts}}}
    {{Mr1n  nmos 0.5  0.13 1 rsts     {vss rstb}}      {Mr1p  pmos 1.3  0.18 1 rsts     {vdd rstb}}}
    {{Mr2n  nmos 0.5  0.13 1 rstb     {vss rst}}       {Mr2p  pmos 2    0.13 1 rstb     {vdd rst}}}
    {{Md1n  nmos 0.15 0.13 1 rst      {vss rstd}}      {Md1p  pmos 0.3  1    1 rst      {vdd rstd}}}
    {{Md2n  nmos 0.15 0.13 1 rstd     {vss rst_late}}  {Md2p  pmos 0.3  1    1 rstd     {vdd rst_late}}}
    {{Mxn1  nmos 0.5  0.13 1 onb      {exs vss}}       {Mxp1  pmos 1    0.13 1 onb      {vdd xa}}}
    {{Mxn2  nmos 0.5  0.13 1 rst_late {vss exs}}       {Mxp2  pmos 1    0.13 1 rst_late {xa exs}}}
    {{Mx1n  nmos 1    0.13 1 exs      {vss exb}}       {Mx1p  pmos 2    0.13 1 exs      {vdd exb}}}
    {{Mx2n  nmos 4    0.13 2 exb      {vss ex vss}}    {Mx2p  pmos 13   0.25 4 exb      {vdd ex vdd ex vdd}}}
}

# Metal2 tracks between the rows, lowest first; nets on one track never overlap
set tracks {
    {exc on rstb rstd exs}
    {en exd rsts rst_late exb}
    {onb}
    {ex}
    {ex_late rst}
}

# Series nodes between neighbouring devices, joined on metal1 in the row
set jumpers {
    na {Mna1 1 Mna2 0}
    ra {Mrp1 1 Mrp2 0}
    xa {Mxp1 1 Mxp2 0}
}

set pitch 0.55
set railw 0.5

# ---------------------------------------------------------------- geometry

proc label_port {name layer x y {w 0.4} {h 0.4}} {
    pad $layer $x $y $w $h
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# ---------------------------------------------------------------- devices

# Generate one device and measure its contacts in its own frame. The
# generator's cell is renamed exbuf_<kind>_<n>, so that no device cell of
# this block shares a name with another block's when the macro places them.
proc device {kind w l nf} {
    global geom made
    set key [list $kind $w $l $nf]
    if {[info exists made($key)]} {
        return $made($key)
    }
    set contacts [expr {$kind eq "nmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set finger [expr {$w / double($nf)}]
    set generated [magic::gencell_makecell sg13g2::sg13_lv_$kind w $finger l $l nf $nf m 1 \
        {*}$contacts viasrc 0 viadrn 0 viagate 0 doports 0 guard 0]
    set cell exbuf_${kind}_[array size made]
    cellname rename $generated $cell
    load $cell
    select top cell
    set bb [box values]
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
    dict set g nf $nf
    dict set g sdx $xs
    dict set g sdy [list [lindex $sd 1] [lindex $sd 3]]
    if {[lindex $gtop 2] - [lindex $gtop 0] > 0.01} {
        dict set g gtop [list [lindex $gtop 1] [lindex $gtop 3]]
    }
    if {[lindex $gbot 2] - [lindex $gbot 0] > 0.01} {
        dict set g gbot [list [lindex $gbot 1] [lindex $gbot 3]]
    }
    set geom($cell) $g
    set made($key) $cell
    return $cell
}

proc place {name cell x y} {
    global inst
    getcell $cell child 0 0 parent $x $y
    identify $name
    set inst($name) [list $cell $x $y]
}

proc g {name key} {
    global inst geom
    return [dict get $geom([lindex $inst($name) 0]) $key]
}

# Contact k as {x y0 y1} in the cell (0 is the left one)
proc sdbox {name k} {
    global inst
    lassign $inst($name) cell x y
    set ys [g $name sdy]
    return [list [expr {$x + [lindex [g $name sdx] $k]}] \
        [expr {$y + [lindex $ys 0]}] [expr {$y + [lindex $ys 1]}]]
}

# Gate contact of finger f as {x y0 y1}
proc gc {name f} {
    global inst
    lassign $inst($name) cell x y
    set xs [g $name sdx]
    set side [expr {[dict exists $::geom($cell) gtop] ? "gtop" : "gbot"}]
    set ys [g $name $side]
    return [list [expr {$x + ([lindex $xs $f] + [lindex $xs [expr {$f + 1}]]) / 2.0}] \
        [expr {$y + [lindex $ys 0]}] [expr {$y + [lindex $ys 1]}]]
}

# ---------------------------------------------------------------- wiring

proc to_rail {name k yrail} {
    lassign [sdbox $name $k] x y0 y1
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $yrail)}] [expr {$x + 0.13}] [expr {max($y1, $yrail)}]
}

# Contact k to the metal2 track at y through a metal3 riser. A riser that
# ends next to another via on the same track joins that via's pad on
# metal3, since a second via2 there would sit too close.
proc to_track {name k y} {
    global landed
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
    foreach other [dict get $landed $y] {
        if {abs($other - $x) < 0.45} {
            rect m3 $other [expr {$y - 0.15}] $x [expr {$y + 0.15}]
            return $x
        }
    }
    via 2 $x $y
    dict lappend landed $y $x
    return $x
}

proc gate_to_track {name y} {
    lassign [gc $name 0] x y0 y1
    if {$y > $y1} {
        rect m1 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y
    } else {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $y1
    }
    via 1 $x $y
    return $x
}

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

# ---------------------------------------------------------------- buffer

proc exbuf {} {
    global columns tracks jumpers pitch landed

    foreach column $columns {
        foreach dev $column {
            lassign $dev name kind w l nf
            set cellof($name) [device $kind $w $l $nf]
        }
    }
    load slitau_exbuf
    select top cell
    box values 0 0 0 0

    # columns, NMOS diffusion bottoms at 0.65
    set left 1.2
    set right 2.2
    set x $left
    set top 0
    set reach 0
    foreach column $columns {
        set widest 0
        foreach dev $column {
            set sx [dict get $::geom($cellof([lindex $dev 0])) sdx]
            set widest [expr {max($widest, [lindex $sx end] - [lindex $sx 0] + 0.3)}]
        }
        lassign $column ndev pdev
        set cx [expr {$x + $widest / 2.0}]
        set x [expr {$x + $widest + 0.35}]
        lappend centres $cx
        set gd $::geom($cellof([lindex $ndev 0]))
        set sx [dict get $gd sdx]
        set ox [expr {$cx - ([lindex $sx 0] + [lindex $sx end]) / 2.0}]
        set oy [expr {0.65 - ([lindex [dict get $gd sdy] 0] - 0.07)}]
        place [lindex $ndev 0] $cellof([lindex $ndev 0]) [snap $ox] [snap $oy]
        set top [expr {max($top, $oy + [lindex [dict get $gd gtop] 1])}]
        set gd $::geom($cellof([lindex $pdev 0]))
        set reach [expr {max($reach, [lindex [dict get $gd sdy] 1] + 0.07 - [lindex [dict get $gd gbot] 0])}]
    }
    set W [snap [expr {$x - 0.35 + $right}]]

    # tracks, then PMOS diffusion tops level under the vdd rail
    set first [snap [expr {$top + 0.25}]]
    set i 0
    set landed {}
    foreach nets $tracks {
        set y [snap [expr {$first + $i * $pitch}]]
        dict set landed $y {}
        foreach net $nets {
            set ytrack($net) $y
        }
        incr i
    }
    set ylast [expr {$first + ($i - 1) * $pitch}]
    set H [snap [expr {$ylast + 0.25 + $reach + 0.6}]]
    set ptop [expr {$H - 0.6}]
    set wellbottom $H
    foreach column $columns cx $centres {
        set pdev [lindex $column 1]
        set gd $::geom($cellof([lindex $pdev 0]))
        set sx [dict get $gd sdx]
        set ox [expr {$cx - ([lindex $sx 0] + [lindex $sx end]) / 2.0}]
        set oy [expr {$ptop - ([lindex [dict get $gd sdy] 1] + 0.07)}]
        place [lindex $pdev 0] $cellof([lindex $pdev 0]) [snap $ox] [snap $oy]
        set wellbottom [expr {min($wellbottom, $oy + [lindex [dict get $gd sdy] 0] - 0.07)}]
    }
    vss_rail 0 $W 0
    vdd_rail 0 $W $H
    rect nwell 0 [snap [expr {min($wellbottom - 0.35, $H - 0.45)}]] $W [expr {$H + 0.45}]

    # gates and contacts; every point on a track widens that net's span
    foreach column $columns {
        foreach dev $column {
            lassign $dev name kind w l nf gate nets
            if {$nf > 1} {
                gate_strap $name
            }
            lappend span($gate) [gate_to_track $name $ytrack($gate)]
            set k 0
            foreach net $nets {
                if {$net eq "vss"} {
                    to_rail $name $k 0
                } elseif {$net eq "vdd"} {
                    to_rail $name $k $H
                } elseif {![dict exists $jumpers $net]} {
                    lappend span($net) [to_track $name $k $ytrack($net)]
                }
                incr k
            }
        }
    }

    # series nodes on metal1 across the gap between two devices
    dict for {net ends} $jumpers {
        lassign $ends a ka b kb
        lassign [sdbox $a $ka] xa ya0 ya1
        lassign [sdbox $b $kb] xb yb0 yb1
        rect m1 [expr {$xa - 0.13}] [expr {max($ya0, $yb0) + 0.1}] \
            [expr {$xb + 0.13}] [expr {min($ya1, $yb1) - 0.1}]
    }

    # ports: inputs at the left edge, rst at the right edge, and ex on a
    # 1 um metal4 bar over the full height at the right edge, since it
    # drives both ladder tops and the core
    set xbar [expr {$W - 0.8}]
    lappend span(exc) 0.35
    lappend span(en) 0.35
    lappend span(rst) [expr {$W - 0.35}]
    lappend span(ex) [expr {$xbar + 0.35}]
    foreach net [array names span] {
        set xs [lsort -real $span($net)]
        track $ytrack($net) [lindex $xs 0] [lindex $xs end]
    }
    foreach xv [list [expr {$xbar - 0.35}] [expr {$xbar + 0.35}]] {
        stack 2 4 $xv $ytrack(ex)
    }
    rect m4 [expr {$xbar - 0.5}] 0 [expr {$xbar + 0.5}] $H
    label_port ex m4 $xbar [expr {$H / 2.0}] 1.0 0.5
    label_port exc m2 0.35 $ytrack(exc) 0.4 0.2
    label_port en m2 0.35 $ytrack(en) 0.4 0.2
    label_port rst m2 [expr {$W - 0.35}] $ytrack(rst) 0.4 0.2
    label_port vdd m1 0.2 $H
    label_port vss m1 0.2 0
    save slitau_exbuf
}

exbuf
load slitau_exbuf
gds write slitau_exbuf.gds
quit -noprompt
