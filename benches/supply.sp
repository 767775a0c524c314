* OLOSH supply current over a sample and 200 us of hold
.option num_threads=1
* Gear, because trapezoidal integration makes i(vdd) alternate from point to
* point by up to 12 uA while the input gate is closed.
.option method=gear
.param vin=1.2

.include ../circuit/olosh_core.spice

* SUPPLIES: the bench's drivers on their own
vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* SOURCE
vsrc src 0 {vin}
rsrc src in 20k
csrc in 0 5p

* CONTROL: hold, gap, sample at 20 us, gap, hold from 110 us
vsmpb smpb 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 100u 0 100.002u {vdd})
vtieb tieb 0 pwl(0 0 10u 0 10.002u {vdd} 110u {vdd} 110.002u 0)
xdsmp smpb 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 drv drv tie sky130_fd_sc_hd__inv_1

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

.ic v(xcore.hold)={vin}

.control
save vdd#branch smp
tran 0.1u 320u
wrdata supply.txt i(vdd) v(smp)
.endc
.end
