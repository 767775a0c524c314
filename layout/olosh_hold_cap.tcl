load olosh_hold_cap -force

# ARRAY
# The generator grows the array down and left from its first unit, so this
# origin puts the corner of the bottom plates at 0,0.
box 61.77um 57.39um 61.77um 57.39um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xunit w 17.53 l 17.53 nx 4 ny 4 bconnect 0

set pitch_x 20.59
set pitch_y 19.13
set plate_w 19.39
set plate_h 17.93
set array_w [expr {3 * $pitch_x + $plate_w}]
set array_h [expr {3 * $pitch_y + $plate_h}]

# RING OUTLINE
set gap 1.0
set band 0.6
set left [expr {-$gap - $band}]
set bottom [expr {-$gap - $band}]
set right [expr {$array_w + $gap + $band}]
set top [expr {$array_h + $gap + $band}]

proc ring {layer left bottom right top band} {
    box ${left}um ${bottom}um ${right}um [expr {$bottom + $band}]um
    paint $layer
    box ${left}um [expr {$top - $band}]um ${right}um ${top}um
    paint $layer
    box ${left}um ${bottom}um [expr {$left + $band}]um ${top}um
    paint $layer
    box [expr {$right - $band}]um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc ring_cut {layer left bottom right top band size} {
    set inset [expr {($band - $size) / 2.0}]
    set end [expr {$band + 0.4}]
    box [expr {$left + $end}]um [expr {$bottom + $inset}]um [expr {$right - $end}]um [expr {$bottom + $inset + $size}]um
    paint $layer
    box [expr {$left + $end}]um [expr {$top - $inset - $size}]um [expr {$right - $end}]um [expr {$top - $inset}]um
    paint $layer
    box [expr {$left + $inset}]um [expr {$bottom + $end}]um [expr {$left + $inset + $size}]um [expr {$top - $end}]um
    paint $layer
    box [expr {$right - $inset - $size}]um [expr {$bottom + $end}]um [expr {$right - $inset}]um [expr {$top - $end}]um
    paint $layer
}

# P-TAP RING
foreach layer {psd li m1 m2} {
    ring $layer $left $bottom $right $top $band
}
ring_cut psc $left $bottom $right $top $band 0.17
ring_cut mcon $left $bottom $right $top $band 0.17
ring_cut via1 $left $bottom $right $top $band 0.26
ring_cut via2 $left $bottom $right $top $band 0.28

# CELL EDGE
# The tap's p+ implant reaches 0.125 um past the ring, so the metal runs out
# to it and both pins sit on the cell's edge.
set implant 0.125
set edge_left [expr {$left - $implant}]
set edge_bottom [expr {$bottom - $implant}]
set edge_right [expr {$right + $implant}]
set edge_top [expr {$top + $implant}]

# VSS PLANE
# Bottom plates and the gaps between them are filled into one met3 sheet out
# to the edge, so HOLD sees nothing but VSS below it.
box ${edge_left}um ${edge_bottom}um ${edge_right}um ${edge_top}um
paint m3

# HOLD BAR
# 0.44 um above the top row's bottom-plate strips on met4.
set bar_bottom [expr {$array_h + 0.38}]
box 0um ${bar_bottom}um ${array_w}um ${edge_top}um
paint m4

# PINS
set middle [expr {$array_w / 2.0}]
box [expr {$middle - 1.0}]um [expr {$edge_top - 0.5}]um [expr {$middle + 1.0}]um ${edge_top}um
label HOLD FreeSans 0.5um 0 0 0 c metal4
port make 1
box [expr {$middle - 1.0}]um ${edge_bottom}um [expr {$middle + 1.0}]um [expr {$edge_bottom + 0.5}]um
label VSS FreeSans 0.5um 0 0 0 c metal3
port make 2

select top cell
gds write olosh_hold_cap
quit -noprompt
