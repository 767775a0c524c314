* OLOSH acquisition, rising and falling input steps while sampling
.option num_threads=1
.param v_low=0.9
.param v_high=1.2

.include ../circuit/olosh_core.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* SOURCE, steps at 100 us and 550 us
vsrc src 0 pwl(0 {v_low} 100u {v_low} 100.1u {v_high} 550u {v_high} 550.1u {v_low})
rsrc src in 20k
csrc in 0 5p

* CONTROL: sampling through both readings
vsmpb smpb 0 0
vtieb tieb 0 {vdd}
xdsmp smpb 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 drv drv tie sky130_fd_sc_hd__inv_1

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

.ic v(xcore.hold)={v_low}

.control
save src out
tran 0.1u 1000u
wrdata acquisition.txt v(out) v(src)
.endc
.end
