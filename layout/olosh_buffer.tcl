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
rect metal2 -58.5 3.015 7.16 3.335

# VSS RAIL
tap psd psc -58.1 0.1 62.6 0.7
rect metal1 -58.5 0 63.0 0.8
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
rect nwell -58.1 52.0 99.95 59.25
tap nsd nsc -57.7 58.15 99.5 58.75
rect metal1 -58.5 58.05 99.95 58.85

# OFFSET TRIM
# Left of x 0, the old edge, where the core's top right was empty: the array
# over the bottom rail, the switches and inverters in a row above it, the
# reference under the top rail beside the load.

# contact on a row of width w, and on a gate
proc sdc {type x y w} {
    set hc [expr {max(0.085, $w / 2 - 0.18)}]
    rect locali [expr {$x - 0.085}] [expr {$y - $w / 2 - 0.02}] [expr {$x + 0.085}] [expr {$y + $w / 2 + 0.02}]
    pad $type $x $y 0.085 $hc
    pad viali $x $y 0.085 $hc
    pad metal1 $x $y 0.115 [expr {$w / 2}]
}
proc gc {x y} {
    rect locali [expr {$x - 0.25}] [expr {$y - 0.085}] [expr {$x + 0.25}] [expr {$y + 0.085}]
    pad pc $x $y 0.085 0.085
    pad viali $x $y 0.085 0.085
    pad metal1 $x $y 0.23 0.115
}

# TRIM ARRAY
# The 26 diode units (g) and the 62 trim units (0 to 4 for set a's groups, 5
# to 9 for set b's), W 1 L 8, in four columns of 22 rows. The unit at row r
# of column c has its twin at row 23 - r of column 5 - c, so every group's
# centroid is the array's centre, but the two groups of one unit, which are
# each other's twins beside it. Rows 0 and 23 and an outer column each side
# are dummies on VSS, every terminal. Each column's active gates are one gt
# band, contacted in a wider gap between rows 11 and 12, where twins face
# each other. Columns 1 and 2 face drains, as do 3 and 4; 2 and 3 face
# sources either side of a substrate tap.
set map(1) gg39gg4389g64389gg48gg    ;# rows 1 to 22
set map(2) 4984279gg4109gg4279349
set map(3) 9439724gg9514gg9724894
set map(4) gg84gg98346g9834gg93gg
set uw 1.0                           ;# unit W
set lt 8                             ;# trim units' L, the diode's is 8
set rp 1.27                          ;# row pitch
set ax -56.7                         ;# left dummy column
set ay 4.9                           ;# row 0
set xcol(l) $ax
set xcol(1) [expr {$ax + 8.85}]     ;# source left, drain right
set xcol(2) [expr {$ax + 17.7}]     ;# drain left, source right
set xtap [expr {$ax + 26.98}]
set xcol(3) [expr {$ax + 27.68}]    ;# source left, drain right
set xcol(4) [expr {$ax + 36.53}]    ;# drain left, source right
set xcol(r) [expr {$ax + 45.38}]
set aw 53.96

# rows: the dummy rows 0.5 um off for their own gates, the middle gap 0.64
proc rowy {r} {
    if {$r == 0} {
        return $::ay
    }
    set y [expr {$::ay + 1.5 + (min($r, 22) - 1) * 1.27 + ($r >= 12) * 0.37}]
    expr {$y + ($r == 23) * 1.5}
}
set ytop [expr {[rowy 23] + $uw}]
set ygap [expr {[rowy 11] + $uw + 0.32}]

# a unit's L: 8 for the diode and the dummies, lt for the trim units
proc unitl {c r} {
    if {$c in {l r} || $r == 0 || $r == 23} {
        return 8
    }
    expr {[string index $::map($c) [expr {$r - 1}]] eq "g" ? 8 : $::lt}
}

