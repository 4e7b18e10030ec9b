feldspar-clock free-running oscillation at mid-scale code
.include ../spice/feldspar_clock.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 200n 0 201n {vdd})
ren en_drive en 1k

* TRIM 100000 through 1 kohm
vtrim_hi trim_hi 0 {vdd}
rt5 trim_hi trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk feldspar_clock
* readout input and its routing
cload clk 0 200f

.save v(clk) i(vdd)
* FALSE OPERATING POINT
* RUN, Q and the timing resistor held at their EN-low values for the operating
* point only (doc/failures.rst, false operating points of the timing resistor)
.ic v(xdut.run)=0 v(xdut.q)=0 v(xdut.fb)=0 v(xdut.xiref.rsplit)=0 v(xdut.xiref.rx1)=0
* KLU, about a third less CPU than the default sparse solver on the whole circuit
.options klu
.tran 1n 14u 0 2n

.control
set num_threads=1
run
wrdata osc.dat v(clk) i(vdd)
.endc
.end
