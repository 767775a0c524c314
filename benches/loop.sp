* OLOSH buffer loop gain as a follower, Middlebrook injection between OUT and INN
.option num_threads=1

vdd vdd 0 {vdd}
vinp inp 0 {vin}

* SOURCE, asleep at 0 V in hold
vsrc src 0 0
rsrc src in 20k
csrc in 0 5p

* CONTROL: hold, SMP low and TIE high
vsmpb smpb 0 {vdd}
vtieb tieb 0 0
xdsmp smpb 0 0 vdd vdd smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 vdd vdd tie sky130_fd_sc_hd__inv_1

* Each copy has its own bias cell, because a shared NBIAS would couple the
* two injections through the sinks' gate capacitance.

* VOLTAGE INJECTION
xbias_v vdd 0 nbias_v olosh_bias
xbuf_v vdd 0 inp inn_v out_v nbias_v 0 0 0 0 0 0 olosh_buffer
vinject inn_v out_v dc 0 ac 1
* NEXT STAGE: bench load, tie gate, MID and the input gate, with INP as HOLD
cload_v out_v 0 10p
xsw_v vdd 0 mid_v inp out_v smp tie olosh_hold_switch
xin_v vdd 0 in mid_v smp olosh_input_gate

* CURRENT INJECTION
xbias_i vdd 0 nbias_i olosh_bias
xbuf_i vdd 0 inp inn_i out_i nbias_i 0 0 0 0 0 0 olosh_buffer
vforward out_i node_i dc 0
vreturn node_i inn_i dc 0
iinject 0 node_i dc 0 ac 1
cload_i out_i 0 10p
xsw_i vdd 0 mid_i inp out_i smp tie olosh_hold_switch
xin_i vdd 0 in mid_i smp olosh_input_gate

.control
save v(out_v) v(inn_v) i(vforward) i(vreturn)
ac dec 50 0.1 100meg

* LOOP GAIN
let loop_v = -v(out_v)/v(inn_v)
let loop_i = -i(vforward)/i(vreturn)
let loop = (loop_v*loop_i - 1)/(loop_v + loop_i + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop.txt loop_db loop_deg

let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"

* CROSSING
* A loop whose gain never falls through 1, or whose low-frequency phase shows
* positive feedback, gets no margin printed.
let negative = abs(loop_deg[0]) lt 90
let crosses = vecmin(loop_db) lt 0
if dc_gain_db gt 0 and negative and crosses
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1
  let ugf_khz = ugf_hz/1e3
  let phase_margin_deg = 180 + crossing_deg
  echo "ugf_khz = $&ugf_khz"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "no unity-gain crossing with negative feedback"
end
.endc
.end
