* comparator bias start-up
* fc_cbias from zero current with both comparators on PGC, EN rising at 1 us

* SUPPLIES
* One source for the bias cell and one for the comparators, to read each current
Vbias vdd_bias 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vfixture vdd_fixture 0 {vdd}

* ENABLE
Ven en_source 0 pulse(0 {vdd} 1u 1n 1n 1 2)
Ren en_source en 1k

* REFERENCE
XRtop1 vdd_fixture tap 0 sky130_fd_pr__res_high_po w=1 l=3
XRtop2 tap vref 0 sky130_fd_pr__res_high_po w=1 l=3
XRbottom vref 0 0 sky130_fd_pr__res_high_po w=1 l=3

* DEVICE UNDER TEST
Xbias vdd_bias 0 en pgc fc_cbias
cw_pgc pgc 0 30f

* LOAD
* Both comparators as in the oscillator, their ramp inputs at rest
Xcompa vdd_cmp 0 en 0 vref pgc seta fc_comparator
Xcompb vdd_cmp 0 en 0 vref pgc setb fc_comparator

.control
set num_threads=1
save en pgc i(Vbias) i(Vcmp) vdd_cmp
tran 5n 10u

* SETTLED VALUES
let ibias = -i(Vbias)
let icomp = -i(Vcmp)
let ibias_end = -1
let icomp_end = -1
meas tran ibias_end avg ibias from=9u to=10u
meas tran icomp_end avg icomp from=9u to=10u
meas tran pgc_end avg v(pgc) from=9u to=10u
meas tran supply avg v(vdd_cmp) from=9u to=10u

* SETTLING
* Each current's last crossing of its 1% band; both start negative, so a
* measure that did not run leaves no figure.
let half = supply / 2
let ten = -1
let tbias = -1
let tcomp = -1
meas tran ten when v(en)=$&half rise=1
let bias_error = abs(ibias / ibias_end - 1)
let comp_error = abs(icomp / icomp_end - 1)
meas tran tbias when bias_error=0.01 cross=last
meas tran tcomp when comp_error=0.01 cross=last
if (ten > 0) & (tbias > ten) & (tcomp > ten) & (ibias_end > 0) & (icomp_end > 0)
  let settle_us = (tbias - ten) * 1e6
  if tcomp > tbias
    let settle_us = (tcomp - ten) * 1e6
  end
  let icell_ua = ibias_end * 1e6
  let icomp_ua = icomp_end / 2 * 1e6
  let pgc_vsg_mv = (supply - pgc_end) * 1e3
  echo "settle_us = $&settle_us"
  echo "icell_ua = $&icell_ua"
  echo "icomp_ua = $&icomp_ua"
  echo "pgc_vsg_mv = $&pgc_vsg_mv"
end
.endc
.end
