* olosh_core, a small stand-in for the flat extraction
.subckt olosh_core VDD VSS IN OUT SMP TIE
X0 xsw_tie_b TIE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 xsw_gp SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 HOLD xsw_gp MID MID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
X3 xin_late_b SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
X4 xin_late xin_late_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
X5 xin_gpb xin_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 HOLD VSS 9.31e-12
Cw1 xsw_gp HOLD 8.9e-17
Cw2 HOLD SMP 0.05f
Cw3 SMP HOLD 2e-17
Cw4 HOLD
+ TIE 3e-18
Cw5 OUT HOLD 4.2e-16
Cw6 SMP TIE 1e-15
.ends olosh_core
.subckt other HOLD SMP
C0 HOLD SMP 1p
.ends other
