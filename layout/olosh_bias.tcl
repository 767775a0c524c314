drc off
load olosh_bias

source [file join [file dirname [info script]] paint.tcl]

# Devices are placed by the lower left corner of their bounding box, turned a
# quarter clockwise first where asked.
proc place {name device x y turn args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$turn} {
        clockwise 90
    }
    move to ${x}um ${y}um
    select clear
}

set width 55.2
set height 78.0

# CORE ARRAY
# Five islands a row, 0.4 apart: dummy, two xn2, the xn1 or xn4 unit, two
# xn2, dummy. Row A carries xn1 with its gates on top, row B xn4 with its
# gates below, and their sources and drains meet on met2 buses between them.
# A row of dummies above and below closes the ring.
set nfet sky130_fd_pr__nfet_01v8
set islands {{dl 7.8 1} {l 10.78 2} {c 16.05 1} {r 19.03 2} {dr 24.3 1}}
set xg 17.34               ;# xn1 gate, array centre
set ya 22.2
set yb 10.0
set ytop 31.2
set ybot 1.0
foreach island $islands {
    lassign $island tag x nf
    set n [expr {$tag eq "c" ? "xn1" : "xn2$tag"}]
    place ${n}a $nfet $x $ya 0 w 8 l 2 nf $nf guard 0 topc 1 botc 0
    set n [expr {$tag eq "c" ? "xn4" : "xn2$tag"}]
    place ${n}b $nfet $x $yb 0 w 8 l 2 nf $nf guard 0 topc 0 botc 1
    place dtop$tag $nfet $x $ytop 0 w 8 l 2 nf $nf guard 0 topc 1 botc 0
    place dbot$tag $nfet $x $ybot 0 w 8 l 2 nf $nf guard 0 topc 0 botc 1
}

# buses, met2
set bus(st) 19.2
set bus(vss) 19.8
set bus(rs) 20.4
set bus(pb) 21.0
set bus(na) 21.6

# source and drain columns, row A down and row B up to their bus
set columns {
    7.945 vss vss 10.235 vss vss
    10.925 rs rs 13.215 pb pb 15.505 rs rs
    16.195 na st 18.485 vss vss
    19.175 rs rs 21.465 pb pb 23.755 rs rs
    24.445 vss vss 26.735 vss vss
}
foreach {x a b} $columns {
    rect metal1 [expr {$x - 0.115}] [expr {$bus($a) - 0.16}] [expr {$x + 0.115}] [expr {$ya + 0.3}]
    rect metal1 [expr {$x - 0.115}] [expr {$yb + 8.3}] [expr {$x + 0.115}] [expr {$bus($b) + 0.16}]
    via1 $x $bus($a)
    via1 $x $bus($b)
}
rect metal2 6.81 [expr {$bus(st) - 0.16}] 16.355 [expr {$bus(st) + 0.16}]
rect metal2 6.65 [expr {$bus(vss) - 0.16}] 27.8 [expr {$bus(vss) + 0.16}]
rect metal2 10.765 [expr {$bus(rs) - 0.16}] 28.4 [expr {$bus(rs) + 0.16}]
rect metal2 5.47 [expr {$bus(pb) - 0.16}] 21.625 [expr {$bus(pb) + 0.16}]
rect metal2 6.24 [expr {$bus(na) - 0.16}] 17.5 [expr {$bus(na) + 0.16}]

# gates, one bar a row, onto na at the centre
rect metal1 11.09 [expr {$ya + 8.29}] 23.59 [expr {$ya + 8.52}]
rect metal1 11.09 [expr {$yb + 0.05}] 23.59 [expr {$yb + 0.28}]
via1 $xg [expr {$ya + 8.45}]
rect metal2 [expr {$xg - 0.16}] $bus(na) [expr {$xg + 0.16}] [expr {$ya + 8.45}]
via2 $xg $bus(na)
via2 $xg [expr {$yb + 0.12}]
via1 $xg [expr {$yb + 0.12}]
rect metal3 [expr {$xg - 0.2}] [expr {$yb + 0.12}] [expr {$xg + 0.2}] $bus(na)

# row-end dummies, gate to the outer drain
foreach {x1 x2} {7.83 8.3 26.4 26.85} {
    rect metal1 $x1 [expr {$ya + 8.0}] $x2 [expr {$ya + 8.52}]
    rect metal1 $x1 [expr {$yb + 0.05}] $x2 [expr {$yb + 0.6}]
}