# Each row's gate is centred on its diffusion; a column's active gates are
# joined between the rows at the narrower L. Dummy gates run out to a VSS
# poly strip below and above the rows.
foreach c {l 1 2 3 4 r} {
    set x $xcol($c)
    set xm [expr {$x + 4.29}]
    for {set r 0} {$r <= 23} {incr r} {
        set y [rowy $r]
        rect ndiff $x $y [expr {$x + 8.58}] [expr {$y + $uw}]
        sdc ndc [expr {$x + 0.145}] [expr {$y + $uw / 2}] $uw
        sdc ndc [expr {$x + 8.435}] [expr {$y + $uw / 2}] $uw
        set l [unitl $c $r]
        rect poly [expr {$xm - $l / 2}] [expr {$y - 0.135}] [expr {$xm + $l / 2}] [expr {$y + $uw + 0.135}]
        if {$r >= 1 && $r < 22} {
            set l [expr {min($l, [unitl $c [expr {$r + 1}]])}]
            rect poly [expr {$xm - $l / 2}] [expr {$y + $uw}] [expr {$xm + $l / 2}] [rowy [expr {$r + 1}]]
        }
    }
    if {$c in {l r}} {
        rect poly [expr {$x + 0.29}] [expr {$ay - 0.6}] [expr {$x + 8.29}] [expr {$ytop + 0.6}]
    } else {
        rect poly [expr {$x + 0.29}] [expr {$ay - 0.6}] [expr {$x + 8.29}] $ay
        rect poly [expr {$x + 0.29}] $ytop [expr {$x + 8.29}] [expr {$ytop + 0.6}]
    }
}

# VSS poly strips for the dummy gates, under a VSS sheet of metal1 that
# joins the ring, every dummy contact and the sources
foreach y [list [expr {$ay - 0.35}] [expr {$ytop + 0.35}]] {
    rect poly [expr {$ax + 0.29}] [expr {$y - 0.25}] [expr {$ax + $aw - 0.29}] [expr {$y + 0.25}]
    rect locali [expr {$ax + 0.29}] [expr {$y - 0.15}] [expr {$ax + $aw - 0.29}] [expr {$y + 0.15}]
    foreach c {l 1 2 3 4 r} {
        foreach dx {1.5 4.29 7.08} {
            pad pc [expr {$xcol($c) + $dx}] $y 0.085 0.085
            pad viali [expr {$xcol($c) + $dx}] $y 0.085 0.085
        }
    }
}
rect metal1 $ax [expr {$ay - 1.6}] [expr {$ax + $aw}] [expr {$ay + 0.1}]
rect metal1 $ax [expr {$ytop - 0.1}] [expr {$ax + $aw}] [expr {$ytop + 1.6}]
foreach c {l r} {
    foreach dx {0.145 8.435} {
        set x [expr {$xcol($c) + $dx}]
        rect metal1 [expr {$x - 0.115}] $ay [expr {$x + 0.115}] $ytop
    }
}
foreach x [list [expr {$xcol(1) + 0.145}] [expr {$xcol(4) + 8.435}]] {
    rect metal1 [expr {$x - 0.115}] $ay [expr {$x + 0.115}] $ytop
}
tap psd psc [expr {$xtap - 0.3}] [expr {$ay + 0.05}] [expr {$xtap + 0.3}] [expr {$ytop - 0.05}]
rect metal1 [expr {$xcol(2) + 8.32}] $ay [expr {$xcol(3) + 0.26}] $ytop

