* fc_ladder tap ratio, settled, with the reference loads

* SUPPLIES
Vdd vdd 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_source en 1k

Xdut vdd 0 en vref fc_ladder

* VREF LOAD
* Input gates of the two comparators and of the OTA, as in the bias bench
XMcompa vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcompb vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMota vdd_fixture vref vdd_fixture vdd_fixture sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwire vref 0 30f

.control
set num_threads=1
save vref vdd en
* The decoupling settles with a 0.42 us time constant, so VREF is read over
* the last microsecond of ten.
tran 10n 11u
let vref_end = -1
let vdd_end = -1
meas tran vref_end avg v(vref) from=10u to=11u
meas tran vdd_end avg v(vdd) from=10u to=11u
meas tran vref_off find v(vref) at=0.9u
if (vref_end > 0) & (vdd_end > 0)
  let vref_ratio = vref_end / vdd_end
  let vref_error_pct = 100 * (3 * vref_ratio - 1)
  echo "vref_ratio = $&vref_ratio"
  echo "vref_error_pct = $&vref_error_pct"
end
echo "vref_off_v = $&vref_off"
.endc

.end
