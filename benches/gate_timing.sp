* OLOSH gate timing: Mp turn-off ahead of the input gate, and the pedestal
.option num_threads=1
.option reltol=1e-5 vntol=1e-7

.param vin=1.2

.include ../circuit/olosh_core.spice

* supply
vdd vdd 0 {vdd}

* source, 20 kOhm and 5 pF
vsource source 0 {vin}
rsource source in 20k
csource in 0 5p

* SMP falls at 1 us
vsmp smp_in 0 pulse(0 {vdd} 1u 2n 2n 1 2)
xsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__inv_1

* TIE low
vtie tie_in 0 {vdd}
xtie tie_in 0 0 vdd vdd tie sky130_fd_sc_hd__inv_1

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p
.ic v(xcore.hold)={vin}

.save v(vdd) v(smp) v(xcore.hold) v(xcore.xsw_gp) v(xcore.xin_gn) v(xcore.xin_gpb)
.tran 0.1n 6.5u

.control
run
let half = v(vdd)[0] / 2
meas tran t_smp when v(smp)=$&half fall=1
meas tran t_mp_off when v(xcore.xsw_gp)=$&half rise=1
meas tran t_gn_off when v(xcore.xin_gn)=$&half fall=1
meas tran t_gpb_off when v(xcore.xin_gpb)=$&half rise=1
let t_open = t_gn_off
if t_gpb_off > t_gn_off
  let t_open = t_gpb_off
end
let mp_lead_ns = (t_open - t_mp_off) * 1e9
let t_before = t_smp - 10n
let t_after = t_smp + 5u
meas tran hold_before find v(xcore.hold) at=$&t_before
meas tran hold_after find v(xcore.hold) at=$&t_after
* signed, HOLD's step when Mp turns off
let pedestal_mv = (hold_after - hold_before) * 1e3
echo "mp_lead_ns = $&mp_lead_ns"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