# DRAINS
# A metal1 sheet on VSS covers each column's gates, so that the group nodes,
# whose steps at every code would kick the slow gt plate, see VSS instead.
# Over it each unit's drain runs on a met2 strap to its own met3 bus, gt
# nearest the drain, a place left empty beside it, then the groups from the
# largest, set b's first, which never switches; a bus is drawn only
# in the columns that hold its net, from its lowest unit up. The gt band's
# contacts sit in a gap in the sheet between rows 11 and 12, on metal1 to
# their column's gt bus; the four buses are joined on met4 over the gap, away
# from the straps.
set nets {g 9 4 8 3 7 2 6 1 5 0}
foreach net $nets k {0 2 3 4 5 6 7 8 9 10 11} {
    set bus(1,$net) [expr {$xcol(1) + 7.8 - 0.7 * $k}]
    set bus(2,$net) [expr {$xcol(2) + 0.78 + 0.7 * $k}]
    set bus(3,$net) [expr {$xcol(3) + 7.8 - 0.7 * $k}]
    set bus(4,$net) [expr {$xcol(4) + 0.78 + 0.7 * $k}]
}
foreach c {1 2 3 4} {
    for {set r 22} {$r >= 1} {incr r -1} {
        set low($c,[string index $map($c) [expr {$r - 1}]]) $r
    }
    set low($c,g) [expr {min($low($c,g), 11)}]
}
foreach c {1 2 3 4} {
    set x1 [expr {$xcol($c) + ($c % 2 ? 0.03 : 0.59)}]
    set x2 [expr {$xcol($c) + ($c % 2 ? 7.99 : 8.55)}]
    rect metal1 $x1 [rowy 1] $x2 [expr {[rowy 11] + 0.87}]
    rect metal1 $x1 [expr {[rowy 12] + 0.13}] $x2 [expr {[rowy 22] + $uw}]
}
for {set r 1} {$r <= 22} {incr r} {
    set y [expr {[rowy $r] + $uw / 2}]
    foreach c {1 2 3 4} {
        set x $bus($c,[string index $map($c) [expr {$r - 1}]])
        set xd [expr {$xcol($c) + ($c % 2 ? 8.435 : 0.145)}]
        via1 $xd $y
        rect metal2 [expr {min($x, $xd)}] [expr {$y - 0.13}] [expr {max($x, $xd)}] [expr {$y + 0.13}]
        via2 $x $y
    }
}
foreach c {1 2 3 4} {
    set xm [expr {$xcol($c) + 4.29}]
    rect locali [expr {$xm - 1.165}] [expr {$ygap - 0.085}] [expr {$xm + 1.165}] [expr {$ygap + 0.085}]
    foreach dx {-1.0 0 1.0} {
        pad pc [expr {$xm + $dx}] $ygap 0.085 0.085
        pad viali [expr {$xm + $dx}] $ygap 0.085 0.085
    }
    set xb $bus($c,g)
    rect metal1 [expr {min($xm - 1.145, $xb - 0.16)}] [expr {$ygap - 0.115}] \
        [expr {max($xm + 1.145, $xb + 0.16)}] [expr {$ygap + 0.115}]
    via1 $xb $ygap
    via2 $xb $ygap
    via3 $xb $ygap
}
rect metal4 $bus(1,g) [expr {$ygap - 0.2}] $bus(4,g) [expr {$ygap + 0.2}]

# ARRAY RING
set rl [expr {$ax - 1.3}]
set rr [expr {$ax + $aw + 1.3}]
set rb [expr {$ay - 1.9}]
set rt [expr {$ytop + 1.9}]
tap psd psc $rl $rb $rr [expr {$rb + 0.6}]
tap psd psc $rl [expr {$rt - 0.6}] $rr $rt
tap psd psc $rl [expr {$rb + 0.6}] [expr {$rl + 0.6}] [expr {$rt - 0.6}]
tap psd psc [expr {$rr - 0.6}] [expr {$rb + 0.6}] $rr [expr {$rt - 0.6}]
foreach x [list $rl -42.0 -25.0 [expr {$rr - 0.8}]] {
    rect metal1 $x 0.8 [expr {$x + 0.8}] $rb
}

# SWITCHES AND INVERTERS
# One row: set b's switches, set a's with each inverter over its group's
# gates, so that TRIMk is one poly line through xsnk, xink and xipk, and the
# sign's switches between the d1 and d2 risers. Each group leaves the array
# on its own met3 line under the row.
set sb -11.0                      ;# set b's switches
set sa -2.31                      ;# set a's switches
set yg 46.6                       ;# switches
set yn [expr {$yg + 1.3}]         ;# inverters' nfets
set yp [expr {$yn + 1.3}]         ;# inverters' pfets
set yt5n [expr {$yn + 0.86}]      ;# trim5_n to the sign
set yptr [expr {$yg - 0.5}]       ;# p
set yntr [expr {$yg - 1.7}]       ;# n, apart from p
set ydd [expr {$yg - 2.3}]        ;# d1 and d2
foreach net {0 5 1 6 2 7 3 8 4 9} i {0 1 2 3 4 5 6 7 8 9} {
    set h($net) [expr {$yntr - 0.8 - 0.65 * $i}]
}
set ytrim(5) [expr {$yp + 0.825}] ;# TRIM5 to the sign, level with its input
proc cx {j} { expr {$::sa + 0.145 + 0.79 * $j} }
proc gx {i} { expr {$::sa + 0.54 + 0.79 * $i} }

