* trim DAC: charging current at all 64 codes over the ramp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_drive en 1k
xladder vdd 0 en vref fc_ladder
xota vdd 0 vref fb vg pg fc_ota
xiref vdd 0 en vg fb pg fc_iref

* TRIM PINS AND CHARGE PATH
* Shared with the model's fit of I(code), so both read the same circuit
.include charge_path.sp

* CODE SEQUENCE
* One transient counts through the 64 codes, one every tcode from tstart, so
* the bias comes up from EN low once. Each bit is a square wave of twice the
* period of the bit below it.
.param tstart = 20u
.param tcode = 20u
vt0 t0_drive 0 pulse(0 {vdd} {tstart + tcode} 10n 10n {tcode - 10n} {2 * tcode})
vt1 t1_drive 0 pulse(0 {vdd} {tstart + 2 * tcode} 10n 10n {2 * tcode - 10n} {4 * tcode})
vt2 t2_drive 0 pulse(0 {vdd} {tstart + 4 * tcode} 10n 10n {4 * tcode - 10n} {8 * tcode})
vt3 t3_drive 0 pulse(0 {vdd} {tstart + 8 * tcode} 10n 10n {8 * tcode - 10n} {16 * tcode})
vt4 t4_drive 0 pulse(0 {vdd} {tstart + 16 * tcode} 10n 10n {16 * tcode - 10n} {32 * tcode})
vt5 t5_drive 0 pulse(0 {vdd} {tstart + 32 * tcode} 10n 10n {32 * tcode - 10n} {64 * tcode})

* STAIRCASE ON CA
* Within each code CA steps from 0 to VREF in four steps, then to VREF + 50 mV,
* and the current is read at the end of each level, where the capacitors take
* none of it. The first level is held longest, because the code has just
* changed. The pattern repeats every tcode.
.param step = {vdd / 12}
vramp ca 0 pwl(0 0 10u 0 10.1u {step} 12u {step} 12.1u {2 * step} 14u {2 * step} 14.1u {3 * step}
+ 16u {3 * step} 16.1u {4 * step} 18u {4 * step} 18.1u {vdd / 3 + 0.05} 19.9u {vdd / 3 + 0.05} 20u 0) r=0 td={tstart}
.csparam tstart = {tstart}
.csparam tcode = {tcode}
.save i(vramp) v(vref) v(fb)

* TOLERANCE
* A tighter reltol than the other benches: at the default, two mismatch
* samples at slow_cold took a step during start-up onto the timing resistor's
* false branch (doc/failures.rst, false operating points of the timing resistor).
.options reltol=1e-4

* FALSE OPERATING POINT
* Timing resistor held at its EN-low value for the operating point only
* (doc/failures.rst, false operating points of the timing resistor)
.ic v(fb)=0 v(xiref.rsplit)=0 v(xiref.rx1)=0

* KLU, for less CPU in the long staircase transient
.options klu
.control
set num_threads=1

* ONE TRANSIENT
* The bias comes up from EN low as the chip does. An operating point with EN
* high can land the timing resistor in fc_iref on a false solution of hundreds
* of volts (doc/failures.rst).
let stop = tstart + 64 * tcode
tran 1n $&stop 0 1u
let charge = i(vramp)

* CURRENT AT EACH CODE
* Level j ends 10 us + 2 us j into the code, the extra level at 19.9 us, and
* each is read 50 ns before its end. The time steps grow to 1 us on a level, so
* the current is interpolated there rather than averaged over a window, which
* can hold no time point. A code's charging current is the mean over 0 to
* VREF of its first five levels (trapezoidal). Against the earlier slow ramp of
* one run a code, the nine-level staircase read the same span to 1e-5 and the
* same steps to 4e-5 at tt.
let codes = 64
let current = vector(codes)
let code = 0
while code < codes
  let begin = tstart + code * tcode
  let level = 0
  let sum = 0
  while level < 5
    let stop = begin + 9.95u + 2u * level
    meas tran level_current find charge at=$&stop
    if level = 0
      let first = level_current
      let sum = sum + level_current / 2
    else
      if level = 4
        let sum = sum + level_current / 2
      else
        let sum = sum + level_current
      end
    end
    let level = level + 1
  end
  let current[code] = sum / 4
  let stop = begin + 19.85u
  meas tran top_current find charge at=$&stop
  meas tran fb_settled find v(fb) at=$&stop
  meas tran vref_settled find v(vref) at=$&stop
  if abs(fb_settled - vref_settled) > 0.01
    echo "Error: bias loop off its operating point at code $&code"
  end
  if code = 27
    let code27 = current[code]
  end
  if code = 63
    let ramp_change = 100 * (first - top_current) / current[code]
    let vref_v = vref_settled
  end
  let code = code + 1
end

* FIGURES
let nominal = (current[0] + current[63]) / 2
let steps = 100 * (current[1, 63] - current[0, 62]) / nominal
let span_ratio = current[63] / current[0]
let max_step_pct = vecmax(steps)
let min_step_pct = vecmin(steps)
let iout_code27_ua = 1e6 * code27
echo "vref_v = $&vref_v"
echo "span_ratio = $&span_ratio"
echo "max_step_pct = $&max_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "code63_ramp_change_pct = $&ramp_change"
echo "iout_code27_ua = $&iout_code27_ua"
.endc

.end
