"""Parameters of the phase-integrator model from block simulations, and the trim code it predicts.

Every fit runs in the ngspice session of the bench that asks for it, at the
bench's corner, temperature and supply, with the real bias blocks.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import clock
import model_run

TARGET_HZ = 1.0e6
CODES = 64
FIT_CODES = (16, 48)
ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "feldspar_clock.osdi"
CHARGE_PATH = ROOT / "benches" / "charge_path.sp"

# BIAS SETTLING
# fc_ladder, fc_iref and fc_cbias are enabled at BIAS_ON; the bias rows hold them
# settled within 5 us, so every fit starts its ramp after SETTLED.
BIAS_ON = 0.2e-6
SETTLED = 6e-6
# From a guided operating point the ramps start after the node fit's baseline window
SETTLED_FROM_OPERATING_POINT = 0.8e-6

# DAC FIT
# Times of the ramp on CA in the dac fit. It passes VDD/3 at 1 s and ends
# 50 mV above it, so the capacitors take only picoamperes and the mirror
# current is read quasi-static.
DAC_RAMP_START = 20e-6
DAC_STOP = 1.1

# NODE FIT
NODE_RAMP = 500e-9  # s, about one half period
NODE_HOLD = 200e-9

# DELAY FIT
DELAY_WINDOW = 200e-9  # s after the crossing in which the steering phase must fall
DELAY_LONGEST = 3e-6  # s from the first ramp's start to its crossing
RAMP_MARGIN = 1.5  # on the ramp time that the fits give, for the first ramp's window
TYPICAL_DELAY = 16e-9  # s, for the first guess only


# numpy 2 renamed trapz
trapezoid = getattr(np, "trapezoid", None) or np.trapz


class FitError(Exception):
    pass


@dataclass
class Fit:
    """Model parameters at one corner, temperature and supply."""
    temp: float
    vdd: float
    vref: float = 0.0
    currents: dict = field(default_factory=dict)  # A at each code
    bias: dict = field(default_factory=dict)  # V of the settled reference nodes
    c_node: float = 0.0
    delays: dict = field(default_factory=dict)  # s at each code, crossing to the steering switch opening
    next_ramp_delays: dict = field(default_factory=dict)  # s at each code, crossing to the next ramp's start

    def half_period(self, code):
        return self.c_node * self.vref / self.currents[code] + self.delays[code]

    def frequency(self, code):
        return 1 / (2 * self.half_period(code))


def code_levels(code, vdd):
    return {f"vt{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(6)}


BIAS = """vdd vdd 0 {vdd}
ven en_drive 0 %(enable)s
ren en_drive en 1k
xladder vdd 0 en vref fc_ladder
xota vdd 0 vref fb vg pg fc_ota
xiref vdd 0 en vg fb pg fc_iref
xcbias vdd 0 en pgc fc_cbias
cw_vref vref 0 30f
cw_pg pg 0 40f
cw_pgc pgc 0 30f
cw_vg vg 0 5f
cw_fb fb 0 5f
"""
EN_RISING = "pwl(0 0 %g 0 %g {vdd})" % (BIAS_ON, BIAS_ON + 10e-9)

TRIM_DRIVES = "\n".join(f"vt{bit} t{bit}_drive 0 0" for bit in range(6))
TRIM_PINS = TRIM_DRIVES + "\n" + "\n".join(f"rt{bit} t{bit}_drive t{bit} 1k" for bit in range(6))

# Nodes whose settled voltages guide a later operating point
GUIDED_NODES = ("vref", "fb", "vg", "pg", "pgc", "xiref.rsplit", "xiref.rx1")

# the timing resistor held at its EN-low value for the operating point only
BIAS_IC = ".ic v(fb)=0 v(xiref.rsplit)=0 v(xiref.rx1)=0"


def bias_lines(bias=None):
    """The reference blocks, the line that steers their operating point, and the time from which they are settled.

    Without a settled bias EN rises after the start. With the node voltages of
    an earlier fit at the same corner, temperature and supply, EN is high from
    the start, those voltages guide the operating point, and the timing
    resistor's inner nodes are held at theirs for the operating point only.
    """
    if not bias:
        return BIAS % {"enable": EN_RISING}, BIAS_IC, SETTLED
    return BIAS % {"enable": "{vdd}"}, guided_lines(bias), SETTLED_FROM_OPERATING_POINT


def guided_lines(bias, prefix=""):
    """.nodeset of the reference nodes and .ic of the timing resistor's inner nodes, from a fit's settled voltages.

    A guess alone left the res_xhigh_po pair free to fall onto its false
    branch in the operating point: two of sixteen mismatch samples did, with
    the split node at -962 V.
    """
    guided = [f"v({prefix}{node})={volts:.5f}" for node, volts in bias.items() if not node.startswith("xiref.")]
    held = [f"v({prefix}{node})={volts:.5f}" for node, volts in bias.items() if node.startswith("xiref.")]
    return f".nodeset {' '.join(guided)}" + (f"\n.ic {' '.join(held)}" if held else "")


def dac_deck():
    """fc_ladder, fc_ota and fc_iref, with the dac bench's trim pins and charge path: PHA held on, a slow ramp on CA."""
    bias, hold, _ = bias_lines()
    return f"""{bias}
{TRIM_DRIVES}
.include "{CHARGE_PATH}"
vramp ca 0 pwl(0 0 {DAC_RAMP_START:g} 0 1 {{vdd / 3}} {DAC_STOP:g} {{vdd / 3 + 0.05}})
.options reltol=1e-4
.save i(vramp) v(vref) v(fb) v(ca) v(vg) v(pg) v(pgc) v(xiref.rsplit) v(xiref.rx1)
{hold}
"""


