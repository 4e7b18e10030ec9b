#!/usr/bin/env python3
"""Type out benches/idle_split.sp: the top cell with its own VDD source for every block, for the idle bench."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "feldspar_clock.spice"
OUTPUT = ROOT / "benches" / "idle_split.sp"


class SplitError(Exception):
    pass


def split_top(text):
    """The feldspar_clock subcircuit as idle_split, each instance on VDD fed through its own 0 V source."""
    found = re.search(r"(?ims)^\.subckt\s+feldspar_clock\b(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise SplitError("no feldspar_clock subcircuit")
    ports, body = found[1].split(), found[2]
    if not ports or ports[0] != "VDD":
        raise SplitError("feldspar_clock does not take VDD as its first port")
    sources, lines = [], []
    for line in body.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower().startswith("x") and "VDD" in words[1:-1]:
            block = words[0][1:]
            sources.append(f"v{block} VDD vdd_{block} 0")
            words = [words[0]] + [f"vdd_{block}" if word == "VDD" else word for word in words[1:-1]] + [words[-1]]
        elif "VDD" in words[1:]:
            raise SplitError(f"{words[0]} reaches VDD but is not an instance that can be split")
        lines.append(" ".join(words))
    if not sources:
        raise SplitError("feldspar_clock has no instance on VDD")
    return "\n".join([
        "* Typed out by scripts/gen_idle_split.py from spice/feldspar_clock.spice; edit the script, not this file.",
        f".subckt idle_split {' '.join(ports)}", *sources, *lines, ".ends idle_split", ""])


def main():
    try:
        OUTPUT.write_text(split_top(TOP.read_text()))
    except (SplitError, OSError) as error:
        print(f"gen_idle_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
