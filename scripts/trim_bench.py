#!/usr/bin/env python3
"""Trim and drift of the whole oscillator on transistors, at the code that the phase-integrator model predicts."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import clock  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
import spice_session  # noqa: E402

TARGET_HZ = model_fit.TARGET_HZ
CODES = model_fit.CODES
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
LONE_TOLERANCE = 1e-3

# TRANSIENT
ENABLE_TIME = 200e-9
STEP = 2e-9  # s, largest time step
CHECK_EVERY = 0.5e-6  # s between looks at CLK
SETTLE_CYCLES = 3
SETTLE_TOLERANCE = 2e-3  # mean period of three cycles against the three before
LONGEST_SEGMENT = 25e-6  # s for one code to settle
GUIDED_TOLERANCE = 5e-3  # V, FB and VREF at a guided operating point
MEASURED_CYCLES = 2  # periods after the first, in a run from the settled bias
RUN_MARGIN = 1.1  # on the run length that the expected frequency gives
START_ALLOWANCE = 6e-6  # s from EN rising to the first period read, past the 5 us of the bias rows

# RES_XHIGH_PO CARD
# Body and head of the kit's model card, typed in from its 2 kohm/sq poly
# resistor section. The corner's sheet resistance, head scale and poly CD
# come from the kit's parameter files that the signoff header includes.
BODY_TC2 = 2.7e-6
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
CARD_TNOM = 25.0


class BenchError(Exception):
    pass


def body_tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def corrected_sheet(sheet, temp):
    """Sheet resistance that gives the card's body coefficient to a body that ngspice runs without it."""
    delta = temp - CARD_TNOM
    return sheet * (1 + body_tc1(sheet) * delta + BODY_TC2 * delta ** 2)


def card_resistance(width, length, sheet, head_scale, poly_cd, temp):
    """Two heads and the body of a res_xhigh_po at low voltage, as the card writes them."""
    length_eff = length - 0.0592
    width_eff = width - 0.056 + 2 * poly_cd
    crowding = 0.0672 * max(0.69 - width, 0)
    head = 188.2 / (width_eff - crowding + 1.41) * head_scale
    body = sheet * length_eff / (width_eff - crowding)
    delta = temp - CARD_TNOM
    return (2 * head * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)
            + body * (1 + body_tc1(sheet) * delta + BODY_TC2 * delta ** 2))


def error_pct(frequency, target=TARGET_HZ):
    return 100 * (frequency / target - 1)


def corner_factor(header):
    found = re.findall(r"(?m)^\.param\s+corner_factor\s*=\s*(\S+)\s*$", header)
    if len(found) != 1 or not re.search(r"(?m)^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", header):
        raise BenchError("the header's corner factor or process variation switch is not the one the bench assumes")
    return float(found[0])


def kit_parameter(text, name, factor):
    """Corner value of a kit parameter written as {nominal+corner_factor*shift} + variation."""
    found = re.findall(rf"(?m)^\.param\s+{re.escape(name)}\s*=\s*\{{\s*(-?[\d.eE+-]+?)\s*\+\s*corner_factor\s*\*\s*(-?[\d.eE+-]+)\s*\}}", text)
    if len(found) != 1:
        raise BenchError(f"the kit's parameter files do not set {name} once, in the expected form")
    return float(found[0][0]) + factor * float(found[0][1])


def fet_parameters(header):
    found = re.findall(r"(?m)^\.include\s+(\S*parameters_fet_\w+\.spice)\s*$", header)
    if len(found) != 1:
        raise BenchError("the signoff header does not include exactly one transistor parameter file")
    return Path(found[0]).read_text()


def settled_frequency(time, clock_volts, vdd, start):
    """Frequency over the first SETTLE_CYCLES periods after start that agree with the ones before, and the last rise.

    None while the clock has not settled.
    """
    rises = clock.crossings(np.asarray(time), np.asarray(clock_volts), vdd / 2, True)
    rises = rises[rises > start]
    periods = np.diff(rises)
    for index in range(SETTLE_CYCLES, len(periods) - SETTLE_CYCLES + 1):
        before = periods[index - SETTLE_CYCLES:index].mean()
        after = periods[index:index + SETTLE_CYCLES].mean()
        if abs(after / before - 1) < SETTLE_TOLERANCE:
            return 1 / after, rises[index + SETTLE_CYCLES]
    return None