def node_deck(vref, bias=None):
    """The timing node CA with its switches, the other bank and one comparator input, driven from 0 to VREF.

    The PG diode lives in the trim mirror, which this fit leaves out, so a
    104-unit diode of the same device sinks the reference current. The
    steering switch is held off with IOUT at VSS, so the charge of the IOUT
    network stays out of the figure. Its channel, about 1 fF, is left out with it.
    """
    lines, hold, start = bias_lines(bias)
    ramp = f"pwl(0 0 {start:g} 0 {start + NODE_RAMP:g} {vref:.6f} {start + NODE_RAMP + NODE_HOLD:g} {vref:.6f})"
    return f"""{lines}
xdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 mult=104 m=104 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp vdd 0 en ca vref pgc seta fc_comparator
xloadp loadout seta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xloadn loadout seta 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitches vdd 0 iout ca cb pha pha_b phb phb_b fc_switches
xcaps ca cb 0 fc_caps
cw_ca ca 0 10f
cw_cb cb 0 10f
cw_seta seta 0 10f
vphase high 0 {{vdd}}
rpha 0 pha 1k
rphab 0 pha_b 1k
rphb 0 phb 1k
rphbb high phb_b 1k
riout 0 iout 1k
vnode node_drive 0 {ramp}
rnode node_drive ca 1k
.save i(vnode) v(ca)
{hold}
"""


def delay_deck(vdd, bias=None):
    """Comparator B on the first ramp from fc_trim, with fc_latch, fc_switches and fc_caps behind it.

    The latch starts with Q low, so CB charges first. SETA is held low, so
    the latch flips once and stops with CA charging. The comparator is enabled
    with the bias, as it is in the running oscillator: enabled with the latch,
    its output pulses high while its second stage comes up, and from a guided
    operating point that pulse set the latch.
    """
    lines, hold, start = bias_lines(bias)
    return f"""{lines}
{TRIM_PINS}
* A tight truncation tolerance resolves the latch's edges. At the default the
* delay read up to 2.5 ns short at the 2 ns step, depending on where the steps fell.
.options trtol=1
vlatch latch_drive 0 pwl(0 0 {start:g} 0 {start + 1e-9:g} {{vdd}})
rlatch latch_drive latch_en 1k
xtrim vdd 0 en pg t0 t1 t2 t3 t4 t5 iout fc_trim
xswitches vdd 0 iout ca cb pha pha_b phb phb_b fc_switches
xcaps ca cb 0 fc_caps
xcomp vdd 0 en cb vref pgc setb fc_comparator
rseta 0 seta 1k
xlatch vdd 0 latch_en seta setb pha pha_b phb phb_b q run fc_latch
cw_iout iout 0 15f
cw_ca ca 0 10f
cw_cb cb 0 10f
cw_seta seta 0 10f
cw_setb setb 0 10f
cw_pha pha 0 10f
cw_phab pha_b 0 10f
cw_phb phb 0 10f
cw_phbb phb_b 0 10f
cw_q q 0 5f
cw_run run 0 60f
.save v(cb) v(vref) v(phb) v(pha)
{hold}
.ic v(run)=0 v(q)=0
"""


