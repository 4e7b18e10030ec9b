* fc_outbuf CLK edges into 200 fF

* SUPPLIES
Vdd vdd 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 {vdd}
Ren en_source en 1k

* Q
* Driven by a gate of the latch's SR core size, high for 100 ns
Vq q_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 121n 0 122n {vdd})
Rq q_source q_drive 1k
XMqp q q_drive vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMqn q q_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cq q 0 5f

Xdut vdd 0 en q clk fc_outbuf
Cclk clk 0 200f

.control
set num_threads=1
save clk vdd
tran 0.01n 200n
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

let rise = -1
let fall = -1
meas tran rise trig v(clk) val=$&low rise=1 targ v(clk) val=$&high rise=1
meas tran fall trig v(clk) val=$&high fall=1 targ v(clk) val=$&low fall=1

let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
if (rise > 0) & (fall > 0)
  let edge_ns = max(rise_ns, fall_ns)
  echo "edge_ns = $&edge_ns"
end
.endc

.end
