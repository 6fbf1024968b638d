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