def settled_start_frequency(time, clock_volts, vdd, start=0.0):
    """Frequency over MEASURED_CYCLES periods after the first one past start, and the last rise.

    None when the mean of the first half of those periods and of the second
    half differ by more than SETTLE_TOLERANCE.
    """
    rises = clock.crossings(np.asarray(time), np.asarray(clock_volts), vdd / 2, True)
    rises = rises[rises > start]
    if len(rises) < MEASURED_CYCLES + 2:
        return None
    periods = np.diff(rises)[1:MEASURED_CYCLES + 1]
    half = MEASURED_CYCLES // 2
    if abs(periods[half:].mean() / periods[:half].mean() - 1) > SETTLE_TOLERANCE:
        return None
    return 1 / periods.mean(), rises[MEASURED_CYCLES + 1]


def guided_start_held(fb, vref, bias):
    """Whether a guided operating point has FB on VREF and VREF where the fit had it."""
    return abs(fb - vref) < GUIDED_TOLERANCE and abs(vref - bias["vref"]) < GUIDED_TOLERANCE


def timing_resistor_pieces(netlist=ROOT / "spice" / "fc_iref.spice"):
    """(w, l) of each res_xhigh_po in the schematic of fc_iref.

    The drawn cell's extracted netlist names the pieces by a sized model with
    l= only, so the sizes come from the schematic that the layout is drawn from.
    """
    found = re.search(r"(?ims)^\.subckt\s+fc_iref\b.*?^\.ends", Path(netlist).read_text())
    if not found:
        raise BenchError(f"{netlist} holds no fc_iref")
    text = found[0]
    pieces = [(float(width), float(length)) for width, length in
              re.findall(r"(?im)^x\S*\s.*res_xhigh_po\s.*?\bw=([\d.]+)\s+l=([\d.]+)", text)]
    if not pieces:
        raise BenchError("fc_iref holds no res_xhigh_po")
    return pieces


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header, self.netlist = Path(header).read_text(), Path(netlist)
        self.count = 0
        self.lone_reference = None
        self.session = None
        self.card = None

    def _header(self, temp, vdd):
        text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", self.header)
        text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if temps != 1 or supplies != 1:
            raise BenchError("the signoff header lacks its .temp or .param vdd line")
        return self._reachable_sheet(text)

    def _reachable_sheet(self, text):
        """Point the header at a run-time copy of the resistor parameters that alterparam can reach.

        alterparam matches 'name=' with no space before the sign, and the kit
        writes 'name = ', so the copy differs from the kit's file in that one line.
        """
        found = re.findall(r"(?m)^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", text)
        if len(found) != 1:
            raise BenchError("the signoff header does not include exactly one resistor parameter file")
        factor = corner_factor(text)
        kit_text = Path(found[0]).read_text()
        sheet = kit_parameter(kit_text, "sw_sky130_fd_pr__res_xhigh_po_rs", factor)
        self.card = {"sheet": sheet, "head_scale": kit_parameter(kit_text, "sw_poly_head_res", factor),
                     "poly_cd": kit_parameter(fet_parameters(text), "sw_polycd", factor)}
        # a plain number, since alterparam also misses a value in braces
        copy_text = re.sub(r"(?m)^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=.*$",
                           f".param sw_sky130_fd_pr__res_xhigh_po_rs={sheet:g}", kit_text)
        copy = self.folder / "parameters_res.spice"
        copy.write_text(copy_text)
        return text.replace(found[0], str(copy))

    def _whole_circuit(self, vdd, code, stop, bias=None):
        """The top cell with its trim pins at code, a 200 fF load and a lone timing-resistor piece.

        With the settled bias of a block fit, EN is high from the start, the
        fit's voltages guide the operating point, and it holds the timing
        nodes, Q and the timing resistor's inner nodes, so the first ramp
        starts on a settled reference.
        """
        lone = timing_resistor_pieces()[0]
        bits = "\n".join(f"vbit{bit} bit{bit} 0 dc {vdd if code >> bit & 1 else 0:g}\nrt{bit} bit{bit} trim{bit} 1k"
                         for bit in range(6))
        if bias is None:
            enable = f"pwl(0 0 {ENABLE_TIME:g} 0 {ENABLE_TIME + 1e-9:g} {{vdd}})"
            # RUN, Q and the timing resistor held low for the EN-low operating point only
            hold = ".ic v(xdut.run)=0 v(xdut.q)=0 v(xdut.fb)=0 v(xdut.xiref.rsplit)=0 v(xdut.xiref.rx1)=0"
        else:
            enable = "{vdd}"
            hold = model_fit.guided_lines(bias, "xdut.") + "\n.ic v(xdut.ca)=0 v(xdut.cb)=0 v(xdut.q)=0"
        # A tighter truncation tolerance resolves the loop's edges. At the
        # default the period wandered by 0.2% from one cycle to the next at
        # -40 C and 1.62 V and read 0.47% high. At 2 it still wandered by
        # 0.23% at fast_hot, 27 C, 1.98 V and read 0.27% low; at 1 it holds
        # within 0.03% there and reads within 0.005% of a run at a 0.5 ns
        # largest step (doc/failures.rst).
        body = f""".include "{ROOT / 'spice' / 'feldspar_clock.spice'}"
.options klu trtol=1
vdd vdd 0 {{vdd}}
ven en_drive 0 {enable}
ren en_drive en 1k
{bits}
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk feldspar_clock
cload clk 0 200f
xlone lone 0 0 sky130_fd_pr__res_xhigh_po w={lone[0]:g} l={lone[1]:g}
ilone 0 lone 1u
.save v(clk) v(lone) v(xdut.fb) v(xdut.vref)
{hold}
.tran 1n {stop:g} 0 {STEP:g}
"""
        return body, lone

    def _start(self):
        if self.session is None:
            self.session = spice_session.Session(self.folder / "ngspice.log")
            init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
            if not init.is_file():
                raise BenchError(f"{init} is missing: ngspice needs the kit's compatibility settings")
            for line in init.read_text().splitlines():
                if line.strip():
                    self.session.command(line.strip())
        return self.session

    def load_deck(self, name, body, temp, vdd, correct=True):
        """Load a deck of the bench's cells into the session, with the card's coefficient restored at temp."""
        self.count += 1
        path = self.folder / f"{name}_{self.count:02d}_{temp:g}C_{vdd:g}V.sp"
        path.write_text(f"* {name}\n{self._header(temp, vdd)}\n.include \"{self.netlist}\"\n{body}\n.end\n")
        session = self._start()
        session.log.write(f"\n* {path.name}\n")
        session.load(path)
        if correct:
            session.command(f"alterparam sw_sky130_fd_pr__res_xhigh_po_rs = {corrected_sheet(self.card['sheet'], temp):.6f}")
            session.command("reset")
        return session

    def unload(self):
        self.session.unload()

    def transient(self, codes, temp, vdd, correct=True):
        """Settled frequency at each code in turn, in one transient from EN rising, and the lone resistor's check.

        Each code runs until SETTLE_CYCLES periods agree with the SETTLE_CYCLES
        before them, then the code changes through the trim pins' source
        resistance.
        """
        codes = list(codes)
        if not codes or not all(0 <= code < CODES for code in codes):
            raise BenchError(f"codes {codes} are not all in range")
        body, lone = self._whole_circuit(vdd, codes[0], ENABLE_TIME + LONGEST_SEGMENT * len(codes))
        session = self.load_deck("run" if correct else "run_raw", body, temp, vdd, correct)
        found, start, now = [], ENABLE_TIME, ENABLE_TIME
        for index, code in enumerate(codes):
            if index:
                for bit in range(6):
                    session.command(f"alter vbit{bit} dc={vdd if code >> bit & 1 else 0:g}")
                start = now = time[-1]
            result = None
            while result is None:
                now += CHECK_EVERY
                if now > start + LONGEST_SEGMENT:
                    raise BenchError(f"code {code} at {temp:g} C, {vdd:g} V did not settle within {LONGEST_SEGMENT * 1e6:g} us")
                session.run_until(now)
                time = session.vector("time")
                result = settled_frequency(time, session.vector("clk"), vdd, start)
            frequency, last_rise = result
            found.append((code, frequency))
            self._report(code, temp, vdd, correct, frequency, last_rise)
        self._lone(session, lone, temp, correct)
        return found

    def settled_run(self, code, temp, vdd, bias, expected):
        """Frequency at one code from a fixed-length run, or None where the guided start or the periods did not hold.

        With the settled bias the run starts from a guided operating point and
        lasts MEASURED_CYCLES periods after the first, at the expected
        frequency with a margin. Without it EN rises at ENABLE_TIME and the
        periods are read after START_ALLOWANCE. The run is never stopped and
        resumed, because each resumption moves the time steps and the period
        with them.
        """
        start = 0.0 if bias else ENABLE_TIME + START_ALLOWANCE
        stop = start + RUN_MARGIN * (MEASURED_CYCLES + 1.5) / expected
        body, lone = self._whole_circuit(vdd, code, stop, bias)
        session = self.load_deck("run", body, temp, vdd)
        session.command("run")
        held = not bias or guided_start_held(session.vector("v(xdut.fb)")[0], session.vector("v(xdut.vref)")[0], bias)
        result = settled_start_frequency(session.vector("time"), session.vector("clk"), vdd, start) if held else None
        if result is None:
            session.unload()
            print(f"# code {code} at {temp:g} C, {vdd:g} V, {'guided start' if bias else 'start from EN rising'}: "
                  f"{'the periods did not agree' if held else 'FB or VREF missed the fit'}", flush=True)
            return None
        self._report(code, temp, vdd, True, *result)
        self._lone(session, lone, temp, True)
        return result[0]

    def frequency(self, code, temp, vdd, correct=True, bias=None, expected=None):
        """Frequency at one code in a fixed-length run, from the settled bias where the fits gave one.

        A run whose guided start fails is repeated from EN rising. Without an
        expected frequency, or without the card's coefficient, the transient
        from EN rising stops once the clock has settled.
        """
        if not (correct and expected):
            return self.transient([code], temp, vdd, correct)[0][1]
        for guide in ([bias] if bias else []) + [None]:
            found = self.settled_run(code, temp, vdd, guide, expected)
            if found is not None:
                return found
        raise BenchError(f"code {code} at {temp:g} C, {vdd:g} V did not settle within its run")

    @staticmethod
    def _report(code, temp, vdd, correct, frequency, last_rise):
        print(f"# code {code} at {temp:g} C, {vdd:g} V{'' if correct else ', card coefficient not restored'}: "
              f"{frequency / 1e6:.5f} MHz, measured up to {last_rise * 1e6:.2f} us", flush=True)

    def _lone(self, session, lone, temp, correct):
        time, lone_volts = session.vector("time"), session.vector("lone")
        steady = (time >= 1e-6) & (time <= 2e-6)
        if steady.sum() < 2:
            raise BenchError("the lone resistor was not measured")
        resistance = float(lone_volts[steady].mean()) / 1e-6
        session.unload()
        if correct:
            self.check_lone(lone, resistance, temp)

    def check_lone(self, piece, simulated, temp):
        expected = card_resistance(*piece, self.card["sheet"], self.card["head_scale"], self.card["poly_cd"], temp)
        seeded = bool(os.environ.get("SIGNOFF_SEED"))
        if seeded and self.lone_reference is None:
            if temp != TRIM_TEMP:
                raise BenchError("a mismatch sample must read its lone resistor at the trim temperature first")
            self.lone_reference = (simulated, expected)
        deviation = lone_deviation(simulated, expected, self.lone_reference if seeded else None)
        print(f"# lone res_xhigh_po w={piece[0]:g} l={piece[1]:g} at {temp:g} C: {simulated:.1f} ohm, card {expected:.1f} ohm"
              + (", judged as a ratio to its own reading at 27 C" if seeded else ""))
        if abs(deviation) > LONE_TOLERANCE:
            raise BenchError(f"the restored res_xhigh_po is {100 * deviation:+.3f}% off the card at {temp:g} C")
        self.lone_error = 100 * deviation