# dummy rows, all to VSS
rect metal1 7.8 [expr {$ytop + 8.0}] 27.8 [expr {$ytop + 9.1}]
rect metal1 7.8 0.7 27.8 [expr {$ybot + 0.6}]
# substrate taps: the rail, a strap at each side, a row over the top dummies
tap psd psc 27.2 0.1 27.8 [expr {$ytop + 9.6}]
tap psd psc 6.5 0.1 7.1 [expr {$ytop + 9.6}]
tap psd psc 6.5 [expr {$ytop + 9.0}] 27.8 [expr {$ytop + 9.6}]
via1 27.5 $bus(vss)
via1 6.8 $bus(vss)

# RESISTOR
# Twenty-two units side by side, a dummy at each end, the twenty in series
# from rs to VSS, joined at the top after an odd unit and at the bottom after
# an even one. Dummies are tied to VSS at both ends, the top over a met2 strap.
set xr0 28.8
set rpitch 1.2
set yr 0.95
set units 20
set last [expr {$units + 1}]
for {set i 0} {$i <= $last} {incr i} {
    set x [expr {$xr0 + $i * $rpitch}]
    set xres($i) [expr {$x + 0.175}]
    set name [expr {$i == 0 || $i == $last ? "dr$i" : "xr$i"}]
    place $name sky130_fd_pr__res_high_po_0p35 $x $yr 0 l 72 guard 0
}
set rbot [expr {$yr + 1.05}]
set rtop [expr {$yr + 75.05}]
for {set i 1} {$i < $units} {incr i} {
    if {$i % 2} {
        set y1 [expr {$yr + 75.55}]
        set y2 [expr {$yr + 76.13}]
    } else {
        set y1 [expr {$yr + 0.03}]
        set y2 [expr {$yr + 0.55}]
    }
    rect metal1 [expr {$xres($i) - 0.125}] $y1 [expr {$xres([expr {$i + 1}]) + 0.125}] $y2
}
foreach i [list 0 $units $last] {
    rect metal1 [expr {$xres($i) - 0.125}] 0.5 [expr {$xres($i) + 0.125}] 1.2
}
foreach i [list 0 $last] {
    via1 $xres($i) $rbot
    via1 $xres($i) $rtop
    rect metal2 [expr {$xres($i) - 0.16}] $rbot [expr {$xres($i) + 0.16}] $rtop
}
# rs over the dummy on met3
via2 28.2 $bus(rs)
rect metal3 28.0 [expr {$bus(rs) - 0.2}] [expr {$xres(1) + 0.2}] [expr {$bus(rs) + 0.2}]
rect metal3 [expr {$xres(1) - 0.2}] $rbot [expr {$xres(1) + 0.2}] [expr {$bus(rs) + 0.2}]
via2 $xres(1) $rbot
via1 $xres(1) $rbot

# MIRROR
# One row turned upright: dummy, xp3b and xp2 on a shared VDD source, xp1 and
# xp3a on another, dummy. xp3 is centred, xp1 and xp2 beside the centre.
set pfet sky130_fd_pr__pfet_01v8_lvt
set xm 1.0
set ym(db) 23.66
set ym(p2) [expr {$ym(db) + 8.94 + 0.2}]
set ym(p1) [expr {$ym(p2) + 17.23 + 0.2}]
set ym(dt) [expr {$ym(p1) + 17.23 + 0.2}]
place dmb $pfet $xm $ym(db) 1 w 4 l 8 nf 1 guard 0 topc 1 botc 0
place xp2 $pfet $xm $ym(p2) 1 w 4 l 8 nf 2 guard 0 topc 1 botc 0
place xp1 $pfet $xm $ym(p1) 1 w 4 l 8 nf 2 guard 0 topc 1 botc 0
place dmt $pfet $xm $ym(dt) 1 w 4 l 8 nf 1 guard 0 topc 1 botc 0

# strips across the diffusion at y + 0.21, 8.5 and 16.79; gates on the right
proc strip {y} { list [expr {$y + 0.21}] [expr {$y + 0.44}] }
set xsd1 [expr {$xm + 0.31}]
set xsd2 [expr {$xm + 4.31}]
set xgl [expr {$xm + 4.515}]
set xgr [expr {$xm + 4.745}]

# sources and dummies to the VDD strap
foreach y [list $ym(db) [expr {$ym(db) + 8.29}] [expr {$ym(p2) + 8.29}] \
        [expr {$ym(p1) + 8.29}] $ym(dt) [expr {$ym(dt) + 8.29}]] {
    lassign [strip $y] y1 y2
    rect metal1 0.6 $y1 [expr {$xsd1 + 0.2}] $y2
}
# dummy gates to their strips
rect metal1 [expr {$xsd2 - 0.11}] [expr {$ym(db) + 0.21}] $xgr [expr {$ym(db) + 0.64}]
rect metal1 [expr {$xsd2 - 0.11}] [expr {$ym(dt) + 8.29}] $xgr [expr {$ym(dt) + 8.73}]
rect metal1 $xsd1 [expr {$ym(dt) + 8.5}] $xsd2 77.3

