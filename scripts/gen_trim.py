#!/usr/bin/env python3
"""Types out spice/fc_trim.spice, the PG diode and its trimmed PMOS mirror."""

from pathlib import Path

UNIT_W = 1.0  # mirror unit, also the PG diode unit
UNIT_L = 8.0
SWITCH_W = 0.42  # least width, for the least junction on IOUT
SWITCH_L = 0.35  # shortest pfet_01v8_lvt
DIODE_UNITS = 104
FIXED_UNITS = 72
BITS = 6

LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def group_units():
    """Unit count of each output group, the fixed group first, then TRIM0 to TRIM5.

    The netlist and the drawn array both take their counts from here.
    """
    return {"f": FIXED_UNITS, **{f"b{bit}": 2 ** bit for bit in range(BITS)}}


def number(value):
    return f"{value:.4g}"


def device(name, drain, gate, source, body, model, width, length):
    area = number(width * 0.29)
    perimeter = number(2 * (width + 0.29))
    return (f"{name} {drain} {gate} {source} {body} {model} w={number(width)} l={number(length)} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def unit(name, gate, dump_gate):
    """One mirror unit with its own pair of switches, to IOUT or to VSS."""
    return [device(f"XMu{name}", f"d{name}", "PG", "VDD", "VDD", LVT, UNIT_W, UNIT_L),
            device(f"XMs{name}", "IOUT", gate, f"d{name}", "VDD", LVT, SWITCH_W, SWITCH_L),
            device(f"XMx{name}", "VSS", dump_gate, f"d{name}", "VDD", LVT, SWITCH_W, SWITCH_L)]


def netlist():
    counts = group_units()
    lines = [f".subckt fc_trim VDD VSS EN PG {' '.join(f'TRIM{bit}' for bit in range(BITS))} IOUT",
             "* Typed out by scripts/gen_trim.py; edit the script, not this file.",
             "* Every unit is its own instance so that each draws its own mismatch. The",
             "* fixed units get the same pair of switches as the trimmed ones, held to",
             "* IOUT by EN, so every unit sees the same drain voltage.",
             "",
             "* SWITCH GATE DRIVE",
             "* Minimum logic devices, because the gates are static while EN is high.",
             device("XMenp", "ENB", "EN", "VDD", "VDD", PFET, 0.84, 0.15),
             device("XMenn", "ENB", "EN", "VSS", "VSS", NFET, 0.42, 0.15)]
    for bit in range(BITS):
        lines += [f"* TRIM{bit} to IOUT (s{bit}b low) or to VSS (x{bit}b low)",
                  device(f"XMi{bit}p", f"t{bit}b", f"TRIM{bit}", "VDD", "VDD", PFET, 0.84, 0.15),
                  device(f"XMi{bit}n", f"t{bit}b", f"TRIM{bit}", "VSS", "VSS", NFET, 0.42, 0.15)]
        for gate, drive in ((f"s{bit}b", f"TRIM{bit}"), (f"x{bit}b", f"t{bit}b")):
            lines += [device(f"XM{gate}p1", gate, drive, "VDD", "VDD", PFET, 0.84, 0.15),
                      device(f"XM{gate}p2", gate, "EN", "VDD", "VDD", PFET, 0.84, 0.15),
                      device(f"XM{gate}n1", gate, drive, f"{gate}n", "VSS", NFET, 0.84, 0.15),
                      device(f"XM{gate}n2", f"{gate}n", "EN", "VSS", "VSS", NFET, 0.84, 0.15)]

    lines += ["", f"* PG DIODE ({DIODE_UNITS})",
              "* fc_iref's current I_R = VREF/R sets PG here, on the same unit as the",
              "* outputs, so k = (72 + code)/104 rests on matched neighbours in one array."]
    for index in range(DIODE_UNITS):
        lines.append(device(f"XMd{index}", "PG", "PG", "VDD", "VDD", LVT, UNIT_W, UNIT_L))

    lines += ["", "* MIRROR UNITS",
              f"* XMu is the PG unit (w={number(UNIT_W)} l={number(UNIT_L)}), the same device as the diode.",
              "* A unit that is not selected is steered to VSS by XMx rather than left to",
              "* float up to VDD. An off lvt switch with its source at VDD leaks up to",
              "* 0.9 uA at ff and 125 C, which would swamp the 60 nA unit. With the node",
              "* held low, both off switches see a negative VSG. The switch length is a",
              "* compromise between that leakage and the drop across the on switch.",
              "", f"* FIXED UNITS ({counts['f']})"]
    for index in range(counts["f"]):
        lines += unit(f"f{index}", "ENB", "VDD")

    for bit in range(BITS):
        lines += ["", f"* BIT {bit} ({counts[f'b{bit}']} units)"]
        for index in range(counts[f"b{bit}"]):
            lines += unit(f"b{bit}_{index}", f"s{bit}b", f"x{bit}b")

    lines += [".ends fc_trim"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("spice", "fc_trim.spice").write_text(netlist())
