* OLOSH core: the five leaf cells wired
.subckt olosh_core VDD VSS IN OUT SMP TIE
xin VDD VSS IN MID SMP olosh_input_gate
xsw VDD VSS MID HOLD OUT SMP TIE olosh_hold_switch
xcap HOLD VSS olosh_hold_cap
* follower, INN on OUT
xbuf VDD VSS HOLD OUT OUT NBIAS olosh_buffer
xbias VDD VSS NBIAS olosh_bias
.ends olosh_core
