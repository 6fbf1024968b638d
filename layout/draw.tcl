# drawing helpers shared by the layout scripts, in um on the 5 nm grid

proc um {value} {
    return [format %.3fum $value]
}

# box on a layer, corners in either order
proc draw {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# vias centred on x y, each with the kit's enclosures on both metals
proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc via3 {x y} {
    box [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# port in schematic order, labelled on its metal
proc pin {name index layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# net name on its metal, with no port, so that extraction keeps the name
proc tag {name layer x1 y1 x2 y2} {
    draw $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# wire as a box on a layer, by its centre line and half width
proc hwire {layer x1 x2 y half} {
    draw $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    draw $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# p or n tap strip with its contacts along the longer side
proc tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    draw $diffusion $x1 $y1 $x2 $y2
    draw m1 $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        draw $cut [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
        draw li $x1 [expr {$cy - 0.165}] $x2 [expr {$cy + 0.165}]
        draw mcon [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]
    } else {
        draw $cut [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
        draw li [expr {$cx - 0.165}] $y1 [expr {$cx + 0.165}] $y2
        draw mcon [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]
    }
}
