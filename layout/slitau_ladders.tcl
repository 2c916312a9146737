# Slitau ladder array, drawn from the SG13G2 rhigh generator into $SLITAU_LAYOUT_DIR or build/layout/slitau_ladders (um)

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

if {[info exists env(SLITAU_LAYOUT_DIR)]} {
    set outdir $env(SLITAU_LAYOUT_DIR)
} else {
    set outdir build/layout/slitau_ladders
}
file mkdir $outdir
cd $outdir
foreach stale [glob -nocomplain *.mag *.gds *.ext *.py] {
    file delete $stale
}
random seed 1
drc off
gds nodatestamp yes

# Unit resistor, as in the schematic
set unit_w 1.5
set unit_l 23.905

# Two rows, A and B alternating from the left with a dummy at each row end. The
# string climbs from the sense end (t0, bottom left) in pairs of units, one pair in
# the top row and the next in the bottom one, so the straps lie on the outer sides
# and the middle channel holds short jumpers. The last two pairs share the bottom
# row, and every tap leaves from a strap under the bottom row.
set rows 2
set slots 33
set last_col [expr {2 * $slots + 1}]
set taps {1 32 2 48 3 56 4 60 5 62}

# 0.8 um between bodies keeps the implants of neighbouring units from merging,
# so every unit carries nSD and EXTBlock of its own
set pitch 2.3
# Strap lines lie near or far off the heads. The channel keeps room for four lines,
# though only the strap between units 60 and 61 and the ex ends run along it.
set near 0.6
set far 1.15
set row_gap [expr {2 * $far + 0.55}]
set pin_offset 1.9
set strap_metals {1 2}
set tap_metal 3
set vss_offset 2.6

# ---------------------------------------------------------------- geometry

proc label_port {name layer x y {w 0.3} {h 0.5}} {
    pad $layer $x $y $w $h
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# ---------------------------------------------------------------- unit

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), which the kit's DRC
# and Magic's own GDS reader need. The unit's GDS gets both over its pSD, and the
# unit is read back read-only, so every GDS written from the array copies it as is.
set cell [magic::gencell_makecell sg13g2::rhigh w $unit_w l $unit_l m 1 nx 1 \
    bar 0 guard 0 vias 0 doports 0]
cellname rename $cell ladders_rhigh_0
load ladders_rhigh_0
gds write ladders_rhigh_0.gds
set marks [open ladders_marks.py w]
puts $marks {import pya
layout = pya.Layout()
layout.read(gds)
cell = layout.top_cell()
psd = pya.Region(cell.begin_shapes_rec(layout.layer(14, 0)))
body = pya.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
marks = psd.interacting(body)
if marks.is_empty():
    raise SystemExit("no pSD over the rhigh body in " + gds)
cell.shapes(layout.layer(7, 0)).insert(marks)
cell.shapes(layout.layer(111, 0)).insert(marks)
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(gds, options)}
close $marks
exec klayout -b -r ladders_marks.py -rd gds=ladders_rhigh_0.gds
file delete ladders_marks.py

load ladders_marks_scratch
cellname delete ladders_rhigh_0
gds readonly true
gds read ladders_rhigh_0.gds
gds readonly false
load ladders_rhigh_0
writeall force ladders_rhigh_0

# Head metal centre, from the generated contacts
box values 0 0 5 20
select area m1
set head [expr {([lindex [select bbox] 1] + [lindex [select bbox] 3]) / 2.0}]
select clear
set row_pitch [expr {2 * $head + $row_gap}]

# ---------------------------------------------------------------- array

load slitau_ladders
cellname delete ladders_marks_scratch
select top cell
box values 0 0 0 0

proc col_x {c} {
    global pitch
    return [expr {$c * $pitch}]
}

proc head_y {r side} {
    global row_pitch head
    set y [expr {$r * $row_pitch}]
    return [expr {$side eq "top" ? $y + $head : $y - $head}]
}

proc other_side {side} {
    return [expr {$side eq "top" ? "bottom" : "top"}]
}

# Unit k of either branch: row and slot. Pair p holds units 2p-1 and 2p.
proc unit_at {k} {
    if {$k == 0} {
        return {0 0}
    }
    set pair [expr {($k + 1) / 2}]
    set second [expr {$k % 2 == 0}]
    if {$pair == 31} {
        return [list 0 [expr {31 + $second}]]
    }
    return [list [expr {$pair % 2}] [expr {$pair - 1 + $second}]]
}

proc slot_col {branch slot} {
    return [expr {2 * $slot + 1 + $branch}]
}

# A strap of A spans a column of B and the reverse, so on each side the two branches
# take different metals: metal1 for A and metal2 for B on top, the other way round at
# the bottom. Their lines lie apart, never one over the other, to keep the coupling
# between the branches low. The near line goes to A and B in turn from one strap
# to the next, so each branch has half the stubs of either length.
proc strap_metal {branch side} {
    global strap_metals
    return [lindex $strap_metals [expr {($branch == 0) == ($side eq "top") ? 0 : 1}]]
}

proc strap_y {branch r side slot} {
    global near far
    set offset [expr {$slot / 2 % 2 == $branch ? $near : $far}]
    set yh [head_y $r $side]
    return [expr {$side eq "top" ? $yh + $offset : $yh - $offset}]
}

# Strap between two heads of one row; returns the strap line
proc strap {branch r side slot c0 c1} {
    set m [strap_metal $branch $side]
    set yh [head_y $r $side]
    set ys [strap_y $branch $r $side $slot]
    foreach c [list $c0 $c1] {
        set x [col_x $c]
        if {$m > 1} {
            stack 1 $m $x $yh
        }
        wire m$m $x $yh $x $ys
    }
    wire m$m [col_x $c0] $ys [col_x $c1] $ys
    return $ys
}

