* OLOSH output noise in hold, hold capacitor kT/C and poly resistor noise
.option num_threads=1
* Sparse, because KLU breaks .noise
.option sparse
.param vin=1.2
.csparam vin={vin}
.csparam f_low=1
.csparam f_high=100k
.csparam f_poly=1k
.csparam f_poly_top=10k
.csparam f_cap=100k

* ngspice has no periodic noise analysis, so the noise of the clocked circuit
* is estimated by .noise on the hold state's operating point. The sampled
* kT/C is printed beside it, and the two add as powers.

.include ../circuit/olosh_core.spice

* SUPPLY, also the noise analyses' input
vdd vdd 0 dc {vdd} ac 1

* SOURCE
vsrc src 0 {vin}
rsrc src in 20k
csrc in 0 5p

* CONTROL: hold, SMP low and TIE high
vsmpb smpb 0 {vdd}
vtieb tieb 0 0
xdsmp smpb 0 0 vdd vdd smp sky130_fd_sc_hd__inv_1
xdtie tieb 0 0 vdd vdd tie sky130_fd_sc_hd__inv_1

xcore vdd 0 in out smp tie 0 0 0 0 0 0 olosh_core
cload out 0 10p

* HOLD SETTING
* 100 GOhm from vin sets HOLD's operating point, corner 0.16 Hz with 10 pF.
* It is made noiseless, because the chip has no such resistor and its thermal
* noise would add about 7 uV rms above 1 Hz.
vhold hset 0 {vin}
rhold hset xcore.hold 100g noisy=0

* HOLD CAPACITOR ALONE
vcap cap_bias 0 {vin}
rcap cap_bias cap 1t noisy=0
icap 0 cap dc 0 ac 1
xcap cap 0 olosh_hold_cap

* POLY RESISTOR ALONE
* 72 um by 0.35 um, about 73 kOhm, a unit of the bias resistor
xpoly poly 0 0 sky130_fd_pr__res_high_po w=0.35 l=72
ipoly 0 poly dc 0 ac 1

* TEMPERATURE
btemp temp 0 v=temper

.control
* CORNER TEMPERATURE AND HOLD
op
set t_kelvin = $&v(temp)
let t_kelvin = $t_kelvin + 273.15
set t_kelvin = $&t_kelvin
if abs(v(xcore.hold) - vin) lt 10m
  set hold_set
end

* OUTPUT NOISE
* A failed noise analysis leaves no onoise_total, so the echo fails with it.
noise v(out) vdd dec 20 $&f_low $&f_high
if $?hold_set
  let noise_uv = onoise_total * 1e6
  echo "noise_uv = $&noise_uv"
else
  echo "HOLD operating point more than 10 mV from vin, no noise figure"
end
setplot noise1
wrdata noise_out.txt onoise_spectrum

* HOLD CAPACITANCE AND POLY RESISTANCE
ac dec 1 $&f_poly $&f_cap
meas ac z_cap find vm(cap) at=$&f_cap
meas ac z_poly find vm(poly) at=$&f_poly
set z_poly = $&z_poly
let c_hold = 1 / (2 * pi * f_cap * z_cap)
let c_hold_pf = c_hold * 1e12
let ktc_uv = sqrt(1.380649e-23 * $t_kelvin / c_hold) * 1e6
echo "c_hold_pf = $&c_hold_pf"
echo "ktc_uv = $&ktc_uv"

* POLY RESISTOR NOISE
* white over the decade, so its integral is 4kTR times the bandwidth
noise v(poly) ipoly dec 10 $&f_poly $&f_poly_top
let poly_noise_ratio = onoise_total^2 / (4 * 1.380649e-23 * $t_kelvin * $z_poly * (f_poly_top - f_poly))
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
