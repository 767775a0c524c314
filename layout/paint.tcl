# Painting helpers that each cell's layout script sources: boxes, pads, via
# stacks, taps, a centred device and pins. They draw nothing of their own.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y hw hh} {
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.16 0.16
    pad metal2 $x $y 0.16 0.16
    pad via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    pad metal2 $x $y 0.19 0.19
    pad metal3 $x $y 0.19 0.19
    pad via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    pad metal3 $x $y 0.25 0.25
    pad metal4 $x $y 0.2 0.2
    pad via3 $x $y 0.16 0.16
}

proc tap {diff cut x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect $cut [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect viali [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect metal1 $x1 $y1 $x2 $y2
}

# The generator puts a device's lower-left corner at the box. Centre it on x.
# box values are internal units, 200 a micron, as the caller sets them.
proc device {type name x bottom args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    set width [expr {[lindex [box values] 2] / 200.0}]
    move to [expr {$x - $width / 2}]um ${bottom}um
    select clear
}

# Labels each pin on its metal and makes it a port, numbered in list order:
# name, layer, x and y a pin. A pad of half-width hw is painted under each
# label, or with hw 0 the label is a point on metal already drawn.
proc pins {list {hw 0}} {
    set n 1
    foreach {name layer x y} $list {
        if {$hw > 0} {
            pad $layer $x $y $hw $hw
        } else {
            box ${x}um ${y}um ${x}um ${y}um
        }
        label $name FreeSans 0.5um 0 0 0 c $layer
        port make $n
        incr n
    }
}
