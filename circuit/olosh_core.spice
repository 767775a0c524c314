* OLOSH core: the five leaf cells wired
* TRIM5..TRIM0 are trim[5:0], static: sign, then magnitude; 0 is untrimmed
.subckt olosh_core VDD VSS IN OUT SMP TIE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xin VDD VSS IN MID SMP olosh_input_gate
xsw VDD VSS MID HOLD OUT SMP TIE olosh_hold_switch
xcap HOLD VSS olosh_hold_cap
* follower, INN on OUT
xbuf VDD VSS HOLD OUT OUT NBIAS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 olosh_buffer
xbias VDD VSS NBIAS olosh_bias
.ends olosh_core
