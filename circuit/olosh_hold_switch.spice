.subckt olosh_hold_switch VDD VSS MID HOLD OUT SMP TIE

* Mp gate driver, fast so that Mp turns off ahead of the input gate
xdrivemn gp SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrivemp gp SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Mp, two fingers around a shared drain on HOLD
* L 2.0 um for low channel leakage at fs, 1.62 V, 125 C, where the kit's fs
* models give Mp its highest off current. Each finger carries
* half of the 0.42 x 0.29 um inner drain. pd includes the gate edges, because
* the kit's permod = 1 subtracts them, and a pd below w would zero the drain
* sidewall junction that HOLD leaks through.
xmp1 HOLD gp MID MID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42
xmp2 HOLD gp MID MID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0
+ ad=0.0609 as=0.1218 pd=0.71 ps=1.42

* tie gate driver, minimum
xdriventn tie_b TIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdriventp tie_b TIE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tie gate, minimum devices for about 16 kOhm
xtien OUT TIE MID VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtiep OUT tie_b MID MID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends olosh_hold_switch
