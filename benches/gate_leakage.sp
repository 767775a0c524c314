* OLOSH input gate open: leakage from MID into IN
.option num_threads=1
.option reltol=1e-5 abstol=1e-15 gmin=1e-15

* supply
vdd vdd 0 {vdd}

* control: SMP low
xsmp smp_in 0 0 vdd vdd smp sky130_fd_sc_hd__inv_1
vsmp smp_in 0 {vdd}

* MID at the held level, IN collapsed
vmid mid 0 1.2
vin in 0 0

xgate vdd 0 in mid smp olosh_input_gate

.control
save vin#branch
tran 1n 1u
* current from the cell into IN, through vin from + to -
meas tran leak avg i(vin) from=0.5u to=1u
let leak_na = abs(leak) * 1e9
echo "leak_na = $&leak_na"
wrdata leak.txt i(vin)
.endc
.end
