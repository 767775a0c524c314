.subckt olosh_buffer VDD VSS INP INN OUT NBIAS

* INPUT PAIR
* 40 um2 a side for offset, weak inversion at 0.1 uA; four units a side for
* the common-centroid layout
xm1a d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1b d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1c d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm1d d1 INN tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2a d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2b d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2c d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xm2d d2 INP tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* MIRROR LOAD
* 105 um2 a side for offset, gm near 0.56 of the pair's at 0.1 uA; two
* units a side
xm3a d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm3b d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm4a d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm4b d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=15 ad=1.015 as=1.015 pd=7.58 ps=7.58

* SECOND STAGE
* 1 uA, ten times a load side. Two fingers of the load's width, as drawn, so
* that schematic and layout use one model bin. L 2 puts d2 on d1 and nulls
* the systematic offset at every corner.
xm6a OUT d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58
xm6b OUT d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 ad=1.015 as=1.015 pd=7.58 ps=7.58

* COMPENSATION
* Rz near 425 kOhm, zero near the unity-gain frequency
xrz d2 cz VSS sky130_fd_pr__res_high_po w=0.35 l=450
* Cc near 3.5 pF as four 21 um units, because the kit's generator draws no MIM
* side over 30 um
xcca cz OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xccb cz OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xccc cz OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xccd cz OUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* TAIL SINK
* 2 units of the bias diode, 0.2 uA
xmt1 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SINK
* 10 units, 1 uA
xms1 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms7 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms8 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms9 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms10 OUT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends olosh_buffer
