.subckt olosh_buffer VDD VSS INP INN OUT NBIAS

* INPUT PAIR
* 40 um2 each for offset, weak inversion at 0.5 uA
xm1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=10 l=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* MIRROR LOAD
* 105 um2 each for offset, gm near 0.38 of the pair's
xm3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=15
+ ad=2.03 as=2.03 pd=14.58 ps=14.58
xm4 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=15
+ ad=2.03 as=2.03 pd=14.58 ps=14.58

* SECOND STAGE
* moderate inversion at 3.5 uA, gm near 35 uS for the output pole
xm6 OUT d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* COMPENSATION
* Rz near 85 kOhm, zero near the output pole
xrz d2 cz VSS sky130_fd_pr__res_high_po w=0.35 l=90
* Cc near 3.5 pF, unity gain near 0.4 MHz
xcc cz OUT sky130_fd_pr__cap_mim_m3_1 w=42 l=42

* TAIL SINK
* 2 units of the bias diode, 1 uA
xmt1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SINK
* 7 units, 3.5 uA
xms1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends olosh_buffer
