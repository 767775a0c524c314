drc off
load olosh_buffer

source [file join [file dirname [info script]] paint.tcl]

# Devices are placed by the lower left corner of their bounding box. They are
# made at the origin and then moved, because gencell puts a snake resistor or a
# MIM array off the box corner.
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# INPUT PAIR
set pitch 4.29
set wa 2.5                 ;# xm1 unit, INN
set wb 2.5                 ;# xm2 unit, INP
set xc 19.305
set top1 14.53
set bottom2 6.21
set yc 10.37

# ABBA over BAAB, dummies outside
# Neighbouring units overlap by one source or drain, so each row is one
# diffusion. Rows are aligned on their gate side, so a unit of another width
# still meets its gate bus.
set row1 {xm1a xm2a xm2b xm1b}
set row2 {xm2c xm1c xm1d xm2d}
foreach name $row1 i {0 1 2 3} {
    set w [expr {[string match xm1* $name] ? $wa : $wb}]
    set x [expr {$xc + ($i - 1.5) * $pitch}]
    place $name sky130_fd_pr__nfet_01v8 [expr {$x - 2.29}] [expr {$top1 - $w - 0.13}] \
        w $w l 4 nf 1 guard 0 topc 1 botc 0
}
foreach name $row2 i {0 1 2 3} {
    set w [expr {[string match xm1* $name] ? $wa : $wb}]
    set x [expr {$xc + ($i - 1.5) * $pitch}]
    place $name sky130_fd_pr__nfet_01v8 [expr {$x - 2.29}] [expr {$bottom2 - 0.44}] \
        w $w l 4 nf 1 guard 0 topc 0 botc 1
}
set xdummy [list [expr {$xc - 1.5 * $pitch - 4.88}] [expr {$xc + 1.5 * $pitch + 4.88}]]
foreach x $xdummy side {l r} {
    place dpair1$side sky130_fd_pr__nfet_01v8 [expr {$x - 2.29}] [expr {$top1 - 2.63}] \
        w 2.5 l 4 nf 1 guard 0 topc 1 botc 0
    place dpair2$side sky130_fd_pr__nfet_01v8 [expr {$x - 2.29}] [expr {$bottom2 - 0.44}] \
        w 2.5 l 4 nf 1 guard 0 topc 0 botc 1
}

# dummy gates and drains to the ring
foreach x $xdummy sign {-1 1} {
    foreach edge {-1 1} {
        set xs [expr {$x + $edge * 2.26}]
        set xg [expr {$x + $edge * 1.9}]
        rect metal1 [expr {min($xs, $xg)}] [expr {$top1 - 0.3}] [expr {max($xs, $xg)}] [expr {$top1 + 0.39}]
        rect metal1 [expr {min($xs, $xg)}] [expr {$bottom2 - 0.39}] [expr {max($xs, $xg)}] [expr {$bottom2 + 0.3}]
    }
    set outer [expr {$x + $sign * 2.145}]
    set ring [expr {$xc + $sign * 14.405}]
    rect metal1 [expr {min($outer, $ring)}] [expr {$top1 - 2.2}] [expr {max($outer, $ring)}] [expr {$top1 - 0.5}]
    rect metal1 [expr {min($outer, $ring)}] [expr {$bottom2 + 0.5}] [expr {max($outer, $ring)}] [expr {$bottom2 + 2.2}]
}

