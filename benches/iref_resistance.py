#!/usr/bin/env python3
"""Timing resistor of the drawn fc_iref against the network that its schematic lists, at one corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from size_timing_resistor import netlist_network, network_netlist  # noqa: E402
from spice_session import ERROR  # noqa: E402

SCHEMATIC = ROOT / "spice" / "fc_iref.spice"
VOLTS = 0.6  # about VREF, where the loop holds FB

VALUE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


def reference_lines(text):
    """The schematic's segments as a network of its own, from fb_ref to ground."""
    network = netlist_network(text)
    return network_netlist(network, top="fb_ref", bottom="0", body="0", split="split_ref")


def deck(text, header, netlist):
    # EN high keeps the FB pull-down off, and PG at the FB voltage leaves no
    # drop across the pass device, so all the current from vfb is the resistor's.
    reference = "\n".join(reference_lines(text))
    return f"""* fc_iref timing resistor against its schematic network
.include "{header}"
.include "{netlist}"

* DRAWN CELL
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvg vg 0 0
vfb fb 0 {VOLTS}
vpg pg 0 {VOLTS}
xdut vdd 0 en vg fb pg fc_iref

* SCHEMATIC NETWORK
vref fb_ref 0 {VOLTS}
{reference}

* The res_xhigh_po bodies have false solutions far from the supply
.nodeset v(xdut.rsplit)={VOLTS / 2} v(xdut.rx1)={VOLTS / 4} v(split_ref)={VOLTS / 2}

.control
set num_threads=1
op
let drawn_ohm = {VOLTS} / -i(vfb)
let reference_ohm = {VOLTS} / -i(vref)
let drawn_split = v(xdut.rsplit)
let reference_split = v(split_ref)
print drawn_ohm reference_ohm drawn_split reference_split
.endc
.end
"""


def figures(log):
    """r_kohm, reference_kohm and ratio from the run's log; raises on a run that went wrong."""
    if found := [line for line in log.splitlines() if ERROR.search(line)]:
        raise BenchError(f"ngspice: {found[0].strip()}")
    values = {}
    for name, text in VALUE.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text}") from None
    wanted = ("drawn_ohm", "reference_ohm", "drawn_split", "reference_split")
    if missing := [name for name in wanted if name not in values]:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    drawn, reference = values["drawn_ohm"], values["reference_ohm"]
    if not (0 < drawn < 1e7 and 0 < reference < 1e7):
        raise BenchError(f"resistance out of reach: drawn {drawn:g}, reference {reference:g} ohm")
    for name in ("drawn_split", "reference_split"):
        if not 0 < values[name] < VOLTS:
            raise BenchError(f"{name} is {values[name]:g} V, off the resistor's own operating point")
    return {"r_kohm": drawn / 1e3, "reference_kohm": reference / 1e3, "ratio": drawn / reference}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / "iref_resistance.sp"
    path.write_text(deck(SCHEMATIC.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "iref_resistance.log").write_text(log)
    try:
        if run.returncode:
            raise BenchError(f"ngspice exited with {run.returncode}")
        found = figures(log)
    except BenchError as error:
        print(f"iref_resistance: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
