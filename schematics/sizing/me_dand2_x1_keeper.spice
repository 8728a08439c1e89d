* me_dand2_x1 keeper sizing: transient testbench (fight and hold)
* Run by schematics/sizing/run.tcl in a folder under run/sizing/ that holds the kit
* .spiceinit copy and two generated files:
*   corner.inc  .lib cornerMOSlv.lib <mos_xx>, .temp <T>, .param vdd= va= vb=  (va/vb: 0 or 1)
*   cell.spice  .subckt me_dand2_x1 A B CLK X VDD VSS from the schematic (xschem),
*               keeper L substituted
* Timing: precharge (CLK=0) 0..2 ns, CLK rises 2.00..2.05 ns, evaluate to 112 ns
* (110 ns >= the 100 ns hold requirement).  A and B are static for the whole run:
* for A=B=1 the stack and its internal nodes are at their precharged worst case.
.include corner.inc
.include cell.spice

VVDD vdd 0 {vdd}
VVSS vss 0 0
VCLK clk 0 PWL(0 0 2n 0 2.05n {vdd})
VA   a   0 {va*vdd}
VB   b   0 {vb*vdd}
X1 a b clk x vdd vss me_dand2_x1
* output load: about two minimum inverters plus wire
CL x 0 2f

.tran 10p 112n

* fight (A=B=1): D must fall through VDD/2 and X must rise through VDD/2
.meas tran t_d   TRIG v(clk) VAL='vdd/2' RISE=1 TARG v(x1.d) VAL='vdd/2' FALL=1
.meas tran t_x   TRIG v(clk) VAL='vdd/2' RISE=1 TARG v(x)    VAL='vdd/2' RISE=1
* hold (A=0 or B=0): D must stay high, X low, over the evaluate phase
.meas tran d_min MIN v(x1.d) FROM=2.1n TO=112n
.meas tran x_max MAX v(x)    FROM=2.1n TO=112n
.meas tran d_end FIND v(x1.d) AT=112n
.meas tran x_end FIND v(x)    AT=112n

.control
set num_threads=1
run
.endc
.end