def lone_deviation(simulated, expected, reference=None):
    """Relative error of the lone resistor against the card.

    Without a reference the reading is compared with the card's value. In a
    mismatch sample the lone resistor draws its own mismatch, so its reading is
    divided by its reading at the trim temperature, and the card's value by the
    card's value there: the check then judges the restored temperature
    coefficient alone.
    """
    if not (simulated > 0 and expected > 0):
        raise BenchError(f"a lone resistor reading of {simulated} ohm against {expected} ohm cannot be judged")
    if reference is None:
        return simulated / expected - 1
    reference_simulated, reference_expected = reference
    if not (reference_simulated > 0 and reference_expected > 0):
        raise BenchError("the lone resistor's reference reading cannot be judged")
    return (simulated / reference_simulated) / (expected / reference_expected) - 1


def predicted_code(runner):
    """Trim code that the model predicts at 27 C and 1.8 V, and its fit, from block fits in the runner's session."""
    fit = model_fit.Fit(TRIM_TEMP, TRIM_VDD)
    code, estimate, frequencies = model_fit.predict(model_fit.Fitter(runner), fit, model_fit.compiled_model(runner))
    print(f"model_code_estimate = {estimate:.2f}")
    print(f"model_freq_mhz = {frequencies[code] / 1e6:.6f}")
    print(f"vref_v = {fit.vref:.5f}")
    print(f"c_node_pf = {fit.c_node * 1e12:.5f}")
    print(f"t_d_ns = {fit.delays[code] * 1e9:.3f}")
    return code, fit, frequencies[code]