foreach net $nets {
    foreach c {1 2 3 4} {
        if {![info exists low($c,$net)]} continue
        set x $bus($c,$net)
        set y0 [expr {[rowy $low($c,$net)] + $uw / 2 - 0.19}]
        if {$net eq "g"} {
            set top [expr {$c == 1 ? $yp - 1.81 : [rowy 22] + $uw}]
            rect metal3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] $top
        } else {
            rect metal3 [expr {$x - 0.17}] $y0 [expr {$x + 0.17}] [expr {$h($net) + 0.19}]
            via2 $x $h($net)
        }
    }
}

# contacts down to p, n or the group's line
proc drop {x net} {
    global yptr yntr h bus low
    set y [expr {$net eq "p" ? $yptr : $net eq "n" ? $yntr : $h($net)}]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$::yg + 0.21}]
    via1 $x $y
    if {$net ne "p" && $net ne "n"} {
        foreach c {1 2 3 4} {
            if {[info exists low($c,$net)]} break
        }
        rect metal2 [expr {$bus($c,$net) - 0.19}] [expr {$y - 0.1}] [expr {$x + 0.16}] [expr {$y + 0.1}]
    }
}

# set b: p | xbp0 | gb0 | xbn0 | n | xbn1 | gb1 | xbp1 | p | ... | gb4 | xbn4 | n,
# xbp gates on VSS, xbn gates on VDD
rect ndiff $sb $yg [expr {$sb + 8.19}] [expr {$yg + 0.42}]
foreach j {0 1 2 3 4 5 6 7 8 9 10} net {p 5 n 6 p 7 n 8 p 9 n} {
    set x [expr {$sb + 0.145 + 0.79 * $j}]
    sdc ndc $x [expr {$yg + 0.21}] 0.42
    drop $x $net
}
foreach i {0 1 2 3 4 5 6 7 8 9} tie {n p p n n p p n n p} {
    set x [expr {$sb + 0.54 + 0.79 * $i}]
    set y [expr {$tie eq "n" ? $yn + 0.21 : $yp + 0.21}]
    rect poly [expr {$x - 0.25}] [expr {$yg - 0.13}] [expr {$x + 0.25}] [expr {$yg + 0.99}]
    gc $x [expr {$yg + 0.825}]
    rect metal1 [expr {$x - 0.115}] [expr {$yg + 0.71}] [expr {$x + 0.115}] $y
    via1 $x $y
}

# set a: n | TRIM0 | ga0 | trim0_n | p | trim1_n | ga1 | TRIM1 | n | ... | ga4 | trim4_n | p
rect ndiff $sa $yg [expr {$sa + 8.19}] [expr {$yg + 0.42}]
foreach j {0 1 2 3 4 5 6 7 8 9 10} net {n 0 p 1 n 2 p 3 n 4 p} {
    sdc ndc [cx $j] [expr {$yg + 0.21}] 0.42
    drop [cx $j] $net
}

# set a's gates: trimk_n ends over the row, TRIMk runs on up
foreach i {1 2 5 6 9} {
    rect poly [expr {[gx $i] - 0.25}] [expr {$yg - 0.13}] [expr {[gx $i] + 0.25}] [expr {$yg + 0.99}]
    gc [gx $i] [expr {$yg + 0.825}]
}
foreach i {0 3 4 7 8} {
    rect poly [expr {[gx $i] - 0.25}] [expr {$yg - 0.13}] [expr {[gx $i] + 0.25}] [expr {$yp + 0.99}]
}
rect poly [expr {[gx 11] - 0.25}] [expr {$yn - 0.13}] [expr {[gx 11] + 0.25}] [expr {$yp + 0.99}]

# inverters: VSS or VDD | TRIM0 | trim0_n, trim1_n | TRIM1 | VSS or VDD |
# TRIM2 | trim2_n, the same for 3 and 4, VSS or VDD | TRIM5 | trim5_n
foreach {first last} {0 1 3 5 7 9 11 12} {
    set x1 [expr {[cx $first] - 0.145}]
    set x2 [expr {[cx $last] + 0.145}]
    rect ndiff $x1 $yn $x2 [expr {$yn + 0.42}]
    rect pdiff $x1 $yp $x2 [expr {$yp + 0.42}]
    for {set j $first} {$j <= $last} {incr j} {
        sdc ndc [cx $j] [expr {$yn + 0.21}] 0.42
        sdc pdc [cx $j] [expr {$yp + 0.21}] 0.42
    }
}
foreach j {0 4 8 11} {
    via1 [cx $j] [expr {$yn + 0.21}]
    via1 [cx $j] [expr {$yp + 0.21}]
}
rect nwell [expr {$sa - 0.4}] [expr {$yp - 0.35}] [expr {[cx 12] + 0.545}] 52.0

