* OLOSH supply rejection in hold, VDD step and ac from VDD to OUT
.option num_threads=1
.option reltol=1e-5 vntol=1e-7 abstol=1e-15 chgtol=1e-17
.param vin=1.2
.param t_smp_fall=80u
.param t_tie_rise=90u
.param t_step=300u
.param v_step=10m
.param hold_start=0
.csparam vin={vin}
.csparam t_step={t_step}
.csparam t_read={t_step+1m}
.csparam f_dc=100
.csparam f_clock=100k

.include ../circuit/olosh_core.spice

* Two cores, one on a stepped supply and one on a flat one, share every time
* point, so their difference is the step's effect without the droop and with
* most of the integration error cancelled. Two copies draw their own mismatch,
* so this bench takes no samples.

* SUPPLIES
* drivers on their core's supply
vdd_step vdd_step 0 dc {vdd} ac 1 pwl(0 {vdd} {t_step} {vdd} {t_step+1u} {vdd+v_step})
vdd_flat vdd_flat 0 {vdd}

* SOURCE, held at vin
vsrc src 0 {vin}
rsrc_step src in_step 20k
csrc_step in_step 0 5p
rsrc_flat src in_flat 20k
csrc_flat in_flat 0 5p

* CONTROL through kit inverters
* hold_start = 1 puts the drivers in hold from t = 0, for the ac operating point
vsmpb smpb 0 pwl(0 {vdd*hold_start} {t_smp_fall} {vdd*hold_start} {t_smp_fall+2n} {vdd})
vtieb tieb 0 pwl(0 {vdd*(1-hold_start)} {t_tie_rise} {vdd*(1-hold_start)} {t_tie_rise+2n} 0)
xdsmp_step smpb 0 0 vdd_step vdd_step smp_step sky130_fd_sc_hd__inv_1
xdtie_step tieb 0 0 vdd_step vdd_step tie_step sky130_fd_sc_hd__inv_1
xdsmp_flat smpb 0 0 vdd_flat vdd_flat smp_flat sky130_fd_sc_hd__inv_1
xdtie_flat tieb 0 0 vdd_flat vdd_flat tie_flat sky130_fd_sc_hd__inv_1

* CORES
xstep vdd_step 0 in_step out_step smp_step tie_step 0 0 0 0 0 0 olosh_core
cload_step out_step 0 10p
xflat vdd_flat 0 in_flat out_flat smp_flat tie_flat 0 0 0 0 0 0 olosh_core
cload_flat out_flat 0 10p

* HOLD SETTING
* HOLD has no dc path in hold but leakage, so 100 GOhm from vin sets its
* operating point. Its corner with 10 pF is 0.16 Hz. A larger value lets the
* buffer offset across Mp's leakage and the junctions' gmin pull HOLD away
* from vin (1 POhm left it at 0.42 V). With a 1 s time constant it moves
* the step's difference by under 0.1 %.
vhold hset 0 {vin}
rhold_step hset xstep.hold 100g
rhold_flat hset xflat.hold 100g

.ic v(xstep.hold)={vin} v(xflat.hold)={vin}

.control
* STEP
* meas rounds to 7 digits, so the cores' difference is taken first
save out_step out_flat xstep.hold xflat.hold
tran 2u $&t_read
let out_diff = v(out_step) - v(out_flat)
meas tran diff_before find out_diff at=$&t_step
meas tran diff_after find out_diff at=$&t_read
let step_signed_uv = (diff_after - diff_before) * 1e6
let psrr_step_uv = abs(step_signed_uv)
echo "step_signed_uv = $&step_signed_uv"
echo "psrr_step_uv = $&psrr_step_uv"
wrdata psrr_step.txt v(out_step) v(out_flat) v(xstep.hold) v(xflat.hold)

* AC REJECTION
* DC here means f_dc, 100 Hz. A hold lasts at most 10 ms, so no held sample
* sees a lower frequency. Below it HOLD follows the bench resistor (corner
* 0.16 Hz) and, at fs_hot, drifts after OUT through Mp's leakage (a few Hz).
alterparam hold_start=1
reset
save out_step xstep.hold
op
if abs(v(xstep.hold) - vin) lt 10m
  set hold_set
end
ac dec 10 1 1meg
wrdata psrr_ac.txt vdb(out_step) vdb(xstep.hold)
if $?hold_set
  meas ac gain_dc find vm(out_step) at=$&f_dc
  meas ac gain_clock find vm(out_step) at=$&f_clock
  let psrr_dc_db = -20 * log10(gain_dc)
  let psrr_100k_db = -20 * log10(gain_clock)
  echo "psrr_dc_db = $&psrr_dc_db"
  echo "psrr_100k_db = $&psrr_100k_db"
else
  echo "HOLD operating point more than 10 mV from vin, no ac figures"
end
.endc
.end
