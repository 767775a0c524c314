* OLOSH bias start-up from a 100 us supply ramp
.option num_threads=1
* Gear, because trapezoidal integration leaves a point-to-point ringing of
* several percent on the measured current.
.option method=gear

* Started current n*phiT*ln(K)/R a branch; the cell draws it four times, in
* xp1, xp2 and the two xp3 units, and is read at its own supply, so a unit
* mirror's mismatch does not enter the reading. n is the
* bulk-referred slope factor of nfet_01v8 in weak inversion. At 0.05 uA a
* branch it is 1.25 to 1.33 over the corners and crossings, fitted from the
* core's own drop on the resistor against phiT*ln(K*I1/I2) in schematic runs.
* It is bulk-referred because the K units' bulk is VSS, not their source.
.csparam k_pair=8
.csparam gain_supply=4
.csparam n_slope=1.29
.param i_force=0.2u
.csparam i_force=0.2u

* SUPPLY
vdd vdd 0 pwl(0 0 100u {vdd})

vcell vdd vdd_cell 0
xbias vdd_cell 0 nbias olosh_bias

* NEXT STAGE
* nine unit mirrors, as the buffer takes them
xload1 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload5 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload6 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload7 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload8 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload9 vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEAD START
* A second bias on a steady supply, released from the zero-current state at t = 0.
* The ramp alone can start a core with no start-up, through the lag of pb behind
* VDD, so only this copy shows that the zero-current state is not stable.
vdd_dead vdd_dead 0 {vdd}
vcell_dead vdd_dead vdd_dead_cell 0
xdead vdd_dead_cell 0 nbias_dead olosh_bias
.ic v(xdead.pb)={vdd} v(xdead.na)=0 v(nbias_dead)=0
xdead1 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead2 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead3 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead4 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead5 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead6 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead7 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead8 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdead9 vdd_dead nbias_dead 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R REFERENCE
* copy of the cell's resistor string at a known current
iforce 0 rforce {i_force}
xref1 rforce ref1 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref2 ref1 ref2 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref3 ref2 ref3 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref4 ref3 ref4 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref5 ref4 ref5 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref6 ref5 ref6 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref7 ref6 ref7 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref8 ref7 ref8 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref9 ref8 ref9 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref10 ref9 ref10 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref11 ref10 ref11 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref12 ref11 ref12 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref13 ref12 ref13 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref14 ref13 ref14 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref15 ref14 ref15 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref16 ref15 ref16 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref17 ref16 ref17 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref18 ref17 ref18 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref19 ref18 ref19 0 sky130_fd_pr__res_high_po w=0.35 l=72
xref20 ref19 0 0 sky130_fd_pr__res_high_po w=0.35 l=72

* run temperature in kelvin
btemp tkelvin 0 v=temper+273.15

.control
save time i(vcell) i(vcell_dead) v(rforce) v(tkelvin) v(xbias.st) v(xdead.st)
tran 0.5u 500u 0 1u
let icell = i(vcell)
let icell_dead = i(vcell_dead)
let resistance = v(rforce) / i_force
let phit = boltz * v(tkelvin) / echarge
let iexpected = gain_supply * n_slope * phit * ln(k_pair) / resistance
wrdata startup.txt icell icell_dead iexpected v(xbias.st) v(xdead.st) v(tkelvin)
.endc
.end
