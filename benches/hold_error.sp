* OLOSH held output minus input, 100 us into hold
.option num_threads=1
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

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

.ic v(xcore.hold)={vin}

.control
save src out xcore.hold xcore.xbuf_tail xcore.xbuf_d1 xcore.xbuf_d2
tran 0.1u 200u
meas tran v_src find v(src) at=180u
meas tran v_out find v(out) at=180u
meas tran v_hold find v(xcore.hold) at=180u
meas tran v_tail find v(xcore.xbuf_tail) at=180u
meas tran v_d1 find v(xcore.xbuf_d1) at=180u
meas tran v_d2 find v(xcore.xbuf_d2) at=180u
let error_mv = (v_out - v_src) * 1000
let offset_mv = (v_out - v_hold) * 1000
let pair_vds_v = (v_d1 lt v_d2) * v_d1 + (v_d1 ge v_d2) * v_d2 - v_tail
echo "error_mv = $&error_mv"
echo "offset_mv = $&offset_mv"
echo "pair_vds_v = $&pair_vds_v"
.endc
.end
