feldspar-clock start-up from EN low, and EN dropped 3 ns after a CLK rise
.include ../spice/feldspar_clock.spice

* The second run drops EN at tdrop, set from the first run's fourth CLK rise.
.param tdrop=1

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd} {tdrop} {vdd} {tdrop+1n} 0)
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
cload clk 0 200f

.save v(clk) v(en) v(vdd) v(xdut.phb)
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
wrdata startup.dat v(clk)

* LATCH STATE AT ENABLE
* Measured in control mode: a deck .meas with param= fails after alterparam
* and reset.
let half = v(vdd)[0] / 2
let full = 0.9 * v(vdd)[0]
set half = "$&half"
set full = "$&full"
meas tran t_enable when v(en)=$half rise=1
meas tran t_phb when v(xdut.phb)=$full rise=1
let latch_resolve_ns = (t_phb - t_enable) * 1e9
print latch_resolve_ns

* SECOND RUN, EN DROPPED
meas tran t_fourth when v(clk)=$half rise=4
let drop = t_fourth + 3n
set drop = "$&drop"
alterparam tdrop=$drop
reset
run
wrdata drop.dat v(clk) v(en)
.endc
.end
