* OLOSH tie gate drop in hold, input gate leaking from MID into a collapsed source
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

* OUT and HOLD at the held level, source at 0 V through 20 kOhm
vout out 0 {vlevel}
vhold hold 0 {vlevel}
rsource in 0 20k

xin vdd 0 in mid smp olosh_input_gate
xsw vdd 0 mid hold out smp tie olosh_hold_switch

.control
op
let tie_drop_mv = (v(out) - v(mid)) * 1000
echo "tie_drop_mv = $&tie_drop_mv"
.endc
.end
