.subckt olosh_bias VDD VSS NBIAS

* CORE
* W 8 L 2, IC near 0.02 at 0.05 uA, weak inversion at every corner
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

* 1.45 MOhm at tt, 0.05 uA per branch; twenty units
xr1 rs r1 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr10 r9 r10 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr11 r10 r11 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr12 r11 r12 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr13 r12 r13 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr14 r13 r14 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr15 r14 r15 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr16 r15 r16 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr17 r16 r17 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr18 r17 r18 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr19 r18 r19 VSS sky130_fd_pr__res_high_po w=0.35 l=72
xr20 r19 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=72

* lvt, VSG near 0.62 V at ss_cold; L 8 for matching and output resistance
xp1 na pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT
* two units of xp2, 0.1 uA
xp3a NBIAS pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3b NBIAS pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit device
xn3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* The chain's gates are on na, so it is on while the core is dead. Once the
* core runs, xp6 charges q and xp5 cuts the chain off, so the start-up then
* draws only leakage.
xp4a s1 na VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4b s2 na s1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4c s3 na s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4d s4 na s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4e s5 na s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4f s6 na s5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4g s7 na s6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp4h s8 na s7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp5 st q s8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense, a copy of xn1 that sinks the core current against the chain
xn4 st na VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* injector, pulls pb low while st is high
xn5 pb st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH
* xp6 copies about a tenth of xp2 and holds q at VDD once the core runs;
* xn6 holds q low while st is high.
xp6 q pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn6 q st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Off, with its well on q, it leaks about three times what xp6 leaks with pb
* at VDD, so a dead core can't hold the latch and the chain comes back on.
* An lvt like xp6, because the two must track at every corner.
xp7 VSS q q q sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* About 130 fF, so xp6's well junction can't couple q up with a supply ramp
* and set the latch before the core has started.
xc1 VSS q VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
