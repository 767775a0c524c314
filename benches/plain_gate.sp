* Plain transmission gate on the OLOSH hold capacitor, droop over 10 ms of hold
.option num_threads=1
.option reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-17
.param vin=1.2
.param t_hold=80u

* REFERENCE GATE
* Not part of OLOSH. Bodies on the rails, as in an ordinary gate.
.subckt plain_gate VDD VSS IN HOLD GN GP
* kit minimum, W 0.42 L 0.15
xpassn HOLD GN IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kit minimum, W 0.42 L 0.35
xpassp HOLD GP IN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends plain_gate

* SUPPLIES
vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* SOURCE, 0 V from the hold edge on
vsrc src 0 pwl(0 {vin} {t_hold} {vin} {t_hold+2u} 0)
rsrc src in 20k
csrc in 0 5p

* CONTROL through kit inverters, smpb rises at the hold edge
vsmpb smpb_in 0 pwl(0 0 {t_hold} 0 {t_hold+2n} {vdd})
xdsmp smpb_in 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdsmpb smp 0 0 drv drv smpb sky130_fd_sc_hd__inv_1

xgate vdd 0 in hold smp smpb plain_gate
xcap hold 0 olosh_hold_cap

.ic v(hold)={vin}

.control
save hold smpb
tran 20u 10.15m
wrdata droop.txt v(hold) v(smpb)
.endc
.end