# each inverter's drain, nfet to pfet and down to its switch's gate
foreach d {1 3 5 7 9} g {1 2 5 6 9} {
    set x [cx $d]
    rect metal1 [expr {$x - 0.115}] [expr {$yg + 0.71}] [expr {$x + 0.115}] [expr {$yp + 0.21}]
    rect metal1 [expr {min($x - 0.115, [gx $g] - 0.23)}] [expr {$yg + 0.71}] \
        [expr {max($x + 0.115, [gx $g] + 0.23)}] [expr {$yg + 0.94}]
}
rect metal1 [expr {[cx 12] - 0.115}] [expr {$yn + 0.21}] [expr {[cx 12] + 0.115}] [expr {$yp + 0.21}]
via1 [cx 12] $yt5n

# VSS down to the array's ring, VDD on met3 up to the top rail
set xvss [expr {$sb - 0.6}]
rect metal2 [expr {$xvss - 0.16}] [expr {$yn + 0.05}] [expr {$xd2 + 0.86}] [expr {$yn + 0.37}]
via1 $xvss [expr {$yn + 0.21}]
rect metal1 [expr {$xvss - 0.115}] [expr {$rt - 0.6}] [expr {$xvss + 0.115}] [expr {$yn + 0.21}]
set xvdd -7.35
rect metal2 [expr {$sb + 0.38}] [expr {$yp + 0.05}] [expr {[cx 11] + 0.16}] [expr {$yp + 0.37}]
via2 $xvdd [expr {$yp + 0.21}]
rect metal3 [expr {$xvdd - 0.2}] [expr {$yp + 0.21}] [expr {$xvdd + 0.2}] 58.45
via2 $xvdd 58.45
via1 $xvdd 58.45

# TRIM inputs, each on its poly line over the pfets, straight down on met3
# from the top edge, so that no TRIM line crosses gt or runs along d1; TRIM5
# on to the sign on met2
foreach k {0 1 2 3 4 5} i {0 3 4 7 8 11} {
    set x [gx $i]
    set y [expr {$yp + 0.825}]
    gc $x $y
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 59.25
    set xtrim($k) $x
}
rect metal2 [expr {[gx 11] - 0.16}] [expr {$ytrim(5) - 0.16}] [expr {$xd2 + 0.86}] [expr {$ytrim(5) + 0.16}]
rect metal2 [expr {[cx 12] - 0.16}] [expr {$yt5n - 0.16}] [expr {$xd2 + 0.86}] [expr {$yt5n + 0.16}]

# p and n on to the sign's switches, narrow and apart: either node can carry
# a single unit's current. VSS, trim5_n and TRIM5 run on past the d2 riser,
# so that d1 and d2 cross the same quiet lines.
rect metal2 [expr {$sb + 0.145}] [expr {$yptr - 0.1}] [expr {$xc + 1.975}] [expr {$yptr + 0.1}]
rect metal2 [expr {$sb + 1.725}] [expr {$yntr - 0.1}] [expr {$xc + 0.395}] [expr {$yntr + 0.1}]

