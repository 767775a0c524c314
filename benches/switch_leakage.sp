* OLOSH hold switch Mp alone: HOLD leakage against the buffer offset
.option num_threads=1
.option reltol=1e-6 vntol=1e-8 abstol=1e-16 chgtol=1e-18 gmin=1e-15

* Mp as specified: pfet_01v8_lvt, L 0.35 um, two minimum fingers
.param w_finger=0.42
.param l_mp=0.35
.param diff_inner=0.29
.param diff_outer=0.29
.param vlevel=1.2

* HOLD mode: gate at VDD, MID and the well at OUT, HOLD an offset below
vmid mid 0 {vlevel}
vwell well mid 0
vgate gate 0 {vdd}
voffset mid hold_src 0
vsense hold_src hold 0

* shared inner drain on HOLD, half of its area to each finger
xmp1 hold gate mid well sky130_fd_pr__pfet_01v8_lvt w={w_finger} l={l_mp}
+ ad={w_finger*diff_inner/2} pd={diff_inner} as={w_finger*diff_outer} ps={2*diff_outer+w_finger}
xmp2 hold gate mid well sky130_fd_pr__pfet_01v8_lvt w={w_finger} l={l_mp}
+ ad={w_finger*diff_inner/2} pd={diff_inner} as={w_finger*diff_outer} ps={2*diff_outer+w_finger}

.control
dc voffset -10m 10m 1m
* current into HOLD from Mp, and the drain junction's share through the well
let ihold = -i(vsense)
let ijunction = -i(vwell)
wrdata leak.txt ihold ijunction
.endc
.end
