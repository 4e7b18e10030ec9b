#!/usr/bin/env python3
"""Trim search and drift of the whole oscillator on transistors, run by signoff as command benches.

Until the phase-integrator model exists, the trim code comes from a secant
search on transistors: two runs fit 1/f = a/k + b in the mirror ratio k, the
fitted code is simulated, and the search steps by one code while that helps.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import clock  # noqa: E402

TARGET_HZ = 1.0e6
FIXED_UNITS = 72
DIODE_UNITS = 104
CODES = 64
FIT_CODES = (16, 48)
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
STOP = 12.5e-6  # s; code 16 at ss runs near 0.68 MHz, so the window holds four periods
WINDOW = 6.5e-6  # s
LONE_TOLERANCE = 1e-3

# RES_XHIGH_PO CARD
# Body and head of the kit's model card, typed in from its 2 kohm/sq poly
# resistor section, with the corner values of its parameter files.
SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_SCALE = {"typ": 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}
BODY_TC2 = 2.7e-6
HEAD_TC1, HEAD_TC2 = -4.3e-4, -1.3e-5
CARD_TNOM = 25.0


class BenchError(Exception):
    pass


def ratio(code):
    return (FIXED_UNITS + code) / DIODE_UNITS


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


def fit_code(points, target=TARGET_HZ):
    """Code, as a real number, where 1/f = a/k + b reaches the target, from two (code, f) points."""
    (code_one, freq_one), (code_two, freq_two) = points
    inverse_one, inverse_two = 1 / ratio(code_one), 1 / ratio(code_two)
    if freq_one <= 0 or freq_two <= 0 or inverse_one == inverse_two:
        raise BenchError(f"cannot fit codes {code_one} and {code_two} at {freq_one:g} and {freq_two:g} Hz")
    slope = (1 / freq_one - 1 / freq_two) / (inverse_one - inverse_two)
    offset = 1 / freq_one - slope * inverse_one
    if slope <= 0 or 1 / target <= offset:
        raise BenchError(f"frequency does not rise with code ({freq_one:g} Hz at {code_one}, {freq_two:g} Hz at {code_two})")
    return slope / (1 / target - offset) * DIODE_UNITS - FIXED_UNITS


def error_pct(frequency, target=TARGET_HZ):
    return 100 * (frequency / target - 1)


def timing_resistor_pieces(netlist):
    """(w, l) of each res_xhigh_po in fc_iref as simulated."""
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
    def __init__(self, folder, header, netlist, corner):
        self.folder, self.corner = Path(folder), corner
        self.header, self.netlist = Path(header).read_text(), Path(netlist)
        self.count = 0
        self.lone_reference = None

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
        if not re.search(r"(?m)^\.param\s+corner_factor\s*=\s*1\s*$", text) or \
                not re.search(r"(?m)^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", text):
            raise BenchError("the header's corner factor or process variation switch is not the one the copy assumes")
        kit_text = Path(found[0]).read_text()
        line = re.findall(r"(?m)^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([\d.]+)\+corner_factor\*(-?[\d.]+)\}.*$", kit_text)
        if len(line) != 1:
            raise BenchError(f"{found[0]} does not set the res_xhigh_po sheet resistance once, in the expected form")
        # a plain number, since alterparam also misses a value in braces
        sheet = float(line[0][0]) + float(line[0][1])
        copy_text = re.sub(r"(?m)^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=.*$",
                           f".param sw_sky130_fd_pr__res_xhigh_po_rs={sheet:g}", kit_text)
        copy = self.folder / "parameters_res.spice"
        copy.write_text(copy_text)
        return text.replace(found[0], str(copy))

    def frequency(self, code, temp, vdd, correct=True):
        """Settled frequency at one code, and the lone resistor's reading where corrected."""
        if not 0 <= code < CODES:
            raise BenchError(f"code {code} is out of range")
        self.count += 1
        name = f"run{self.count:02d}_code{code}_{temp:g}C_{vdd:g}V" + ("" if correct else "_raw")
        lone = timing_resistor_pieces(self.netlist)[0]
        sheet = SHEET[self.corner["res"]]
        bits = "\n".join(f"rt{bit} {'trim_hi' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in range(6))
        alter = (f"alterparam sw_sky130_fd_pr__res_xhigh_po_rs = {corrected_sheet(sheet, temp):.6f}\nreset\n"
                 if correct else "")
        deck = f"""* {name}
{self._header(temp, vdd)}
.include "{self.netlist}"
.include "{ROOT / 'spice' / 'feldspar_clock.spice'}"
vdd vdd 0 {{vdd}}
ven en_drive 0 pwl(0 0 200n 0 201n {{vdd}})
ren en_drive en 1k
vtrim_hi trim_hi 0 {{vdd}}
{bits}
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 clk feldspar_clock
cload clk 0 200f
xlone lone 0 0 sky130_fd_pr__res_xhigh_po w={lone[0]:g} l={lone[1]:g}
ilone 0 lone 1u
.save v(clk) v(lone) i(vdd)
* RUN, Q and the timing resistor held low for the EN-low operating point only
.ic v(xdut.run)=0 v(xdut.q)=0 v(xdut.fb)=0 v(xdut.xiref.xrx0.t1)=0 v(xdut.xiref.xrx0.t2)=0 v(xdut.xiref.rt1)=0
.tran 1n {STOP:g} 0 2n
.control
set num_threads=1
{alter}run
meas tran lone_volts avg v(lone) from=1u to=2u
wrdata {name}.dat v(clk) i(vdd)
.endc
.end
"""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = path.with_suffix(".log")
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=1800)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
            raise BenchError(f"ngspice failed on {path.name}; see {log}")
        found = re.search(r"(?m)^lone_volts\s*=\s*(\S+)", text)
        if not found:
            raise BenchError(f"{log}: the lone resistor was not measured")
        frequency = 1e6 * clock.oscillation(self.folder / f"{name}.dat", vdd, STOP - WINDOW)["freq_mhz"]
        resistance = float(found[1]) / 1e-6
        print(f"# code {code} at {temp:g} C, {vdd:g} V{'' if correct else ', card coefficient not restored'}: "
              f"{frequency / 1e6:.5f} MHz", flush=True)
        if correct:
            self.check_lone(lone, resistance, temp)
        return frequency

    def check_lone(self, piece, simulated, temp):
        expected = card_resistance(*piece, SHEET[self.corner["res"]], HEAD_SCALE[self.corner["res"]],
                                   POLY_CD[self.corner["process"]], temp)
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