def moved_bias(runner, trim, code, temp, vdd):
    """Reference node voltages at temp and vdd from the dac fit at one code, and the frequency it leads one to expect."""
    fit = model_fit.Fit(temp, vdd)
    model_fit.Fitter(runner).dac(fit, [code])
    return fit.bias, 1 / (2 * (trim.c_node * fit.vref / fit.currents[code] + trim.delays[code]))


def neighbours(code):
    return [near for near in (code - 1, code, code + 1) if 0 <= near < CODES]


def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/trim_bench.py")
    parser.add_argument("bench", choices=("trim", "drift", "drift_uncorrected"))
    arguments = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        code, fit, expected = predicted_code(runner)
        print(f"code = {code}")
        if arguments.bench == "trim":
            # the current, and so roughly the frequency, goes as 72 + code
            found = {near: runner.frequency(near, TRIM_TEMP, TRIM_VDD, bias=fit.bias,
                                            expected=expected * (72 + near) / (72 + code))
                     for near in neighbours(code)}
            best = min(found, key=lambda near: abs(error_pct(found[near])))
            print(f"trimmed_freq_mhz = {found[code] / 1e6:.6f}")
            print(f"best_code = {best}")
            print(f"best_error_pct = {error_pct(found[best]):.4f}")
        elif arguments.bench == "drift":
            trimmed = runner.frequency(code, TRIM_TEMP, TRIM_VDD, bias=fit.bias, expected=expected)
            bias, moved_expected = moved_bias(runner, fit, code, corner["temp"], corner["vdd"])
            moved = runner.frequency(code, corner["temp"], corner["vdd"], bias=bias, expected=moved_expected)
            print(f"trimmed_freq_mhz = {trimmed / 1e6:.6f}")
            print(f"drift_pct = {100 * (moved / trimmed - 1):.4f}")
            print(f"lone_resistor_error_pct = {runner.lone_error:.4f}")
        else:
            raw_trimmed = runner.frequency(code, TRIM_TEMP, TRIM_VDD, correct=False)
            raw_moved = runner.frequency(code, corner["temp"], corner["vdd"], correct=False)
            print(f"drift_uncorrected_pct = {100 * (raw_moved / raw_trimmed - 1):.4f}")
    except (BenchError, model_fit.FitError, model_run.ModelError, spice_session.SpiceError, clock.MeasureError,
            KeyError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
