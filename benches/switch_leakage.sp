* OLOSH hold switch in hold: HOLD leakage against the buffer offset
.option num_threads=1
.option reltol=1e-6 vntol=1e-8 abstol=1e-16 chgtol=1e-18 gmin=1e-15

.param vlevel=1.2

* supply
vdd vdd 0 {vdd}

* controls: SMP low, TIE high
xsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__inv_1
vsmp smp_in 0 {vdd}
xtie tie_in 0 0 vdd vdd tie sky130_fd_sc_hd__inv_1
vtie tie_in 0 0

* HOLD at the held level, OUT an offset above it
vlevel hold_src 0 {vlevel}
vsense hold_src hold 0
voffset out hold_src 0

xsw vdd 0 mid hold out smp tie olosh_hold_switch

.control
dc voffset -10m 10m 1m
* current from the switch into HOLD
let ihold = -i(vsense)
wrdata leak.txt ihold
.endc
.end
