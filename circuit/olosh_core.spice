* OLOSH core: the five leaf cells wired
.subckt olosh_core VDD VSS IN OUT SMP TIE
xin VDD VSS IN MID SMP olosh_input_gate
xsw VDD VSS MID HOLD OUT SMP TIE olosh_hold_switch
xcap HOLD VSS olosh_hold_cap
* follower, INN on OUT
xbuf VDD VSS HOLD OUT OUT NBIAS olosh_buffer
xbias VDD VSS NBIAS olosh_bias

* WIRE LOADS
* The core is not drawn, so each net between cells carries its estimated
* route to VSS: met1 at 0.14 um over field, 25.8 aF/um2 and 40.6 aF/um a side
* in the kit's Magic extraction rules, so 0.085 fF/um. Undrawn leaf cells
* carry their own nets on the same basis.
* HOLD, switch to the MIM array and the buffer's pair (60 um)
cw_hold HOLD VSS 5.1f
* MID, input gate to switch (30 um)
cw_mid MID VSS 2.6f
* OUT, buffer to switch and pin (80 um)
cw_out OUT VSS 6.8f
* NBIAS, bias to buffer sinks (60 um)
cw_nbias NBIAS VSS 5.1f
* SMP, pin to input gate and switch (60 um)
cw_smp SMP VSS 5.1f
* TIE, pin to switch (40 um)
cw_tie TIE VSS 3.4f
* IN, pin to input gate (30 um)
cw_in IN VSS 2.6f
.ends olosh_core