def trim(runner, refine=True):
    """Trim at 27 C and 1.8 V: the fitted code, then single steps while they help.

    Returns the code, its frequency, every (code, frequency) run and the fitted code.
    """
    tried = {}

    def at(code):
        if code not in tried:
            tried[code] = runner.frequency(code, TRIM_TEMP, TRIM_VDD)
        return tried[code]

    estimate = fit_code([(code, at(code)) for code in FIT_CODES])
    code = min(max(round(estimate), 0), CODES - 1)
    while refine:
        error = abs(error_pct(at(code)))
        step = -1 if at(code) > TARGET_HZ else 1
        if not 0 <= code + step < CODES or abs(error_pct(at(code + step))) >= error:
            break
        code += step
    return code, at(code), tried, estimate


def corner_from_environment():
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                "res": os.environ.get("SIGNOFF_RES", "typ"), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/trim_bench.py")
    parser.add_argument("bench", choices=("trim", "drift"))
    arguments = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        runner = Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
        # The drift bench keeps the rounded fitted code, which is within one code
        # of the best; the trim bench steps to the best and judges its neighbours.
        code, trimmed, tried, estimate = trim(runner, refine=arguments.bench == "trim")
        print(f"fitted_code = {estimate:.2f}")
        print(f"code = {code}")
        if arguments.bench == "trim":
            neighbours = [tried.get(near) or runner.frequency(near, TRIM_TEMP, TRIM_VDD)
                          for near in (code - 1, code + 1) if 0 <= near < CODES]
            best = min([trimmed, *neighbours], key=lambda frequency: abs(error_pct(frequency)))
            print(f"trimmed_freq_mhz = {trimmed / 1e6:.6f}")
            print(f"best_error_pct = {error_pct(best):.4f}")
        else:
            moved = runner.frequency(code, corner["temp"], corner["vdd"])
            print(f"trimmed_freq_mhz = {trimmed / 1e6:.6f}")
            print(f"drift_pct = {100 * (moved / trimmed - 1):.4f}")
            print(f"lone_resistor_error_pct = {runner.lone_error:.4f}")
            # The uncorrected drift gates nothing, so mismatch samples skip it.
            if not os.environ.get("SIGNOFF_SEED"):
                raw_trimmed = runner.frequency(code, TRIM_TEMP, TRIM_VDD, correct=False)
                raw_moved = runner.frequency(code, corner["temp"], corner["vdd"], correct=False)
                print(f"drift_uncorrected_pct = {100 * (raw_moved / raw_trimmed - 1):.4f}")
    except (BenchError, clock.MeasureError, subprocess.TimeoutExpired, KeyError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
