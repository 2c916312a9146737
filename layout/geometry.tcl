# Drawing helpers shared by the block scripts (um, snapped to the 5 nm grid)

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y {w 0.3} {h 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Axis-parallel wire, ends covered by half the width
proc wire {layer x0 y0 x1 y1 {w 0.2}} {
    set h [expr {$w / 2.0}]
    if {abs($y1 - $y0) < 1e-6} {
        rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } elseif {abs($x1 - $x0) < 1e-6} {
        rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } else {
        error "wire $layer ($x0,$y0)-($x1,$y1) is not axis-parallel"
    }
}

# Via from metal n to metal n+1 with 0.05 um of metal around the cut
proc via {n x y} {
    pad m$n $x $y
    pad m[expr {$n + 1}] $x $y
    pad via$n $x $y 0.2 0.2
}

# Vias from metal lo up to metal hi; the metals in between get pads of
# the minimum area
proc stack {lo hi x y} {
    for {set n $lo} {$n < $hi} {incr n} {
        via $n $x $y
        if {$n > $lo} {
            pad m$n $x $y 0.4 0.4
        }
    }
}
