.subckt olosh_hold_cap HOLD VSS

* 4 x 4 units of 17.53 um square, 625 fF each at tt
xunit1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit2 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit4 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit5 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit6 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit7 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit8 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit9 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit10 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit11 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit12 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit13 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit14 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit15 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
xunit16 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53

.ends olosh_hold_cap