# drain and tail columns
set bus(d1a) [expr {$yc + 1.2}]
set bus(d2a) [expr {$yc + 0.6}]
set bus(tail) $yc
set bus(d1b) [expr {$yc - 0.6}]
set bus(d2b) [expr {$yc - 1.2}]
foreach k {0 1 2 3 4} up {d1a tail d2a tail d1a} down {d2b tail d1b tail d2b} {
    set x [expr {$xc + ($k - 2) * $pitch}]
    rect metal1 [expr {$x - 0.115}] [expr {$bus($up) - 0.16}] [expr {$x + 0.115}] $top1
    rect metal1 [expr {$x - 0.115}] $bottom2 [expr {$x + 0.115}] [expr {$bus($down) + 0.16}]
    via1 $x $bus($up)
    via1 $x $bus($down)
}
set xd1 [lindex $xdummy 0]
set xd2 [lindex $xdummy 1]
foreach name {d1a d1b} {
    rect metal2 [expr {$xd1 - 0.19}] [expr {$bus($name) - 0.16}] [expr {$xc + 2 * $pitch + 0.16}] [expr {$bus($name) + 0.16}]
    via2 $xd1 $bus($name)
}
foreach name {d2a d2b} {
    rect metal2 [expr {$xc - 2 * $pitch - 0.16}] [expr {$bus($name) - 0.16}] [expr {$xd2 + 0.19}] [expr {$bus($name) + 0.16}]
    via2 $xd2 $bus($name)
}
rect metal2 [expr {$xc - $pitch - 0.16}] [expr {$yc - 0.16}] [expr {$xc + $pitch + 0.16}] [expr {$yc + 0.16}]
via2 $xc $yc

# gate buses, INP and INN straps
set xinn 3.4
set xinp [expr {2 * $xc - $xinn}]
set near1 [expr {$top1 + 0.85}]
set far1 [expr {$near1 + 0.6}]
set near2 [expr {$bottom2 - 0.85}]
set far2 [expr {$near2 - 0.6}]
foreach i {0 1 2 3} {
    set x [expr {$xc + ($i - 1.5) * $pitch}]
    set y1 [expr {$i == 0 || $i == 3 ? $far1 : $near1}]
    set y2 [expr {$i == 0 || $i == 3 ? $far2 : $near2}]
    rect metal1 [expr {$x - 0.16}] [expr {$top1 + 0.16}] [expr {$x + 0.16}] $y1
    rect metal1 [expr {$x - 0.16}] $y2 [expr {$x + 0.16}] [expr {$bottom2 - 0.16}]
    via1 $x $y1
    via1 $x $y2
}
set x0 [expr {$xc - 1.5 * $pitch}]
set x3 [expr {$xc + 1.5 * $pitch}]
rect metal2 [expr {$xinn - 0.2}] [expr {$far1 - 0.16}] [expr {$x3 + 0.16}] [expr {$far1 + 0.16}]
rect metal2 [expr {$x0 + $pitch - 0.16}] [expr {$near1 - 0.16}] [expr {$xinp + 0.2}] [expr {$near1 + 0.16}]
rect metal2 [expr {$xinn - 0.2}] [expr {$near2 - 0.16}] [expr {$x3 - $pitch + 0.16}] [expr {$near2 + 0.16}]
rect metal2 [expr {$x0 - 0.16}] [expr {$far2 - 0.16}] [expr {$xinp + 0.2}] [expr {$far2 + 0.16}]
rect metal3 [expr {$xinn - 0.2}] 0 [expr {$xinn + 0.2}] [expr {$far1 + 0.19}]
rect metal3 [expr {$xinp - 0.2}] 0 [expr {$xinp + 0.2}] [expr {$near1 + 0.19}]
via2 $xinn $far1
via2 $xinn $near2
via2 $xinp $near1
via2 $xinp $far2

# PAIR RING
set ringl [expr {$xc - 14.705}]
set ringr [expr {$xc + 14.705}]
tap psd psc $ringl 3.8 $ringr 4.4
tap psd psc $ringl 16.34 $ringr 16.94
tap psd psc $ringl 4.4 [expr {$ringl + 0.6}] 16.34
tap psd psc [expr {$ringr - 0.6}] 4.4 $ringr 16.34