def harmonic_current(volts, current, vref):
    """Current that charges a constant capacitance from 0 to vref in the same time as the measured I(V)."""
    volts, current = np.asarray(volts, float), np.asarray(current, float)
    order = np.argsort(volts)
    volts, current = volts[order], current[order]
    if len(volts) < 3 or volts[0] > 1e-3 or volts[-1] < vref:
        raise FitError(f"the ramp does not cover 0 to {vref:.4f} V")
    if np.any(current <= 0):
        raise FitError("the charging current is not positive over the ramp")
    grid = np.linspace(0, vref, 201)
    inverse = np.interp(grid, volts, 1 / current)
    return vref / trapezoid(inverse, grid)


def node_charge(time, current, start, stop):
    """Charge that flowed out of the source between start and stop."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise FitError("the node ramp was not sampled")
    return -trapezoid(current[inside], time[inside])


def loop_delay(time, ramp, vref, phase, vdd):
    """Crossing of the ramp over VREF, the delay to its steering phase falling, and the delay to the other phase rising.

    The current stops going into the finished capacitor when its steering
    switch opens, which we take at the phase's mid-rail fall. The dead time
    that follows costs nothing, because the trim current then charges the IOUT
    network, which hands that charge to the next capacitor.
    """
    time, ramp, vref = np.asarray(time, float), np.asarray(ramp, float), np.asarray(vref, float)
    crossing = clock.crossings(time, ramp - vref, 0.0, True)
    if len(crossing) == 0:
        raise FitError("the ramp never crossed VREF")
    crossing = crossing[0]
    falls = clock.crossings(time, np.asarray(phase[0], float), vdd / 2, False)
    rises = clock.crossings(time, np.asarray(phase[1], float), vdd / 2, True)
    falls, rises = falls[falls > crossing], rises[rises > crossing]
    if not len(falls) or not len(rises):
        raise FitError("the latch did not switch the ramp over after the crossing")
    if falls[0] - crossing > DELAY_WINDOW:
        raise FitError(f"the steering phase fell {1e9 * (falls[0] - crossing):.0f} ns after the crossing")
    return crossing, falls[0] - crossing, rises[0] - crossing


class Fitter:
    """Block fits in the runner's ngspice session."""

    def __init__(self, runner):
        self.runner = runner

    def dac(self, fit, codes):
        """I(code) and VREF from the dac circuit."""
        session = self.runner.load_deck("dac_fit", dac_deck(), fit.temp, fit.vdd)
        for code in codes:
            for source, level in code_levels(code, fit.vdd).items():
                session.command(f"alter {source} dc={level:g}")
            session.command(f"tran 1n {DAC_STOP:g} 0 0.1")
            time, current = session.vector("time"), session.vector("i(vramp)")
            volts, vref, fb = session.vector("v(ca)"), session.vector("v(vref)"), session.vector("v(fb)")
            settled = np.interp(100e-6, time, vref)
            if abs(np.interp(100e-6, time, fb) - settled) > 0.01:
                raise FitError(f"the bias loop is off its operating point at code {code}")
            ramp = time >= DAC_RAMP_START
            fit.vref = float(vref[-1])
            fit.bias = {node: float(session.vector(f"v({node})")[-1]) for node in GUIDED_NODES}
            fit.currents[code] = harmonic_current(volts[ramp], current[ramp], fit.vref)
            session.command("destroy all")
        self.runner.unload()

    def node(self, fit):
        """C_node from the charge the timing node takes from 0 to VREF."""
        if not fit.vref:
            raise FitError("the node fit needs VREF from the dac fit")
        session = self.runner.load_deck("node_fit", node_deck(fit.vref, fit.bias), fit.temp, fit.vdd)
        start = bias_lines(fit.bias)[2]
        stop = start + NODE_RAMP + NODE_HOLD
        session.command(f"tran 1n {stop:g} 0 2n")
        time = session.vector("time")
        baseline = node_charge(time, session.vector("i(vnode)"), start - NODE_RAMP - NODE_HOLD, start)
        charge = node_charge(time, session.vector("i(vnode)"), start, stop) - baseline
        end = np.interp(stop, time, session.vector("v(ca)"))
        if abs(end - fit.vref) > 1e-3:
            raise FitError(f"the timing node ended at {end:.4f} V, not at VREF {fit.vref:.4f} V")
        fit.c_node = charge / fit.vref
        self.runner.unload()

    @staticmethod
    def delay_window(fit, code):
        """Time from the latch's release that the first ramp, its crossing and the switchover need."""
        if code in fit.currents and fit.c_node:
            return min(DELAY_LONGEST, RAMP_MARGIN * fit.c_node * fit.vref / fit.currents[code] + DELAY_WINDOW)
        return DELAY_LONGEST

    def delay(self, fit, code):
        """t_d at one code, from comparator B on the ramp that fc_trim gives."""
        session = self.runner.load_deck(f"delay_fit_{code}", delay_deck(fit.vdd, fit.bias), fit.temp, fit.vdd)
        for source, level in code_levels(code, fit.vdd).items():
            session.command(f"alter {source} dc={level:g}")
        session.command(f"tran 1n {bias_lines(fit.bias)[2] + self.delay_window(fit, code):g} 0 2n")
        time = session.vector("time")
        _, fit.delays[code], fit.next_ramp_delays[code] = loop_delay(
            time, session.vector("v(cb)"), session.vector("v(vref)"),
            (session.vector("v(phb)"), session.vector("v(pha)")), fit.vdd)
        self.runner.unload()


