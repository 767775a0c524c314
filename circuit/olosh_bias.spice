.subckt olosh_bias VDD VSS NBIAS

* CORE
* W 8 L 2, IC near 0.1 at 0.25 uA, weak inversion at every corner
xn1 na na VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* K = 8 units of xn1, bulk on VSS
xn2a pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2b pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2c pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2d pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2e pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2f pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2g pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2h pb na rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 290 kOhm at tt, 0.25 uA per branch
xr1 rs r1 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=72

* lvt, VSG 0.76 V at ss_cold; L 8 for matching and output resistance
xp1 na pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT
* two units of xp2, 0.5 uA
xp3a NBIAS pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b NBIAS pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit device
xn3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* The chain's gates are on na, so it is fully on while the core is dead and
* nearly off once it runs: 120 um in series, 18 nA at tt and 60 nA at ff_hot.
xp4a s1 na VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4b s2 na s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4c s3 na s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4d s4 na s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4e s5 na s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4f s6 na s5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4g s7 na s6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4h st na s7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, a copy of xn1 that sinks the core current against the chain
xn4 st na VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* injector, pulls pb low while st is high
xn5 pb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