set units 63
set ypin [expr {[head_y 0 bottom] - $pin_offset}]
set xedge [expr {[col_x $last_col] + $vss_offset + 0.6}]
set used {}

foreach branch {0 1} name {a b} {
    # units
    for {set k 0} {$k < $units} {incr k} {
        lassign [unit_at $k] r slot
        set c [slot_col $branch $slot]
        getcell ladders_rhigh_0 child 0 0 parent [col_x $c] [expr {$r * $row_pitch}]
        identify r${name}_$k
        dict set used $r,$c 1
    }

    # series connections: straps along a row, metal1 jumpers across the channel
    set entry bottom
    set strapped {}
    for {set k 0} {$k < $units - 1} {incr k} {
        lassign [unit_at $k] r slot
        lassign [unit_at [expr {$k + 1}]] r1 slot1
        set exit [other_side $entry]
        set c0 [slot_col $branch $slot]
        set c1 [slot_col $branch $slot1]
        if {$r1 == $r} {
            set low [expr {min($slot, $slot1)}]
            set ys [strap $branch $r $exit $low $c0 $c1]
            dict set strapped [expr {$k + 1}] [list $r $exit $low [expr {min($c0, $c1)}] $ys]
            set entry $exit
        } else {
            if {$slot1 != $slot || ($r1 > $r) != ($exit eq "top")} {
                error "units $k and [expr {$k + 1}] of $name do not meet across a channel"
            }
            wire m1 [col_x $c0] [head_y $r $exit] [col_x $c0] [head_y $r1 $entry]
        }
    }

    # Taps down to the bottom edge on metal3, from the left end of a strap of A and
    # the right end of one of B, so that the tap lines of the two branches run two
    # columns apart. Both lines of a tap start at the upper of their straps and
    # have the same length.
    foreach {t k} $taps {
        lassign [dict get $strapped $k] r side slot c ys
        if {$r != 0 || $side ne "bottom"} {
            error "tap t$name$t is not under the bottom row"
        }
        set m [strap_metal $branch $side]
        set x [col_x [expr {$c + ($branch == 0 ? 0.5 : 1.5)}]]
        set ystart [expr {max([strap_y 0 $r $side $slot], [strap_y 1 $r $side $slot])}]
        stack $m $tap_metal $x $ys
        wire m$tap_metal $x $ystart $x $ypin
        label_port t$name$t m$tap_metal $x $ypin
    }

    # sense end down to the bottom edge
    lassign [unit_at 0] r slot
    set x [col_x [slot_col $branch $slot]]
    set yv [expr {$ypin + $pin_offset / 2.0}]
    wire m1 $x [head_y 0 bottom] $x $yv 0.3
    stack 1 $tap_metal $x $yv
    wire m$tap_metal $x $yv $x $ypin
    label_port t${name}0 m$tap_metal $x $ypin

    # Ex end along the channel to the right edge. B's line lies nearer the heads,
    # so A's stub never meets it, and A's keeps 1.4 um off it, which halves their coupling.
    lassign [unit_at [expr {$units - 1}]] r slot
    if {$entry ne "bottom"} {
        error "the ex end of $name is not on a top head"
    }
    set x [col_x [slot_col $branch $slot]]
    set yh [head_y $r top]
    set y [expr {$yh + ($branch == 0 ? $near + 1.4 : $near)}]
    stack 1 $tap_metal $x $yh
    wire m$tap_metal $x $yh $x $y
    wire m$tap_metal $x $y $xedge $y
    label_port t${name}6 m$tap_metal $xedge $y 0.5 0.3
}

# Dummies at the row ends and in the slots that no unit takes, both heads on vss,
# and the substrate ties along both sides
set ytop [expr {[head_y [expr {$rows - 1}] top] + $pin_offset}]
foreach end {left right} s {-1 1} xv [list [expr {-$vss_offset}] [expr {[col_x $last_col] + $vss_offset}]] {
    for {set r 0} {$r < $rows} {incr r} {
        set c [expr {$end eq "left" ? 0 : $last_col}]
        set inner $c
        while {![dict exists $used $r,$c] && $c >= 0 && $c <= $last_col} {
            getcell ladders_rhigh_0 child 0 0 parent [col_x $c] [expr {$r * $row_pitch}]
            identify rd_${r}_$c
            dict set used $r,$c 1
            set inner $c
            set c [expr {$c - $s}]
        }
        foreach side {top bottom} {
            set y [head_y $r $side]
            wire m1 [col_x $inner] $y $xv $y 0.29
        }
    }
    rect m1 [expr {$xv - 0.25}] [expr {$ypin - 0.25}] [expr {$xv + 0.25}] [expr {$ytop + 0.25}]
    rect psd [expr {$xv - 0.15}] [expr {$ypin + 0.05}] [expr {$xv + 0.15}] [expr {$ytop - 0.05}]
    rect psc [expr {$xv - 0.08}] [expr {$ypin + 0.15}] [expr {$xv + 0.08}] [expr {$ytop - 0.15}]
}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c <= $last_col} {incr c} {
        if {![dict exists $used $r,$c]} {
            error "row $r column $c holds nothing"
        }
    }
}
label_port vss m1 [expr {-$vss_offset}] $ypin 0.5 0.5

save slitau_ladders
gds write slitau_ladders.gds
quit -noprompt
