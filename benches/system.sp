* OLOSH whole circuit with its sequencer, from a supply ramp, interval 0
.option num_threads=1
.param t_release=152u

.include ../circuit/olosh_core.spice

* SUPPLIES: 100 us ramp, HOLD from 0 V
vdd vdd 0 pwl(0 0 100u {vdd})
vdrv drv 0 pwl(0 0 100u {vdd})

* PINS: 100 kHz clock, reset, interval 0
vclk clk 0 pulse(0 {vdd} 5u 2n 2n 5u 10u)
vrst rst 0 pwl(0 0 {t_release} 0 {t_release+2n} {vdd})
vzero zero 0 0
abridge_in [clk rst zero zero zero zero] [dclk drst dint3 dint2 dint1 dint0] pins_in
.model pins_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2n fall_delay=2n

* SEQUENCER in Icarus
asequencer [dclk drst dint3 dint2 dint1 dint0] [dwake dsmp dtie] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/olosh_sequencer_cosim.vvp"]
abridge_out [dwake dsmp dtie] [wake smp_logic tie_logic] pins_out
.model pins_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* CONTROL through kit inverters
xdsmpb smp_logic 0 0 drv drv smpb sky130_fd_sc_hd__inv_1
xdsmp smpb 0 0 drv drv smp sky130_fd_sc_hd__inv_1
xdtieb tie_logic 0 0 drv drv tieb sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 drv drv tie sky130_fd_sc_hd__inv_1

* REFERENCE: level steps while asleep, collapses when wake is low
vlevel level 0 pwl(0 1.2 370u 1.2 371u 0.9 630u 0.9 631u 1.2 890u 1.2 891u 0.9 1150u 0.9 1151u 1.2)
rwake wake wake_slow 50k
cwake wake_slow 0 100p
bref ref 0 v = v(level) * v(wake_slow) / {vdd}

* SOURCE, 20 kOhm and 5 pF, current into IN read by vmeas
rsrc ref src 20k
csrc src 0 5p
vmeas src in 0

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

.ic v(xcore.hold)=0

.control
save out level smp tie wake vmeas#branch
tran 0.2u 1520u
wrdata system.txt v(out) v(level) v(smp) v(tie) v(wake) i(vmeas)
.endc
.end
