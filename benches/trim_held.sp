* OLOSH held output minus input at a trim code, 100 us into hold
.option num_threads=1
.option reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-17
.param vin=1.2
.param t_smp_fall=80u
.param t_tie_rise=90u

.include ../circuit/olosh_core.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* SOURCE
vsrc src 0 {vin}
rsrc src in 20k
csrc in 0 5p

* CONTROL through kit inverters
vsmpb smpb 0 pwl(0 0 {t_smp_fall} 0 {t_smp_fall+2n} {vdd})
vtieb tieb 0 pwl(0 {vdd} {t_tie_rise} {vdd} {t_tie_rise+2n} 0)
xdsmp smpb 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 drv drv tie sky130_fd_sc_hd__inv_1

* trim pins tied to 0 here; the trim bench sets its code
xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

.ic v(xcore.hold)={vin}

.control
save in out
tran 0.1u 200u
meas tran v_in find v(in) at=180u
meas tran v_out find v(out) at=180u
let error_mv = (v_out - v_in) * 1000
echo "error_mv = $&error_mv"
.endc
.end
