load olosh_input_gate
units internal
snap internal

source [file join [file dirname [info script]] paint.tcl]

# COLUMNS AND ROWS
# Signal runs right to left, SMP to the pass gates. Each inverter has its
# drain on the left and its source on the right, except the first delay stage,
# which is mirrored so that the two delay stages share one source diffusion.
set xp 0.9          ;# pass gates, MID well
set x4 3.4          ;# gn driver
set x3 4.49         ;# gpb driver
set x2 6.505        ;# second delay stage, late
set x1 8.795        ;# first delay stage, late_b
set width 10.265
set height 5.1
set nbottom 0.67    ;# nmos row, poly foot
set pbottom 2.35    ;# pmos row, well foot
set track 1.915     ;# late, late_b and SMP in li
set gntrack 1.75
set gpbtrack 2.1

# DEVICES
set nmos {nf 1 guard 0 topc 1 botc 0 viagate 0}
set pmos {nf 1 guard 0 topc 0 botc 1 viagate 0}
device nfet_01v8 xdelay1n $x1 $nbottom w 0.42 l 2.0 {*}$nmos
device pfet_01v8 xdelay1p $x1 $pbottom w 0.42 l 2.0 {*}$pmos
device nfet_01v8 xdelay2n $x2 $nbottom w 0.42 l 2.0 {*}$nmos
device pfet_01v8 xdelay2p $x2 $pbottom w 0.42 l 2.0 {*}$pmos
device nfet_01v8 xdrivepn $x3 $nbottom w 0.42 l 0.15 {*}$nmos
device pfet_01v8 xdrivepp $x3 $pbottom w 0.84 l 0.15 {*}$pmos
device nfet_01v8 xdrivenn $x4 $nbottom w 0.42 l 0.15 {*}$nmos
device pfet_01v8 xdrivenp $x4 $pbottom w 0.84 l 0.15 {*}$pmos
device nfet_01v8_lvt xpassn $xp $nbottom w 0.42 l 0.15 {*}$nmos
device pfet_01v8_lvt xpassp $xp $pbottom w 0.42 l 0.35 {*}$pmos

# WELLS
# MID well to the left edge, where it meets the hold switch's MID well
rect nwell 0 2.15 1.55 4.5
rect nwell [expr {$x4 - 0.545}] 2.15 $width $height

# VSS RAIL AND SUBSTRATE TAP
rect metal1 0 0 $width 0.48
rect psubdiff 0.2 0.13 [expr {$width - 0.2}] 0.47
rect psubdiffcont 0.32 0.215 [expr {$width - 0.32}] 0.385
rect locali 0.24 0.215 [expr {$width - 0.24}] 0.385
rect viali 0.4 0.215 [expr {$width - 0.4}] 0.385

# VDD RAIL AND WELL TAP
rect metal1 0 4.5 $width 5.0
rect nsubdiff 3.1 4.58 [expr {$width - 0.25}] 4.92
rect nsubdiffcont 3.22 4.665 [expr {$width - 0.37}] 4.835
rect locali 3.14 4.665 [expr {$width - 0.29}] 4.835
rect viali 3.3 4.665 [expr {$width - 0.45}] 4.835

# MID
rect metal1 0 3.45 [expr {$xp - 0.105}] 3.75
rect metal1 [expr {$xp - 0.435}] 0.8 [expr {$xp - 0.105}] 3.75
rect nsubdiff 0.2 3.95 0.8 4.29
rect nsubdiffcont 0.32 4.035 0.68 4.205
rect locali 0.24 4.035 0.76 4.205
rect viali 0.35 4.035 0.65 4.205
rect metal1 0.25 4.0 0.75 4.24
# tap strap
rect metal1 0.35 3.75 0.65 4.0

# IN
rect metal1 [expr {$xp + 0.105}] 0.8 [expr {$xp + 0.435}] 4.21
# Magic's via1 box includes the 0.055 um metal border, so draw it 0.26 um
# square. A 0.15 um box writes no cut to the GDS.
rect via1 [expr {$xp + 0.14}] 3.92 [expr {$xp + 0.4}] 4.18
rect metal2 [expr {$xp + 0.105}] 3.89 $width 4.21