# SINKS
# fourteen gates, tail on the drain under the pair centre
set gates {dsinkl xms1 xms2 xmt1 xmt2 xms3 xms4 xms5 xms6 xms7 xms8 xms9 xms10 dsinkr}
foreach name $gates i {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
    place $name sky130_fd_pr__nfet_01v8 [expr {2.0 + $i * $pitch}] 1.77 \
        w 1 l 4 nf 1 guard 0 topc 1 botc 0
}
foreach j {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
    set x [expr {2.145 + $j * $pitch}]
    if {$j == 4} {
        via1 $x 2.4
        via2 $x 2.4
    } elseif {$j % 2 == 0 && $j > 0 && $j < 14} {
        rect metal1 [expr {$x - 0.115}] 1.36 [expr {$x + 0.115}] 1.9
        via1 $x 1.36
    } else {
        rect metal1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] 1.9
    }
}
rect metal3 [expr {$xc - 0.2}] 2.2 [expr {$xc + 0.2}] [expr {$yc + 0.19}]
rect metal1 2.03 2.6 2.4 3.29
rect metal1 61.95 2.6 62.32 3.29

# NBIAS across the twelve gates
rect metal1 6.6 3.06 57.75 3.29
via1 7.0 3.175
rect metal2 0 3.015 7.16 3.335

# VSS RAIL
tap psd psc 0.4 0.1 62.6 0.7
rect metal1 0 0 63.0 0.8
rect metal1 0.4 0 1.2 4.4
rect metal1 0.4 3.8 $ringl 4.4

# COMPENSATION
# Fifteen legs of l 30.156 extract as one resistor of l 450, because the bends
# count for less than their drawn length.
set rzx 35.4
set rzy 17.3
set legs 15
place xrz sky130_fd_pr__res_high_po_0p35 $rzx $rzy w 0.35 l 30.156 snake 1 nx $legs guard 1
select cell xrz
set rztop [expr {[lindex [box values] 3] / 200.0}]
select clear
set rzd2 [expr {$rzx + 1.005}]                      ;# first leg, d2 end
set rzcz [expr {$rzd2 + ($legs - 1) * 0.83}]       ;# last leg, cz end
set rzguard [expr {$rzx + 1.835}]
rect viali [expr {$rzd2 - 0.085}] [expr {$rzy + 1.0}] [expr {$rzd2 + 0.085}] [expr {$rzy + 2.8}]
rect metal1 [expr {$rzd2 - 0.145}] [expr {$rzy + 0.94}] [expr {$rzd2 + 0.145}] [expr {$rzy + 2.86}]
rect viali [expr {$rzcz - 0.085}] [expr {$rztop - 2.82}] [expr {$rzcz + 0.085}] [expr {$rztop - 1.0}]
rect metal1 [expr {$rzcz - 0.145}] [expr {$rztop - 2.88}] [expr {$rzcz + 0.145}] [expr {$rztop - 0.94}]
rect viali [expr {$rzguard - 0.085}] [expr {$rzy + 0.18}] [expr {$rzguard + 0.085}] [expr {$rzy + 0.35}]
rect metal1 [expr {$rzguard - 0.145}] 16.34 [expr {$rzguard + 0.145}] [expr {$rzy + 0.41}]
rect metal1 $ringr 16.34 [expr {$rzguard + 0.145}] 16.94

# Cc as four units, bottom plates joined on metal3
set ccx 73.53
set ccy 26.6
place xcc sky130_fd_pr__cap_mim_m3_1 [expr {$ccx - 23.46}] [expr {$ccy - 22.6}] w 21 l 21 nx 2 ny 2
rect metal3 [expr {$ccx - 0.7}] 1.17 [expr {$ccx + 0.7}] [expr {$ccy + 22.0}]

# cz across the top plates
set czy [expr {$rztop - 1.36}]
rect metal4 [expr {$rzcz - 0.2}] 49.55 [expr {$ccx + 11.56}] 50.15
rect metal4 [expr {$ccx - 13.02}] 49.1 [expr {$ccx - 12.5}] 49.6
rect metal4 [expr {$ccx + 11.04}] 49.1 [expr {$ccx + 11.56}] 49.6
rect metal4 [expr {$rzcz - 0.2}] [expr {$czy - 0.2}] [expr {$rzcz + 0.2}] 49.6
via1 $rzcz $czy
via2 $rzcz $czy
via3 $rzcz $czy

