* OLOSH hold capacitor: capacitance from HOLD to VSS
.option num_threads=1

.param freq=1meg

* HOLD biased at the supply through 1 TOhm, driven by a 1 A AC current
vbias bias 0 {vdd}
rbias bias hold 1e12
idrive 0 hold dc 0 ac 1

xcap hold 0 olosh_hold_cap

.save v(hold)
.ac dec 10 100k 10meg

.meas ac z_hold find vm(hold) at={freq}
.meas ac c_hold_pf param='1e12 / (2 * 3.14159265 * freq * z_hold)'

.end
