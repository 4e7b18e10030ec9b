* fc_trim output current at all 64 codes, PG fed as fc_iref feeds it

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_drive en 1k

* REFERENCE
* The pass device of fc_iref draws I_R = VREF/R out of the PG diode.
iref pg 0 5.2u

* OUTPUT
* IOUT held mid-ramp, at VREF/2
viout iout_source 0 {vdd / 6}
rout iout_source iout 1k

* INTEGRATION
* Under the trapezoidal rule the current read at IOUT rang from one time point
* to the next after EN rose, between 1.6 and 5.6 uA about the 3.6 uA of code 0.
.options method=gear klu

* CODE SEQUENCE
* One transient counts through the 64 codes, one every tcode from tstart. Each
* bit is a square wave of twice the period of the bit below it.
.param tstart = 4u
.param tcode = 2u
vt0 t0_drive 0 pulse(0 {vdd} {tstart + tcode} 10n 10n {tcode - 10n} {2 * tcode})
vt1 t1_drive 0 pulse(0 {vdd} {tstart + 2 * tcode} 10n 10n {2 * tcode - 10n} {4 * tcode})
vt2 t2_drive 0 pulse(0 {vdd} {tstart + 4 * tcode} 10n 10n {4 * tcode - 10n} {8 * tcode})
vt3 t3_drive 0 pulse(0 {vdd} {tstart + 8 * tcode} 10n 10n {8 * tcode - 10n} {16 * tcode})
vt4 t4_drive 0 pulse(0 {vdd} {tstart + 16 * tcode} 10n 10n {16 * tcode - 10n} {32 * tcode})
vt5 t5_drive 0 pulse(0 {vdd} {tstart + 32 * tcode} 10n 10n {32 * tcode - 10n} {64 * tcode})
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
rt5 t5_drive t5 1k
.csparam tstart = {tstart}
.csparam tcode = {tcode}

xtrim vdd 0 en pg t0 t1 t2 t3 t4 t5 iout fc_trim

.control
set num_threads=1
save i(viout)
let stop = tstart + 64 * tcode
tran 2n $&stop 0 0.2u

* CURRENT AT EACH CODE
* Read 100 ns before the code ends. With 1 us a code the largest steps read
* 0.995% against 0.967% with 2 us, because PG had not settled after them.
let codes = 64
let current = vector(codes)
let read = 0
let code = 0
while code < codes
  let at = tstart + (code + 1) * tcode - 100n
  let level = -1
  meas tran level find i(viout) at=$&at
  if level > 0
    let current[code] = level
    let read = read + 1
  end
  let code = code + 1
end

* FIGURES
* A code whose measure did not run leaves the count short, and nothing is printed.
if read = codes
  let nominal = (current[0] + current[63]) / 2
  let steps = 100 * (current[1, 63] - current[0, 62]) / nominal
  let span_ratio = current[63] / current[0]
  let max_step_pct = vecmax(steps)
  let min_step_pct = vecmin(steps)
  let code0_ua = 1e6 * current[0]
  let code63_ua = 1e6 * current[63]
  echo "span_ratio = $&span_ratio"
  echo "max_step_pct = $&max_step_pct"
  echo "min_step_pct = $&min_step_pct"
  echo "code0_ua = $&code0_ua"
  echo "code63_ua = $&code63_ua"
else
  echo "Error: $&read of 64 codes read"
end
.endc

.end
