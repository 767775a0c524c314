drc off
foreach cell {olosh_input_gate olosh_hold_switch olosh_hold_cap olosh_buffer olosh_bias} {
    gds read $cell.gds
}
load olosh_core -force

source [file join [file dirname [info script]] paint.tcl]

# A cell is placed by the lower left corner of its bounding box.
proc place {cell name x y {mirror 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $name
    if {$mirror} {
        select cell $name
        sideways
    }
    select clear
}

# FLOORPLAN
# The MIM array sits in the lower left with its HOLD bar along its top edge.
# The buffer is mirrored above it, so INP lands over the bar and NBIAS and INN
# face the right column. The switch and the input gate sit in that column at
# the bar's height, the switch first, so HOLD leaves it close to the bar. The
# buffer's trim fills the top right, over the bias; its pins leave at the
# top.
set xsw 84.5
set ysw 71.625
set xin [expr {$xsw + 10.9}]
set ybuf 78.5
set buf0 [expr {$ybuf + 0.025}]     ;# the buffer's own y = 0
set xbias 108.0
set bias_nbias 4.8                 ;# NBIAS's x in the bias
set yrail [expr {$ysw + 5.0}]      ;# top of the row's VDD rail

place olosh_hold_cap xcap -1.725 -1.725
place olosh_buffer xbuf 0 $ybuf 1
place olosh_hold_switch xsw $xsw $ysw
place olosh_input_gate xin $xin $ysw
place olosh_bias xbias $xbias 0

# The bias stands right of the row, its VDD rail in line with the row's.
select cell xbias
set bias_h [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]
set ybias [expr {$yrail - $bias_h}]
move to ${xbias}um ${ybias}um
select clear

# CORE OUTLINE
# The p-tap ring runs 1 um outside every cell. Its implant reaches 0.125 um
# past the ring, and the pins run out to that edge.
select cell xbias
set bias_right [expr {[lindex [box values] 2] / 200.0}]
set bias_top [expr {[lindex [box values] 3] / 200.0}]
select clear
set band 0.6
set left -3.325
set bottom -3.325
set right [expr {$bias_right + 1.0 + $band}]
set top [expr {$ybuf + 59.275 + 1.0 + $band}]
set edge 0.125
set floor [expr {$bottom - $edge}]
set ceiling [expr {$top + $edge}]

# in the buffer's own coordinates; its trim runs to x -58.5
proc bx {x} { expr {99.95 - $x} }
proc by {y} { expr {$::buf0 + $y} }

# HOLD
# One met4 run from the bar's end to Mp's drain stub, over a met3 VSS sheet
# that continues the array's bottom-plate plane, with VSS met4 above and below.
set hold_lo 75.9
set hold_hi 76.85
set xstub [expr {$xsw + 8.2}]
set ystub [expr {$ysw + 4.75}]
rect metal4 80.5 $hold_lo [expr {$xstub + 0.2}] $hold_hi
via2 $xstub $ystub
via3 $xstub $ystub
rect metal3 82.8 75.0 [expr {$xstub - 0.55}] 77.75
rect metal4 81.46 75.0 93.5 75.6
rect metal4 81.46 77.15 93.5 77.75
rect metal4 93.2 75.0 93.5 77.75
foreach x {83.5 86.0 89.0} {
    via3 $x 75.3
    via3 $x 77.45
}
box 87.0um 76.4um 87.0um 76.4um
label HOLD FreeSans 0.3um 0 0 0 c metal4

# INP, a short met4 stub up from the bar
set xinp [bx 35.21]
rect metal4 [expr {$xinp - 0.2}] 76.9 [expr {$xinp + 0.2}] 78.05
rect metal3 [expr {$xinp - 0.2}] 77.6 [expr {$xinp + 0.2}] [by 0.5]
via3 $xinp 77.85

# MID
rect metal1 95.0 [expr {$ysw + 3.45}] 95.6 [expr {$ysw + 3.75}]
box 95.3um [expr {$ysw + 3.6}]um 95.3um [expr {$ysw + 3.6}]um
label MID FreeSans 0.3um 0 0 0 c metal1

# OUT
# Out of the tie gate on met2, under the HOLD shield, onto the buffer's sink
# bus, which runs on to INN.
set xout [expr {$xsw + 5.07}]
via1 $xout [expr {$ysw + 2.1}]
rect metal2 [expr {$xout - 0.16}] [expr {$ysw + 2.1}] [expr {$xout + 0.16}] [by 1.52]
rect metal2 [bx 10.75] [by 1.2] [bx 3.2] [by 1.52]
via2 [bx 3.4] [by 1.36]
set xstrip [bx 96.73]
rect metal4 [expr {$xstrip - 0.26}] [by 54.0] [expr {$xstrip + 0.26}] $ceiling

# SMP AND TIE
# Both come up the channel between the array and the switch on met2, two
# metals below HOLD, and enter the switch from the left. SMP branches to the
# input gate under the switch row.
set xtie 83.25
set xsmp 84.05
rect metal2 [expr {$xtie - 0.15}] $floor [expr {$xtie + 0.15}] [expr {$ysw + 2.23}]
rect metal2 [expr {$xtie - 0.15}] [expr {$ysw + 1.9}] [expr {$xsw + 0.6}] [expr {$ysw + 2.23}]
rect metal2 [expr {$xsmp - 0.15}] $floor [expr {$xsmp + 0.15}] [expr {$ysw + 1.44}]
via1 $xsmp [expr {$ysw + 1.28}]
rect metal1 [expr {$xsmp - 0.16}] [expr {$ysw + 1.12}] [expr {$xsmp + 0.16}] [expr {$ysw + 1.98}]
rect metal1 [expr {$xsmp - 0.16}] [expr {$ysw + 1.69}] [expr {$xsw + 0.48}] [expr {$ysw + 1.98}]
set xgsmp [expr {$xin + 9.145}]
rect metal2 [expr {$xsmp - 0.15}] [expr {$ysw - 1.0}] [expr {$xgsmp + 0.145}] [expr {$ysw - 0.7}]
rect metal2 [expr {$xgsmp - 0.145}] [expr {$ysw - 1.0}] [expr {$xgsmp + 0.145}] [expr {$ysw + 0.3}]

# IN
set xinpin [expr {$xin + 10.265}]
set xinrun [expr {$xinpin + 0.5}]
rect metal2 [expr {$xinpin - 0.2}] [expr {$ysw + 3.89}] [expr {$xinrun + 0.16}] [expr {$ysw + 4.21}]
rect metal2 [expr {$xinrun - 0.16}] $floor [expr {$xinrun + 0.16}] [expr {$ysw + 4.21}]

# ROW SUPPLIES
# VDD crosses the switch above its MID well to the gate's rail. The row's VSS
# rail drops to the core ring on metal1.
rect metal1 [expr {$xsw + 5.3}] [expr {$ysw + 4.5}] [expr {$xin + 0.2}] [expr {$ysw + 5.0}]
rect metal1 94.5 $bottom 95.5 [expr {$ysw + 0.3}]

# VDD
# The row's rail runs on into the bias's top rail. A met3 trunk leaves it east
# between the bias and the buffer, rises right of the trim to the buffer's
# top rail and runs back along it to the pin, over the trim's own VDD riser.
set xvdd 107.3
set yvdd [expr {$ysw + 4.75}]
rect metal1 [expr {$xin + 10.0}] [expr {$ysw + 4.5}] [expr {$xbias + 1.0}] [expr {$ysw + 5.0}]
via1 $xvdd $yvdd
via2 $xvdd $yvdd
set ytop [by 58.45]
set yvlow [expr {$ybuf - 0.9}]
set xvr 161.0
rect metal3 [expr {$xvdd - 0.3}] $yvdd [expr {$xvdd + 0.3}] [expr {$yvlow + 0.3}]
rect metal3 [expr {$xvdd - 0.3}] [expr {$yvlow - 0.3}] [expr {$xvr + 0.3}] [expr {$yvlow + 0.3}]
rect metal3 [expr {$xvr - 0.3}] [expr {$yvlow - 0.3}] [expr {$xvr + 0.3}] [expr {$ytop + 0.3}]
rect metal3 [expr {$xvdd - 0.3}] [expr {$ytop - 0.3}] [expr {$xvr + 0.3}] [expr {$ytop + 0.3}]
rect metal3 [expr {$xvdd - 0.3}] $ytop [expr {$xvdd + 0.3}] $ceiling

# NBIAS
# From the bias's top edge up into the buffer's NBIAS line along its bottom.
set xnb [expr {$xbias + $bias_nbias}]
set ynb [by 3.175]
rect metal2 [expr {$xnb - 0.16}] $yrail [expr {$xnb + 0.16}] [expr {$ynb + 0.16}]

# the bias's bottom rail to the core ring
foreach dx {2.0 12.0} {
    rect metal1 [expr {$xbias + $dx}] $bottom [expr {$xbias + $dx + 1.0}] [expr {$ybias + 0.8}]
}

# VSS
# The buffer's bottom rail comes down to the array's ring across the gap.
foreach x {38.0 48.0 58.0 72.0 80.0} {
    rect metal1 $x 76.4 [expr {$x + 1.0}] [by 0.4]
}

# P-TAP RING
foreach layer {psd li m1} {
    rect $layer $left $bottom $right [expr {$bottom + $band}]
    rect $layer $left [expr {$top - $band}] $right $top
    rect $layer $left $bottom [expr {$left + $band}] $top
    rect $layer [expr {$right - $band}] $bottom $right $top
}
foreach cut {psc mcon} {
    set inset 0.215
    rect $cut [expr {$left + 1.0}] [expr {$bottom + $inset}] [expr {$right - 1.0}] [expr {$bottom + $band - $inset}]
    rect $cut [expr {$left + 1.0}] [expr {$top - $band + $inset}] [expr {$right - 1.0}] [expr {$top - $inset}]
    rect $cut [expr {$left + $inset}] [expr {$bottom + 1.0}] [expr {$left + $band - $inset}] [expr {$top - 1.0}]
    rect $cut [expr {$right - $band + $inset}] [expr {$bottom + 1.0}] [expr {$right - $inset}] [expr {$top - 1.0}]
}

# the array's ring to the core ring
foreach y {10.0 30.0 50.0} {
    rect metal1 [expr {$left + 0.3}] $y -1.2 [expr {$y + 1.0}]
}
foreach x {10.0 30.0 50.0 70.0} {
    rect metal1 $x [expr {$bottom + 0.3}] [expr {$x + 1.0}] -1.2
}

# TRIM
# Straight up on met3 from the buffer's pins on its top edge, at the
# buffer's own x, far from HOLD.
set trims {TRIM5 6.92 TRIM4 4.55 TRIM3 3.76 TRIM2 1.39 TRIM1 0.6 TRIM0 -1.77}
foreach {name x} $trims {
    rect metal3 [expr {[bx $x] - 0.2}] [by 59.0] [expr {[bx $x] + 0.2}] $ceiling
}

# PORTS
set xvss 40.0
rect metal1 [expr {$xvss - 1.0}] $floor [expr {$xvss + 1.0}] [expr {$bottom + $band}]
# Each pin is the width of its strip and 0.4 um deep from the edge, so that a
# GDS read keeps it as a port.
set ports [list \
    VDD metal3 $xvdd 0.3 $ceiling \
    VSS metal1 $xvss 1.0 $floor \
    IN metal2 $xinrun 0.16 $floor \
    OUT metal4 $xstrip 0.26 $ceiling \
    SMP metal2 $xsmp 0.15 $floor \
    TIE metal2 $xtie 0.15 $floor]
set n 1
foreach {name layer x hw y} $ports {
    set inner [expr {$y == $floor ? $y + 0.4 : $y - 0.4}]
    box [expr {$x - $hw}]um [expr {min($y, $inner)}]um [expr {$x + $hw}]um [expr {max($y, $inner)}]um
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make $n
    incr n
}
foreach {name x} $trims {
    box [expr {[bx $x] - 0.2}]um [expr {$ceiling - 0.4}]um [expr {[bx $x] + 0.2}]um ${ceiling}um
    label $name FreeSans 0.5um 0 0 0 c metal3
    port make $n
    incr n
}

select top cell
gds write olosh_core
quit -noprompt
