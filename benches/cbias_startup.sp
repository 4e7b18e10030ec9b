* fc_cbias start-up with the comparator tails on PGC, EN rising at 1 us

* SUPPLIES
* The cell has its own source, so its current can be read alone
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}

* ENABLE
* RUN comes from the latch's output stage
Ven en_source 0 pulse(0 {vdd} 1u 1n 1n 1 2)
Ren en_source en 1k

* DEVICE UNDER TEST
Xbias vdd_bias 0 en pgc fc_cbias
Cwire pgc 0 30f

* LOAD
* The tail and replica units of both comparators, 2 x 102 lvt w=1 l=8 gates,
* drains held near the tail's operating point
XMtails tail pgc vdd_load vdd_load sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=204 m=204 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vtail tail 0 {0.6 * vdd}

* INTEGRATION
* Under the trapezoidal rule the cell's supply current rang by 1% from one
* time point to the next at ss, 125 C, high R, long after PGC had settled.
.options method=gear klu
.csparam supply = {vdd}

.control
set num_threads=1
save en pgc i(Vbias) i(Vload)
tran 5n 12u

* SETTLED VALUES
let icell = -i(Vbias)
let iload = -i(Vload)
let icell_end = -1
let iload_end = -1
let pgc_end = -1
meas tran icell_end avg icell from=11u to=12u
meas tran iload_end avg iload from=11u to=12u
meas tran pgc_end avg v(pgc) from=11u to=12u

* SETTLING
* Last exit from the 1% band of each current, from EN at half the supply
let half = supply / 2
let ten = -1
let tcell = -1
let tload = -1
meas tran ten when v(en)=$&half rise=1
let cell_error = abs(icell / icell_end - 1)
let load_error = abs(iload / iload_end - 1)
meas tran tcell when cell_error=0.01 cross=last
meas tran tload when load_error=0.01 cross=last
if (ten > 0) & (tcell > ten) & (tload > ten) & (icell_end > 0) & (iload_end > 0) & (pgc_end > 0)
  let settle_us = (tcell - ten) * 1e6
  if tload > tcell
    let settle_us = (tload - ten) * 1e6
  end
  let icell_ua = icell_end * 1e6
  let unit_na = iload_end / 204 * 1e9
  echo "settle_us = $&settle_us"
  echo "icell_ua = $&icell_ua"
  echo "unit_na = $&unit_na"
else
  echo "cbias_startup: a measure did not run"
end
.endc
.end