# d2 to Rz
rect metal3 [expr {$xd2 - 0.2}] 18.5 [expr {$rzd2 + 0.2}] 18.9
via1 $rzd2 18.7
via2 $rzd2 18.7

# OUT from the sinks
rect metal2 10.565 1.2 [expr {$ccx + 0.19}] 1.52
via2 $ccx 1.36

# LOAD
set yload 54.6
set loadpitch 15.29
set load [list dloadl 8.97 xm3a 24.85 xm4a [expr {24.85 + $loadpitch}] \
    xm4b [expr {24.85 + 2 * $loadpitch}] xm3b [expr {24.85 + 3 * $loadpitch}] dloadr 86.6]
foreach {name x} $load {
    place $name sky130_fd_pr__pfet_01v8_lvt [expr {$x - 7.97}] [expr {$yload - 2.07}] \
        w 3.5 l 15 nf 1 guard 0 topc 0 botc 1
}

# SECOND STAGE
set x6 97.23                 ;# drain, OUT
place xm6 sky130_fd_pr__pfet_01v8_lvt [expr {$x6 - 2.615}] [expr {$yload - 2.07}] \
    w 3.5 l 2 nf 2 guard 0 topc 0 botc 1

# load gates, diode at both A ends
rect metal1 17.09 52.595 78.48 52.825
rect metal1 17.09 52.595 17.6 53.2
rect metal1 77.97 52.595 78.48 53.2
rect metal1 1.21 52.595 1.6 53.2
rect metal1 93.97 52.595 94.36 53.2

# load drains and VDD sources
set d2bus 56.99
set d1bus 57.59
foreach x {1.325 16.615 32.495 63.075 78.955 94.245 94.94 99.52} {
    rect metal1 [expr {$x - 0.115}] 56.4 [expr {$x + 0.115}] 58.2
}
foreach x {17.205 78.365} {
    rect metal1 [expr {$x - 0.115}] 56.4 [expr {$x + 0.115}] $d1bus
    via1 $x $d1bus
}
rect metal1 [expr {47.785 - 0.115}] 56.4 [expr {47.785 + 0.115}] $d2bus
via1 47.785 $d2bus
rect metal2 [expr {$xd1 - 0.19}] [expr {$d1bus - 0.16}] 78.525 [expr {$d1bus + 0.16}]
rect metal2 [expr {$xd2 - 0.19}] [expr {$d2bus - 0.16}] 99.52 [expr {$d2bus + 0.16}]
rect metal3 [expr {$xd1 - 0.2}] [expr {$bus(d1b) - 0.19}] [expr {$xd1 + 0.2}] [expr {$d1bus + 0.19}]
rect metal3 [expr {$xd2 - 0.2}] [expr {$bus(d2b) - 0.19}] [expr {$xd2 + 0.2}] [expr {$d2bus + 0.19}]
via2 $xd1 $d1bus
via2 $xd2 $d2bus

# second stage gate on d2, drain to OUT
rect metal1 95.105 52.595 99.355 52.825
via1 98.0 52.71
rect metal2 97.84 52.55 99.52 52.87
rect metal2 99.2 52.55 99.52 [expr {$d2bus + 0.16}]
via1 $x6 54.8
via2 $x6 54.8
via3 $x6 54.8
set xout 96.73
rect metal4 [expr {$xout - 0.26}] [expr {$ccy - 22.6}] [expr {$xout + 0.26}] 55.0
rect metal4 [expr {$xout - 0.26}] 54.5 [expr {$x6 + 0.2}] 55.0

# NWELL AND TAP
rect nwell 0.6 52.0 99.95 59.25
tap nsd nsc 1.0 58.15 99.5 58.75
rect metal1 0.6 58.05 99.95 58.85

# PORTS
set ports [list \
    VDD metal1 50.0 58.45 \
    VSS metal1 30.0 0.4 \
    INP metal3 $xinp 0.4 \
    INN metal3 $xinn 0.4 \
    OUT metal4 $xout 30.0 \
    NBIAS metal2 0.3 3.175]
pins $ports 0.1

select top cell
gds write olosh_buffer
quit -noprompt
