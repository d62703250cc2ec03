* brenka_dfsp_1 at the end of a stopped-clock hold, stored 1 and D 0, as operating points
.include "header.spice"
.include "cells.spice"

* CLK LOW, FOLLOWER HOLDS 1
vdd1 vdd1 0 'vdd'
vclk1 clk1 0 0
vd1 d1 0 0
x1 clk1 d1 q1 vdd1 0 brenka_dfsp_1
cq1 q1 0 0.001p

* CLK HIGH, LEADER HOLDS 1
vdd2 vdd2 0 'vdd'
vclk2 clk2 0 'vdd'
vd2 d2 0 0
x2 clk2 d2 q2 vdd2 0 brenka_dfsp_1
cq2 q2 0 0.001p

* The latches are bistable, so the operating point is steered into the stored state.
.nodeset v(x1.fd)=1 v(x1.fdn)=0 v(x2.ld)=1 v(x2.ldn)=0 v(x2.fd)=1 v(x2.fdn)=0

.control
set num_threads=1
op
print v(q1) v(x1.fd) v(x1.fdn) v(q2) v(x2.ld) v(x2.ldn)
quit
.endc
.end