# SUPPLIES
foreach x [list $x4 $x3] {
    rect metal1 [expr {$x + 0.105}] 0.4 [expr {$x + 0.335}] 1.0
    rect metal1 [expr {$x + 0.105}] 3.2 [expr {$x + 0.335}] 4.5
}
rect metal1 [expr {$x2 + 1.03}] 0.4 [expr {$x2 + 1.26}] 1.0
rect metal1 [expr {$x2 + 1.03}] 3.2 [expr {$x2 + 1.26}] 4.5

# GATES AND DRAINS
foreach x [list $x4 $x3 $x2 $x1] {
    rect locali [expr {$x - 0.085}] 1.5 [expr {$x + 0.085}] 2.5
}
foreach x [list $x4 $x3] {
    rect metal1 [expr {$x - 0.335}] 1.0 [expr {$x - 0.105}] 3.0
}
rect metal1 [expr {$x2 - 1.26}] 1.0 [expr {$x2 - 1.03}] 3.0
rect metal1 [expr {$x1 + 1.03}] 1.0 [expr {$x1 + 1.26}] 3.0

# SMP
rect locali [expr {$x1 - 0.085}] $track [expr {$x1 + 0.435}] [expr {$track + 0.17}]
rect viali [expr {$x1 + 0.265}] $track [expr {$x1 + 0.435}] [expr {$track + 0.17}]
rect metal1 [expr {$x1 + 0.205}] 1.83 [expr {$x1 + 0.495}] 2.17
rect via1 [expr {$x1 + 0.22}] 1.87 [expr {$x1 + 0.48}] 2.13
rect metal2 [expr {$x1 + 0.205}] 0 [expr {$x1 + 0.495}] 2.17

# LATE_B
# over the first stage's gate, onto the second stage's pmos gate contact
rect metal1 [expr {$x2 + 0.44}] 2.385 [expr {$x1 + 1.26}] 2.675
rect viali [expr {$x2 + 0.5}] 2.445 [expr {$x2 + 0.67}] 2.615

# LATE
rect viali [expr {$x2 - 1.23}] $track [expr {$x2 - 1.06}] [expr {$track + 0.17}]
rect locali [expr {$x3 - 0.085}] $track [expr {$x2 - 1.06}] [expr {$track + 0.17}]

# GPB
rect metal1 [expr {$x3 - 0.485}] [expr {$gpbtrack - 0.06}] [expr {$x3 - 0.105}] [expr {$gpbtrack + 0.23}]
rect viali [expr {$x3 - 0.425}] $gpbtrack [expr {$x3 - 0.255}] [expr {$gpbtrack + 0.17}]
rect locali [expr {$xp - 0.085}] $gpbtrack [expr {$x3 - 0.255}] [expr {$gpbtrack + 0.17}]
rect locali [expr {$xp - 0.085}] $gpbtrack [expr {$xp + 0.085}] 2.615

# GN
rect metal1 [expr {$x4 - 0.485}] [expr {$gntrack - 0.06}] [expr {$x4 - 0.105}] [expr {$gntrack + 0.23}]
rect viali [expr {$x4 - 0.425}] $gntrack [expr {$x4 - 0.255}] [expr {$gntrack + 0.17}]
rect locali [expr {$xp - 0.085}] $gntrack [expr {$x4 - 0.255}] [expr {$gntrack + 0.17}]
rect locali [expr {$xp - 0.085}] 1.41 [expr {$xp + 0.085}] [expr {$gntrack + 0.17}]

# INNER NETS
foreach {name x y} [list late_b [expr {$x1 + 1.145}] 1.5 late [expr {$x2 - 1.145}] 2.6 \
        gpb [expr {$x3 - 0.22}] 2.6 gn [expr {$x4 - 0.22}] 2.6] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.3um 0 0 0 c metal1
}

# PORTS
set ports [list \
    VDD metal1 [expr {$width / 2}] 4.75 \
    VSS metal1 [expr {$width / 2}] 0.24 \
    IN  metal2 [expr {$width - 0.2}] 4.05 \
    MID metal1 0.15 3.6 \
    SMP metal2 [expr {$x1 + 0.35}] 0.1]
pins $ports

gds write olosh_input_gate
quit -noprompt