# pb: the four gates, xp2 diode
rect metal1 $xgl [expr {$ym(p2) + 0.49}] $xgr [expr {$ym(p1) + 16.74}]
rect metal1 [expr {$xsd2 - 0.11}] [expr {$ym(p2) + 16.79}] [expr {$xgl + 0.1}] [expr {$ym(p2) + 17.02}]
set xpb [expr {($xgl + $xgr) / 2}]
via1 $xpb [expr {$ym(p2) + 0.7}]
rect metal2 [expr {$xpb - 0.16}] 1.38 [expr {$xpb + 0.16}] [expr {$ym(p2) + 0.7}]

# NBIAS: xp3b and xp3a drains on met3, up to the pin on met2
set xnb 4.8
foreach y [list [expr {$ym(p2) + 0.325}] [expr {$ym(p1) + 16.905}]] {
    via1 $xnb $y
    via2 $xnb $y
}
rect metal3 [expr {$xnb - 0.2}] 4.81 [expr {$xnb + 0.2}] [expr {$ym(p1) + 17.1}]
rect metal2 [expr {$xnb - 0.16}] [expr {$ym(p1) + 16.905}] [expr {$xnb + 0.16}] $height

# na: xp1 drain into the channel
set xna 6.4
via1 3.5 [expr {$ym(p1) + 0.325}]
rect metal2 3.34 [expr {$ym(p1) + 0.165}] [expr {$xna + 0.16}] [expr {$ym(p1) + 0.485}]

# well and tap
rect nwell 0 [expr {$ym(db) - 0.26}] 6.1 $height
tap nsd nsc 0.3 $ym(db) 0.9 77.8

# START-UP
# Eight W 0.42 L 15 rows in one well under the VDD rail, in series from VDD at
# the top left to s8 at the bottom left, their gates on one strap. xp5 and
# xp6 sit under the chain in the same well.
set pchain sky130_fd_pr__pfet_01v8
set xs 8.0
set ys 65.1
set spitch 1.5
foreach name {xp4h xp4g xp4f xp4e xp4d xp4c xp4b xp4a} k {0 1 2 3 4 5 6 7} {
    place $name $pchain $xs [expr {$ys + $k * $spitch}] 0 w 0.42 l 15 nf 1 guard 0 topc 1 botc 0
}
proc row {k} { expr {$::ys + $k * $::spitch} }
set xjl [expr {$xs - 0.45}]
set xjr [expr {$xs + 15.94 + 0.15}]
foreach k {0 1 2 3 4 5 6 7} {
    set y [row $k]
    rect metal1 $xjl [expr {$y + 0.31}] [expr {$xs + 0.44}] [expr {$y + 0.73}]
    rect metal1 [expr {$xs + 15.5}] [expr {$y + 0.31}] [expr {$xjr + 0.3}] [expr {$y + 0.73}]
}
foreach {lo side} {0 r 1 l 2 r 3 l 4 r 5 l 6 r} {
    set x [expr {$side eq "l" ? $xjl : $xjr}]
    rect metal1 $x [expr {[row $lo] + 0.31}] [expr {$x + 0.3}] [expr {[row [expr {$lo + 1}]] + 0.73}]
}
# top left to VDD
rect metal1 $xjl [expr {[row 7] + 0.31}] [expr {$xjl + 0.3}] 77.3
# gates to na
set xsg [expr {$xs + 7.97}]
rect metal1 [expr {$xsg - 0.15}] [expr {[row 0] + 0.935}] [expr {$xsg + 0.15}] [expr {[row 7] + 1.165}]
via1 $xsg [expr {[row 0] + 1.095}]
rect metal2 [expr {$xna - 0.16}] [expr {[row 0] + 0.935}] [expr {$xsg + 0.16}] [expr {[row 0] + 1.255}]
rect metal2 [expr {$xna - 0.16}] [expr {$bus(na) - 0.16}] [expr {$xna + 0.16}] [expr {[row 0] + 1.255}]
rect nwell 0 62.5 [expr {$xjr + 0.6}] $height

# LATCH
# xp5 under the chain's bottom left, xp6 beside it; xn6 and the q capacitor
# xc1 on the array's top tap row; xp7 in a well of its own on q.
set yl 41.6
place xp5 $pchain 8.0 63.3 0 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
place xp6 $pfet 10.5 62.9 0 w 0.42 l 8 nf 1 guard 0 topc 1 botc 0
place xn6 $nfet 8.0 $yl 0 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
place xp7 $pfet 20.5 53.0 0 w 0.42 l 2.8 nf 1 guard 0 topc 1 botc 0
place xc1 $nfet 13.0 $yl 0 w 4 l 4 nf 1 guard 0 topc 1 botc 0

