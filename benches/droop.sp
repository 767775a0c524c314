* OLOSH droop over 10 ms of hold, source collapsed to 0 V in hold
.option num_threads=1
.option reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-17
.param vin=1.2
.param t_smp_fall=80u
.param t_tie_rise=90u

.include ../circuit/olosh_core.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* SOURCE, 0 V from the tie edge on
vsrc src 0 pwl(0 {vin} {t_tie_rise} {vin} {t_tie_rise+2u} 0)
rsrc src in 20k
csrc in 0 5p

* CONTROL through kit inverters
vsmpb smpb 0 pwl(0 0 {t_smp_fall} 0 {t_smp_fall+2n} {vdd})
vtieb tieb 0 pwl(0 {vdd} {t_tie_rise} {vdd} {t_tie_rise+2n} 0)
xdsmp smpb 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 drv drv tie sky130_fd_sc_hd__inv_1

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

.ic v(xcore.hold)={vin}

.control
save out tie
tran 20u 10.15m
wrdata droop.txt v(out) v(tie)
.endc
.end
