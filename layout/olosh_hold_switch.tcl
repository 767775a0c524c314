load olosh_hold_switch
units internal
snap internal

source [file join [file dirname [info script]] paint.tcl]

# COLUMNS AND ROWS
set xa 1.0
set xb 2.2
set xc 4.8
set xd 8.2
set width 10.9
set height 5.1
set nbottom 0.67    ;# nmos row, poly foot
set pbottom 2.35    ;# pmos row, well foot

# DEVICES
set nmos {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0}
set pmos {nf 1 guard 0 topc 0 botc 1 viagate 0}
device nfet_01v8 xdrivemn $xa $nbottom {*}$nmos
device pfet_01v8 xdrivemp $xa $pbottom w 0.84 l 0.15 {*}$pmos
device nfet_01v8 xdriventn $xb $nbottom {*}$nmos
device pfet_01v8 xdriventp $xb $pbottom w 0.42 l 0.15 {*}$pmos
device nfet_01v8_lvt xtien $xc $nbottom {*}$nmos
device pfet_01v8_lvt xtiep $xc $pbottom w 0.42 l 0.35 {*}$pmos
device pfet_01v8_lvt xmp $xd $pbottom w 0.42 l 2.0 nf 2 guard 0 topc 0 botc 1 viagate 0

# WELLS
rect nwell 0.4 2.15 2.8 $height
rect nwell 4.07 2.15 $width 4.5

# VSS RAIL AND SUBSTRATE TAP
rect metal1 0 0 $width 0.48
rect psubdiff 0.2 0.13 [expr {$width - 0.2}] 0.47
rect psubdiffcont 0.32 0.215 [expr {$width - 0.32}] 0.385
rect locali 0.24 0.215 [expr {$width - 0.24}] 0.385
rect viali 0.4 0.215 [expr {$width - 0.4}] 0.385

# VDD RAIL AND WELL TAP
rect metal1 0 4.5 5.4 5.0
rect nsubdiff 0.6 4.58 2.6 4.92
rect nsubdiffcont 0.72 4.665 2.48 4.835
rect locali 0.64 4.665 2.56 4.835
rect viali 0.8 4.665 2.4 4.835

# MID BAR AND WELL TAP
rect metal1 [expr {$xc - 0.435}] 3.45 [expr {$xd + 2.405}] 3.75
rect nsubdiff 4.4 3.95 5.2 4.29
rect nsubdiffcont 4.52 4.035 5.08 4.205
rect locali 4.44 4.035 5.16 4.205
rect viali 4.55 4.035 5.05 4.205
rect metal1 4.45 4.0 5.15 4.24
# tap strap
rect metal1 4.65 3.75 4.95 4.0

# DRIVER SUPPLIES
foreach x [list $xa $xb] {
    rect metal1 [expr {$x - 0.335}] 0.4 [expr {$x - 0.105}] 1.0
    rect metal1 [expr {$x - 0.335}] 3.2 [expr {$x - 0.105}] 4.5
}

# DRIVER GATES AND DRAINS
foreach x [list $xa $xb] {
    rect locali [expr {$x - 0.085}] 1.5 [expr {$x + 0.085}] 2.5
    rect metal1 [expr {$x + 0.105}] 1.0 [expr {$x + 0.335}] 3.0
}

# SMP IN
rect locali 0.1 1.75 $xa 1.92
rect viali 0.25 1.75 0.42 1.92
rect metal1 0.05 1.69 0.48 1.98

# TIE IN
rect metal2 0.05 1.9 [expr {$xb - 0.07}] 2.23
rect metal1 [expr {$xb - 0.36}] 1.9 [expr {$xb - 0.07}] 2.23
# Magic's via1 box includes the 0.055 um metal border, so draw it 0.26 um
# square. A 0.15 um box writes no cut to the GDS.
rect via1 [expr {$xb - 0.345}] 1.935 [expr {$xb - 0.085}] 2.195
rect viali [expr {$xb - 0.3}] 1.98 [expr {$xb - 0.13}] 2.15
rect locali [expr {$xb - 0.34}] 1.98 $xb 2.15
rect locali $xb 1.75 [expr {$xc + 0.085}] 1.92
rect locali [expr {$xc - 0.085}] 1.5 [expr {$xc + 0.085}] 1.92

# TIE_B
rect metal1 [expr {$xb + 0.105}] 2.045 [expr {$xb + 0.485}] 2.335
rect viali [expr {$xb + 0.255}] 2.105 [expr {$xb + 0.425}] 2.275
rect locali [expr {$xb + 0.255}] 2.105 [expr {$xc + 0.085}] 2.275
rect locali [expr {$xc - 0.085}] 2.105 [expr {$xc + 0.085}] 2.5

# TIE GATE SOURCE AND DRAIN
rect metal1 [expr {$xc - 0.36}] 1.0 [expr {$xc - 0.18}] 3.0
rect metal1 [expr {$xc + 0.18}] 1.0 [expr {$xc + 0.36}] 3.0
rect metal1 [expr {$xc - 0.435}] 3.2 [expr {$xc - 0.205}] 3.45

# GP
rect metal1 [expr {$xa + 0.075}] 1.33 [expr {$xa + 0.365}] 1.67
rect via1 [expr {$xa + 0.09}] 1.37 [expr {$xa + 0.35}] 1.63
rect metal2 [expr {$xa + 0.075}] 1.33 [expr {$xd - 1.915}] 1.67
rect metal1 [expr {$xd - 2.205}] 1.33 [expr {$xd - 1.915}] 1.67
rect via1 [expr {$xd - 2.19}] 1.37 [expr {$xd - 1.93}] 1.63
rect viali [expr {$xd - 2.145}] 1.42 [expr {$xd - 1.975}] 1.59

# MP GATE LOOP
# The loop closes below Mp, so gp never runs beside HOLD, which leaves upward.
rect locali [expr {$xd - 2.145}] 1.42 [expr {$xd + 2.145}] 1.59
rect locali [expr {$xd - 2.145}] 1.42 [expr {$xd - 1.975}] 2.5
rect locali [expr {$xd + 1.975}] 1.42 [expr {$xd + 2.145}] 2.5

# MP SOURCES
foreach x [list [expr {$xd - 2.29}] [expr {$xd + 2.29}]] {
    rect metal1 [expr {$x - 0.115}] 3.2 [expr {$x + 0.115}] 3.45
}

# HOLD
rect metal1 [expr {$xd - 0.145}] 2.85 [expr {$xd + 0.145}] 3.27
rect via1 [expr {$xd - 0.13}] 2.93 [expr {$xd + 0.13}] 3.19
rect metal2 [expr {$xd - 0.145}] 2.9 [expr {$xd + 0.145}] $height

# PORTS
set ports {
    VDD  metal1 0.3 4.75
    VSS  metal1 0.3 0.24
    MID  metal1 10.2 3.6
    HOLD metal2 8.2 4.95
    OUT  metal1 5.07 1.1
    SMP  metal1 0.12 1.83
    TIE  metal2 0.2 2.06
}
pins $ports

gds write olosh_hold_switch
quit -noprompt
