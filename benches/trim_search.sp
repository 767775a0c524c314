* OLOSH trim search: OUT minus IN in the sample phase at each trim code
.option num_threads=1
.option reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-17
.param vin=1.2
* time at each code: after a group switches, the units' shared gate
* recovers over tens of microseconds on the extraction
.param t_code=40u
.param t_edge=100n

.include ../circuit/olosh_core.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdrv drv 0 {vdd}

* SOURCE
vsrc src 0 {vin}
rsrc src in 20k
csrc in 0 5p

* CONTROL through kit inverters: sampling throughout, HOLD on IN
vsmpb smpb 0 0
vtieb tieb 0 {vdd}
xdsmp smpb 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 drv drv tie sky130_fd_sc_hd__inv_1

* TRIM
* a six-bit counter, one count each t_code from 0: codes 0 to +31, then
* TRIM5 high and codes -0 to -31
vtrim0 trim0 0 pulse(0 {vdd} {1*t_code} {t_edge} {t_edge} {1*t_code-t_edge} {2*t_code})
vtrim1 trim1 0 pulse(0 {vdd} {2*t_code} {t_edge} {t_edge} {2*t_code-t_edge} {4*t_code})
vtrim2 trim2 0 pulse(0 {vdd} {4*t_code} {t_edge} {t_edge} {4*t_code-t_edge} {8*t_code})
vtrim3 trim3 0 pulse(0 {vdd} {8*t_code} {t_edge} {t_edge} {8*t_code-t_edge} {16*t_code})
vtrim4 trim4 0 pulse(0 {vdd} {16*t_code} {t_edge} {t_edge} {16*t_code-t_edge} {32*t_code})
vtrim5 trim5 0 pulse(0 {vdd} {32*t_code} {t_edge} {t_edge} {32*t_code-t_edge} {64*t_code})

* same devices in the same order as the droop deck, so one mismatch draw
xcore vdd 0 in out smp tie trim5 trim4 trim3 trim2 trim1 trim0 olosh_core
cload out 0 10p

.ic v(xcore.hold)={vin}

.csparam t_code={t_code}
.csparam t_stop={64*t_code}

.control
save out in
tran 0.5u $&t_stop
echo "t_code_s = $&t_code"
wrdata search.txt v(out) v(in)
.endc
.end