def linear_code(fit, delay, target=TARGET_HZ):
    """Code, as a real number, at which the model reaches the target, with I(code) a line through the fit codes."""
    code_one, code_two = FIT_CODES
    slope = (fit.currents[code_two] - fit.currents[code_one]) / (code_two - code_one)
    if slope <= 0:
        raise FitError("the charging current does not rise with code")
    half = 1 / (2 * target) - delay
    if half <= 0:
        raise FitError(f"a loop delay of {delay * 1e9:.1f} ns leaves no ramp at {target / 1e6:g} MHz")
    return code_one + (fit.c_node * fit.vref / half - fit.currents[code_one]) / slope


def clamp(code, low=0, high=CODES - 1):
    return min(max(round(code), low), high)


def predict(fitter, fit, model, target=TARGET_HZ):
    """Trim code that the model predicts, the real-valued estimate, and the model's frequency at the candidates.

    model(fit, code) gives the compiled model's frequency. The fit codes set
    the line that places the estimate, and the loop delay is taken at a first
    guess made with a typical delay. The estimate's code and its neighbours
    then get their own currents, and the model picks among them.
    """
    fitter.dac(fit, FIT_CODES)
    fitter.node(fit)
    guess = clamp(linear_code(fit, TYPICAL_DELAY, target))
    fitter.dac(fit, [guess])
    fitter.delay(fit, guess)
    estimate = linear_code(fit, fit.delays[guess], target)
    centre = clamp(estimate, 1, CODES - 2)
    candidates = [centre - 1, centre, centre + 1]
    fitter.dac(fit, [code for code in candidates if code not in fit.currents])
    for code in candidates:
        fit.delays.setdefault(code, fit.delays[guess])
    frequencies = {code: model(fit, code) for code in candidates}
    best = min(candidates, key=lambda code: abs(frequencies[code] / target - 1))
    return best, estimate, frequencies


def compiled_model(runner):
    """Frequency of the compiled model at a code of a fit, run in the runner's session."""
    if not OSDI.is_file():
        raise FitError(f"{OSDI} is missing: make model builds it")

    def frequency(fit, code):
        result, _ = model_run.model_frequency(runner.session, OSDI, fit.c_node, fit.vref, fit.currents[code],
                                              fit.delays[code], fit.vdd, runner.folder)
        return result
    return frequency
