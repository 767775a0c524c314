.subckt olosh_input_gate VDD VSS IN MID SMP

* turn-off delay, long devices
* The two slow stages open the gate a few ns after the hold switch driver has
* turned Mp off, so MID is still driven while Mp's channel charge splits.
xdelay1n late_b SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay1p late_b SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2n late late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2p late late_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drivers, PMOS at twice the NMOS width
xdrivepn gpb late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrivepp gpb late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrivenn gn gpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrivenp gn gpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pass devices, minimum size for low off leakage
xpassn MID gn IN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* well on MID, so no body effect at 0.9 V and no forward bias while sampling
xpassp MID gpb IN MID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends olosh_input_gate