# s8: the chain's bottom left down the left column into xp5
rect metal1 $xjl 63.61 [expr {$xjl + 0.3}] [expr {[row 0] + 0.73}]
rect metal1 $xjl 63.61 8.44 64.03

# st: xp5's drain, down the channel on met3 to xn4, xn5 and xn6
set xst 7.0
set yst 62.9
rect metal1 9.5 [expr {$yst - 0.16}] 9.73 64.03
via1 9.615 $yst
rect metal2 [expr {$xst - 0.16}] [expr {$yst - 0.16}] 9.775 [expr {$yst + 0.16}]
via2 $xst $yst
rect metal3 [expr {$xst - 0.2}] 2.2 [expr {$xst + 0.2}] $yst
via2 $xst $bus(st)
set ygst 42.9
via2 $xst $ygst
via1 8.79 42.425
rect metal2 $xst [expr {$ygst - 0.19}] 8.95 [expr {$ygst + 0.19}]
rect metal2 8.63 42.265 8.95 [expr {$ygst + 0.19}]

# pb over the channel on met3 to xp6's gate
set ypl 64.53
via1 $xpb $ypl
via2 $xpb $ypl
rect metal3 [expr {$xpb - 0.2}] [expr {$ypl - 0.2}] 15.2 [expr {$ypl + 0.2}]
rect metal3 14.8 63.75 15.2 [expr {$ypl + 0.2}]
via2 15.0 63.95
via1 15.0 63.95

# q: xp5's gate, xp6's left drain, down on met2 to xn6, xc1 and xp7
set xq 10.825
via1 8.97 64.35
rect metal2 8.81 64.19 [expr {$xq + 0.16}] 64.51
via1 $xq 63.42
rect metal2 [expr {$xq - 0.16}] 41.78 [expr {$xq + 0.16}] 64.51
via1 9.435 41.94
rect metal2 9.275 41.78 [expr {$xq + 0.16}] 42.1
via1 15.4 46.0
rect metal2 [expr {$xq - 0.16}] 45.84 25.16 46.16
via1 25.0 54.3
rect metal2 24.84 45.84 25.16 54.46

# xp6's right source to VDD, through a well tap and a met2 riser from the rail
set xvr 25.5
via1 19.115 63.42
rect metal2 18.955 63.26 [expr {$xvr + 0.16}] 63.58
tap nsd nsc 20.5 63.3 23.5 63.9
via1 22.0 63.42
rect metal2 [expr {$xvr - 0.16}] 63.26 [expr {$xvr + 0.16}] 77.6
via1 $xvr 77.6

# xn6's source and xc1's plates down to the tap row
foreach x {8.03 13.03 17.32} {
    rect metal1 $x 40.5 [expr {$x + 0.23}] 41.73
}

# xp7: source, gate and well on q, drain down to the tap row
rect nwell 19.8 52.4 25.9 55.4
tap nsd nsc 24.6 53.2 25.4 54.6
rect metal1 23.8 53.31 24.6 53.73
rect metal1 23.75 53.935 24.6 54.165
rect metal1 20.71 40.5 20.94 53.73

# INJECTOR AND OUTPUT DIODE
place xn5 $nfet 0.8 1.2 0 w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
place xn3 $nfet 0.8 3.4 0 w 1 l 4 nf 1 guard 0 topc 1 botc 0
# xn5: source down to the rail, drain to pb, gate to st
rect metal1 0.83 0.7 1.06 1.33
via1 2.235 1.54
rect metal2 2.075 1.38 [expr {$xpb + 0.16}] 1.7
via1 1.59 2.4
via2 1.59 2.4
rect metal1 1.11 1.91 2.07 2.6
rect metal3 1.4 2.2 [expr {$xst + 0.2}] 2.6
# xn3: drain and gate on NBIAS at the left, source down to the rail
rect metal1 0.83 4.4 1.3 4.92
rect metal1 5.12 0.7 5.35 3.53
rect metal1 1.11 4.69 5.07 5.2
via1 $xnb 5.0
via2 $xnb 5.0

# RAILS
rect metal1 0 0 $width 0.8
tap psd psc 0.3 0.1 27.8 0.7
rect metal1 0 77.2 27.3 $height
tap nsd nsc 0.3 77.2 24.3 77.8

# PORTS
set ports [list \
    VDD metal1 0.5 77.6 \
    VSS metal1 2.5 0.4 \
    NBIAS metal2 $xnb [expr {$height - 0.1}]]
pins $ports 0.1

select top cell
gds write olosh_bias
quit -noprompt
