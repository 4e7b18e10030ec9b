#!/usr/bin/env python3
"""Phase-integrator model against the whole circuit on transistors, run by signoff as a command bench."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import clock  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402
import spice_session  # noqa: E402
import trim_bench  # noqa: E402

CODE = 32  # mid-scale, as the osc bench


def print_fit(fit, code):
    print(f"vref_v = {fit.vref:.5f}")
    print(f"current_ua = {fit.currents[code] * 1e6:.5f}")
    print(f"c_node_pf = {fit.c_node * 1e12:.5f}")
    print(f"t_d_ns = {fit.delays[code] * 1e9:.3f}")
    print(f"next_ramp_delay_ns = {fit.next_ramp_delays[code] * 1e9:.3f}")


def main():
    try:
        corner = trim_bench.corner_from_environment()
        runner = trim_bench.Runner(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        fitter = model_fit.Fitter(runner)
        fit = model_fit.Fit(corner["temp"], corner["vdd"])
        fitter.dac(fit, [CODE])
        fitter.node(fit)
        fitter.delay(fit, CODE)
        print_fit(fit, CODE)
        model = model_fit.compiled_model(runner)(fit, CODE)
        print(f"equation_freq_mhz = {fit.frequency(CODE) / 1e6:.6f}")
        print(f"model_freq_mhz = {model / 1e6:.6f}")
        transistors = runner.frequency(CODE, corner["temp"], corner["vdd"], bias=fit.bias, expected=model)
        print(f"transistor_freq_mhz = {transistors / 1e6:.6f}")
        print(f"error_pct = {100 * (model / transistors - 1):.4f}")
    except (model_fit.FitError, model_run.ModelError, trim_bench.BenchError, spice_session.SpiceError,
            clock.MeasureError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