# SIGN
# p | trim5_n | d1 | TRIM5 | n and its mirror n | trim5_n | d2 | TRIM5 | p,
# centred on the pair, so that d1 and d2 have mirrored wiring to their
# risers; p and n have eight diffusions each, four of them shared
foreach side {-1 1} {
    set x0 [expr {$xc + $side * 0.25}]
    set x1 [expr {$xc + $side * 2.12}]
    rect ndiff [expr {min($x0, $x1)}] $yg [expr {max($x0, $x1)}] [expr {$yg + 0.42}]
    foreach dx {0.395 1.185 1.975} y [list $yntr $ydd $yptr] {
        set x [expr {$xc + $side * $dx}]
        sdc ndc $x [expr {$yg + 0.21}] 0.42
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yg + 0.21}]
        via1 $x $y
    }
    foreach dx {0.79 1.58} {
        set x [expr {$xc + $side * $dx}]
        set y [expr {($side < 0) == ($dx < 1) ? $ytrim(5) : $yt5n}]
        rect poly [expr {$x - 0.25}] [expr {$yg - 0.13}] [expr {$x + 0.25}] [expr {$yg + 0.99}]
        gc $x [expr {$yg + 0.825}]
        rect metal1 [expr {$x - 0.115}] [expr {$yg + 0.71}] [expr {$x + 0.115}] $y
        via1 $x $y
    }
    via2 [expr {$xc + $side * 1.185}] $ydd
}
rect metal3 [expr {$xd1 - 0.2}] [expr {$ydd - 0.15}] [expr {$xc - 1.185}] [expr {$ydd + 0.15}]
rect metal3 [expr {$xc + 1.185}] [expr {$ydd - 0.15}] [expr {$xd2 + 0.2}] [expr {$ydd + 0.15}]
tap psd psc 15.9 [expr {$yg - 0.1}] 16.5 [expr {$yg + 0.5}]
rect metal1 16.085 [expr {$yg + 0.5}] 16.315 [expr {$yn + 0.21}]
via1 16.2 [expr {$yn + 0.21}]

# TRIM REFERENCE
# Two rows of two in the load's well: xtr4 and xtr3 from gt, xtr1 and xtr2
# from VDD, joined at the right; gates on d1.
set xr -44.5
set yr1 53.0
set yr2 55.05
foreach name {xtr4 xtr3 xtr1 xtr2} x [list $xr [expr {$xr + 20.29}] $xr [expr {$xr + 20.29}]] \
        y [list $yr1 $yr1 $yr2 $yr2] {
    place $name sky130_fd_pr__pfet_01v8_lvt $x $y w 1 l 20 nf 1 guard 0 topc 1 botc 0
}
foreach y [list $yr1 $yr2] {
    via1 [expr {$xr + 40.905}] [expr {$y + 0.81}]
}
rect metal2 [expr {$xr + 40.745}] [expr {$yr1 + 0.65}] [expr {$xr + 41.065}] [expr {$yr2 + 0.97}]
rect metal1 [expr {$xr - 0.4}] [expr {$yr2 + 0.6}] [expr {$xr + 0.44}] [expr {$yr2 + 0.9}]
rect metal1 [expr {$xr - 0.4}] [expr {$yr2 + 0.6}] [expr {$xr - 0.17}] 58.1
foreach x [list [expr {$xr + 10.0}] [expr {$xr + 30.29}]] {
    via1 $x [expr {$yr1 + 1.63}]
    via1 $x [expr {$yr2 + 1.63}]
    rect metal2 [expr {$x - 0.16}] [expr {$yr1 + 1.47}] [expr {$x + 0.16}] [expr {$d1bus + 0.16}]
}
rect metal2 [expr {$xr + 9.84}] [expr {$d1bus - 0.16}] [expr {$xd1 - 0.19}] [expr {$d1bus + 0.16}]

# gt from xtr4 down to column 1's gt bus, which rises on met3 over the
# group lines, clear of every line that switches
set xgt [expr {$xr + 0.325}]
set yjog [expr {$yp - 2.0}]
rect metal1 [expr {$xgt - 0.115}] [expr {$yjog - 0.115}] [expr {$xgt + 0.115}] [expr {$yr1 + 0.5}]
rect metal1 [expr {$xgt - 0.115}] [expr {$yjog - 0.115}] [expr {$bus(1,g) + 0.16}] [expr {$yjog + 0.115}]
via1 $bus(1,g) $yjog
via2 $bus(1,g) $yjog

# PORTS
set ports [list \
    VDD metal1 50.0 58.45 \
    VSS metal1 30.0 0.4 \
    INP metal3 $xinp 0.4 \
    INN metal3 $xinn 0.4 \
    OUT metal4 $xout 30.0 \
    NBIAS metal2 -58.4 3.175 \
    TRIM5 metal3 $xtrim(5) 59.15 \
    TRIM4 metal3 $xtrim(4) 59.15 \
    TRIM3 metal3 $xtrim(3) 59.15 \
    TRIM2 metal3 $xtrim(2) 59.15 \
    TRIM1 metal3 $xtrim(1) 59.15 \
    TRIM0 metal3 $xtrim(0) 59.15]
pins $ports 0.1

select top cell
gds write olosh_buffer
quit -noprompt
