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

.param ramp_top = {vdd / 3 + 0.05}
.csparam ramp_top = {ramp_top}
.csparam logic_high = {vdd}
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

.control
set num_threads=1

* START-UP
* Every code starts from EN low and brings the bias loop up as the chip does.
* An operating point with EN high can land the timing resistor in fc_iref
* on a false solution of hundreds of volts, and with one trim unit more or
* less neither gmin nor source stepping found the true one at every code.

* CODE SWEEP
* The ramp on CA passes VDD/3, the design value of VREF, at 1 s and ends at
* VREF + 50 mV, so the capacitors take only picoamperes. A slow transient
* stands in for a DC sweep, which needs gmin stepping at most points here
* and runs five times slower. A code's charging current is its mean over
* the ramp from 0 to VREF.
let codes = 64
let current = vector(codes)
let code = 0
while code < codes
  let bits = code
  let bit = 0
  while bit < 6
    let level = logic_high * (bits - 2 * floor(bits / 2))
    alter vt$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  tran 1n 1.1 0 0.1
  meas tran fb_settled find v(fb) at=100u
  meas tran vref_settled find v(vref) at=100u
  if abs(fb_settled - vref_settled) > 0.01
    echo "Error: bias loop off its operating point at code $&code"
  end
  set sweep = $curplot
  let charge = i(vramp)
  let vref_end = v(vref)[length(v(vref)) - 1]
  meas tran charge_start find charge at=100u
  meas tran mean_current avg charge from=100u to=0.999
  setplot const
  let current[code] = {$sweep}.mean_current
  if code = 27
    let code27 = current[code]
  end
  if code = 63
    let ramp_change = 100 * ({$sweep}.charge_start - {$sweep}.charge[length({$sweep}.charge) - 1]) / current[code]
    let vref_v = {$sweep}.vref_end
  end
  destroy $sweep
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
