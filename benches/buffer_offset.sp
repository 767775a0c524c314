* OLOSH buffer offset as a unity-gain follower
.option num_threads=1
.param vin=0.9

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vinp inp 0 {vin}

* BIAS
* The ideal source stands for the bias cell's output mirror.
ibias vdd nbias 0.1u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWER
xbuf vdd 0 inp out out nbias 0 0 0 0 0 0 olosh_buffer
cload out 0 10p

.control
save inp out
op
let offset_mv = (v(out) - v(inp)) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
