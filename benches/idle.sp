feldspar-clock supply current with EN held low
.include ../spice/feldspar_clock.spice

* SPLIT COPY OF THE TOP CELL
* The same blocks, nets and wire loads as feldspar_clock, typed out from it,
* but every block takes VDD through its own 0 V source, so the idle current
* can be read per block. The copy runs beside the real top cell, and the bench
* stops if the two totals differ.
.include idle_split.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ren 0 en 1k
vsplit vdd_split 0 {vdd}
rsplit_en 0 en_split 1k

* TRIM 100000 through 1 kohm
vtrim_hi trim_hi 0 {vdd}
rt5 trim_hi trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rs5 trim_hi split5 1k
rs4 0 split4 1k
rs3 0 split3 1k
rs2 0 split2 1k
rs1 0 split1 1k
rs0 0 split0 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk feldspar_clock
cload clk 0 200f
xsplit vdd_split 0 en_split split0 split1 split2 split3 split4 split5 clk_split idle_split
cload_split clk_split 0 200f

.save v(clk) i(vdd) v(xdut.vref) i(vsplit)
+ i(v.xsplit.vladder) i(v.xsplit.vota) i(v.xsplit.viref) i(v.xsplit.vtrim) i(v.xsplit.vswitches)
+ i(v.xsplit.vcbias) i(v.xsplit.vcompa) i(v.xsplit.vcompb) i(v.xsplit.vlatch) i(v.xsplit.voutbuf)
.ic v(xdut.run)=0 v(xdut.q)=0 v(xdut.fb)=0 v(xdut.xiref.rsplit)=0 v(xdut.xiref.rx1)=0
.ic v(xsplit.run)=0 v(xsplit.q)=0 v(xsplit.fb)=0 v(xsplit.xiref.rsplit)=0 v(xsplit.xiref.rx1)=0

* KLU, about a third less CPU than the default sparse solver on the whole circuit
.options klu
.control
set num_threads=1
* The ladder's decoupling charges through the ladder once its foot switch
* opens, so the current is read only after 200 us.
tran 100n 250u 0 1u
meas tran idle_a avg i(vdd) from=200u to=250u
meas tran clk_max max v(clk) from=200u to=250u
let idle_na = -1e9 * idle_a

* PER BLOCK
* Each block's current from VDD, positive into the block
meas tran split_a avg i(vsplit) from=200u to=250u
meas tran ladder_a avg i(v.xsplit.vladder) from=200u to=250u
meas tran ota_a avg i(v.xsplit.vota) from=200u to=250u
meas tran iref_a avg i(v.xsplit.viref) from=200u to=250u
meas tran trim_a avg i(v.xsplit.vtrim) from=200u to=250u
meas tran switches_a avg i(v.xsplit.vswitches) from=200u to=250u
meas tran cbias_a avg i(v.xsplit.vcbias) from=200u to=250u
meas tran compa_a avg i(v.xsplit.vcompa) from=200u to=250u
meas tran compb_a avg i(v.xsplit.vcompb) from=200u to=250u
meas tran latch_a avg i(v.xsplit.vlatch) from=200u to=250u
meas tran outbuf_a avg i(v.xsplit.voutbuf) from=200u to=250u
let split_na = -1e9 * split_a
let blocks_na = 1e9 * (ladder_a + ota_a + iref_a + trim_a + switches_a + cbias_a + compa_a + compb_a + latch_a + outbuf_a)

* The copy must match the top cell, and its blocks must add up to its own
* total; otherwise no idle figure is printed and the row cannot pass.
let copy_error = abs(split_na - idle_na)
let sum_error = abs(blocks_na - split_na)
let tolerance = 0.01 * idle_na + 0.01
if copy_error > tolerance
  echo "idle: split copy draws $&split_na nA against $&idle_na nA from the top cell"
  quit 1
end
if sum_error > tolerance
  echo "idle: blocks add up to $&blocks_na nA against $&split_na nA"
  quit 1
end

echo "idle_na = $&idle_na"
echo "clk_max_v = $&clk_max"
let idle_ladder_na = 1e9 * ladder_a
let idle_ota_na = 1e9 * ota_a
let idle_iref_na = 1e9 * iref_a
let idle_trim_na = 1e9 * trim_a
let idle_switches_na = 1e9 * switches_a
let idle_cbias_na = 1e9 * cbias_a
let idle_comparators_na = 1e9 * (compa_a + compb_a)
let idle_latch_na = 1e9 * latch_a
let idle_outbuf_na = 1e9 * outbuf_a
echo "idle_ladder_na = $&idle_ladder_na"
echo "idle_ota_na = $&idle_ota_na"
echo "idle_iref_na = $&idle_iref_na"
echo "idle_trim_na = $&idle_trim_na"
echo "idle_switches_na = $&idle_switches_na"
echo "idle_cbias_na = $&idle_cbias_na"
echo "idle_comparators_na = $&idle_comparators_na"
echo "idle_latch_na = $&idle_latch_na"
echo "idle_outbuf_na = $&idle_outbuf_na"
.endc
.end
