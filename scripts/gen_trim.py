#!/usr/bin/env python3
"""Types out spice/fc_trim.spice, the PG diode and its trimmed PMOS mirror."""

from pathlib import Path

UNIT_W = 1.0  # mirror unit, also the PG diode unit
UNIT_L = 8.0
SWITCH_W = 0.42  # switch width per unit, the least width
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


def switches(group, gate, dump_gate):
    """One steering and one dump switch for a whole group, sized to its unit count."""
    width = group_units()[group] * SWITCH_W
    return [device(f"XMs{group}", "IOUT", gate, f"dg_{group}", "VDD", LVT, width, SWITCH_L),
            device(f"XMx{group}", "VSS", dump_gate, f"dg_{group}", "VDD", LVT, width, SWITCH_L)]


def netlist():
    counts = group_units()
    lines = [f".subckt fc_trim VDD VSS EN PG {' '.join(f'TRIM{bit}' for bit in range(BITS))} IOUT",
             "* Typed out by scripts/gen_trim.py; edit the script, not this file.",
             "* Every unit is its own instance so that each draws its own mismatch. The",
             "* units of a group share one drain node and one pair of switches, 0.42 um",
             "* wide per unit, so every unit carries the same current density through its",
             "* switch and sees the same drain voltage. The fixed group's pair is held to",
             "* IOUT by EN, like the trimmed ones.",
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
              "* A group that is not selected is steered to VSS by XMx rather than left to",
              "* float up to VDD. An off lvt switch with its source at VDD leaks up to",
              "* 0.9 uA per 0.42 um of width at ff and 125 C, which would swamp the 60 nA",
              "* units. With the node held low, both off switches see a negative VSG. The",
              "* switch length is a compromise between that leakage and the drop across",
              "* the on switch.",
              "", f"* FIXED UNITS ({counts['f']})"]
    for index in range(counts["f"]):
        lines.append(device(f"XMuf{index}", "dg_f", "PG", "VDD", "VDD", LVT, UNIT_W, UNIT_L))
    lines += switches("f", "ENB", "VDD")

    for bit in range(BITS):
        group = f"b{bit}"
        lines += ["", f"* BIT {bit} ({counts[group]} units)"]
        for index in range(counts[group]):
            lines.append(device(f"XMu{group}_{index}", f"dg_{group}", "PG", "VDD", "VDD", LVT, UNIT_W, UNIT_L))
        lines += switches(group, f"s{bit}b", f"x{bit}b")

    lines += [".ends fc_trim"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).resolve().parent.parent.joinpath("spice", "fc_trim.spice").write_text(netlist())
