#!/usr/bin/env python3
"""Size the timing resistor of fc_iref from the SKY130 resistor model card.

The resistor is res_xhigh_po in series with res_generic_po, with lengths chosen
so that the slope of R(T) is zero at the null temperature. The equations are
those of the kit's model card, not an ngspice run, because ngspice drops the
temperature coefficient of the res_xhigh_po body.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

# MODEL CARD, NOMINAL RES CORNER
XHIGH_SHEET = 2000.0  # sw_sky130_fd_pr__res_xhigh_po_rs
HEAD_FACTOR = 1.0  # sw_poly_head_res
GENERIC_SHEET = 48.2  # sw_rp1
POLY_CD = 0.0  # sw_polycd
POLY_DW_UM = -0.056  # poly_dw

XHIGH_BODY_TC1 = -1.47e-3 - 5e-7 * XHIGH_SHEET
XHIGH_BODY_TC2 = 2.7e-6
XHIGH_HEAD_TC1 = -4.3e-4
XHIGH_HEAD_TC2 = -1.3e-5
XHIGH_TNOM = 25.0

GENERIC_TC1 = 8.916e-4  # tc1rsgpu
GENERIC_TC2 = 8.443e-7  # tc2rsgpu
GENERIC_TNOM = 27.0  # instance coefficients use the circuit tnom

# RES CORNERS
# Sheet resistances of the kit's res_high and res_low corners; the body
# coefficient of res_xhigh_po follows its sheet resistance.
@dataclass(frozen=True)
class Card:
    xhigh_sheet: float = XHIGH_SHEET
    generic_sheet: float = GENERIC_SHEET
    head_factor: float = HEAD_FACTOR

    @property
    def xhigh_body_tc1(self):
        return -1.47e-3 - 5e-7 * self.xhigh_sheet


NOMINAL = Card()
CORNER_CARDS = {"tt": NOMINAL, "slow_cold": Card(2300.0, 55.6, 1.125), "fast_hot": Card(1700.0, 42.1, 0.875)}

XHIGH_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
GENERIC_MIN_WIDTH_UM = 2.0
GRID_UM = 0.005


@dataclass
class Piece:
    width: float
    segment_length: float
    segments: int


def xhigh_parts(width, length, card=NOMINAL):
    """Body and head resistance (ohm) of one res_xhigh_po segment at its tnom."""
    leff = length - 0.0592
    weff = width - 0.056 + 2 * POLY_CD
    crowding = 0.0672 * max(0.69 - width, 0.0)
    body = card.xhigh_sheet * leff / (weff - crowding)
    head = 188.2 / (weff - crowding + 1.41) * card.head_factor
    return body, 2 * head


def generic_ohm(width, length, card=NOMINAL):
    """Resistance (ohm) of one res_generic_po segment at its tnom."""
    return card.generic_sheet * length / (width - 1e6 * (POLY_CD * 4 - POLY_DW_UM * 1e-6))


def factor(tc1, tc2, tnom, temp):
    delta = temp - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def slope(tc1, tc2, tnom, temp):
    return tc1 + 2 * tc2 * (temp - tnom)


def resistance(xhigh, generic, temp):
    """Total resistance (ohm) of the series pair at temp (C)."""
    body, heads = xhigh_parts(xhigh.width, xhigh.segment_length)
    total_xhigh = xhigh.segments * (
        body * factor(XHIGH_BODY_TC1, XHIGH_BODY_TC2, XHIGH_TNOM, temp)
        + heads * factor(XHIGH_HEAD_TC1, XHIGH_HEAD_TC2, XHIGH_TNOM, temp))
    total_generic = generic.segments * generic_ohm(generic.width, generic.segment_length) * factor(
        GENERIC_TC1, GENERIC_TC2, GENERIC_TNOM, temp)
    return total_xhigh + total_generic


def tempco(xhigh, generic, temp):
    """First-order temperature coefficient (1/K) of the series pair at temp."""
    body, heads = xhigh_parts(xhigh.width, xhigh.segment_length)
    derivative = xhigh.segments * (
        body * slope(XHIGH_BODY_TC1, XHIGH_BODY_TC2, XHIGH_TNOM, temp)
        + heads * slope(XHIGH_HEAD_TC1, XHIGH_HEAD_TC2, XHIGH_TNOM, temp))
    derivative += generic.segments * generic_ohm(generic.width, generic.segment_length) * slope(
        GENERIC_TC1, GENERIC_TC2, GENERIC_TNOM, temp)
    return derivative / resistance(xhigh, generic, temp)


# CURVATURE-CORRECTED NETWORK
# res_generic_po in series with a parallel pair of res_xhigh_po and
# res_generic_po. The parallel pair's conductance falls with temperature on
# one branch and rises on the other, so the pair bows downward, while the
# series generic bows upward: the three lengths set R, its slope and its
# curvature. A network with a series res_xhigh_po as well did no better at the
# res corners and needed a piece of under 4 um.

@dataclass
class Network:
    series_xhigh: Piece
    series_generic: Piece
    parallel_xhigh: Piece
    parallel_generic: Piece


def xhigh_ohm(piece, temp, card=NOMINAL):
    if piece is None:
        return 0.0
    body, heads = xhigh_parts(piece.width, piece.segment_length, card)
    return piece.segments * (body * factor(card.xhigh_body_tc1, XHIGH_BODY_TC2, XHIGH_TNOM, temp)
                             + heads * factor(XHIGH_HEAD_TC1, XHIGH_HEAD_TC2, XHIGH_TNOM, temp))


def generic_total(piece, temp, card=NOMINAL):
    return piece.segments * generic_ohm(piece.width, piece.segment_length, card) * factor(
        GENERIC_TC1, GENERIC_TC2, GENERIC_TNOM, temp)


def parallel_ohm(network, temp, card=NOMINAL):
    if network.parallel_xhigh is None:
        return 0.0
    first = xhigh_ohm(network.parallel_xhigh, temp, card)
    second = generic_total(network.parallel_generic, temp, card)
    return first * second / (first + second)


def network_resistance(network, temp, card=NOMINAL):
    """Series pieces plus the parallel pair (ohm) at temp (C)."""
    return (xhigh_ohm(network.series_xhigh, temp, card) + generic_total(network.series_generic, temp, card)
            + parallel_ohm(network, temp, card))


def _network(lengths, counts, xhigh_width, generic_width):
    series, parallel_xhigh, parallel_generic = lengths
    return Network(None, Piece(generic_width, series / counts[0], counts[0]),
                   Piece(xhigh_width, parallel_xhigh / counts[1] + 0.0592, counts[1]),
                   Piece(generic_width, parallel_generic / counts[2], counts[2]))


def size_network(target_ohm, cold_pct, hot_pct, xhigh_width=1.41, generic_width=2.0, max_segment_um=100.0,
                 trim_temp=27.0):
    """Network with R(trim_temp) = target_ohm that moves by cold_pct at -40 C and hot_pct at 125 C."""
    from scipy.optimize import least_squares

    if not (isinstance(target_ohm, (int, float)) and math.isfinite(target_ohm) and target_ohm > 0):
        raise ValueError(f"target resistance must be a positive number, got {target_ohm!r}")
    for name, value in (("cold change", cold_pct), ("hot change", hot_pct)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and abs(value) < 10):
            raise ValueError(f"{name} must be a percentage under 10, got {value!r}")
    if xhigh_width not in XHIGH_WIDTHS_UM:
        raise ValueError(f"res_xhigh_po width must be one of {XHIGH_WIDTHS_UM} um, got {xhigh_width}")
    if generic_width < GENERIC_MIN_WIDTH_UM:
        raise ValueError(f"res_generic_po must be at least {GENERIC_MIN_WIDTH_UM} um wide, got {generic_width}")

    def residuals(logs, counts):
        network = _network(np.exp(logs), counts, xhigh_width, generic_width)
        middle = network_resistance(network, trim_temp)
        return [middle / target_ohm - 1,
                network_resistance(network, -40.0) / middle - 1 - cold_pct / 100,
                network_resistance(network, 125.0) / middle - 1 - hot_pct / 100]

    counts = (1, 1, 1)
    start = np.log([1500.0, 150.0, 5000.0])
    for _ in range(20):
        found = least_squares(residuals, start, args=(counts,), xtol=1e-14, ftol=1e-14, gtol=1e-14)
        lengths = np.exp(found.x)
        new_counts = tuple(max(1, math.ceil(length / max_segment_um)) for length in lengths)
        start = found.x
        if new_counts == counts:
            break
        counts = new_counts
    if max(abs(value) for value in residuals(found.x, counts)) > 1e-6:
        raise ValueError(f"no network meets {cold_pct:+g}% at -40 C and {hot_pct:+g}% at 125 C")
    network = _network(lengths, counts, xhigh_width, generic_width)
    return Network(None, *(Piece(piece.width, snap(piece.segment_length), piece.segments)
                           for piece in (network.series_generic, network.parallel_xhigh, network.parallel_generic)))


def network_netlist(network, top="FB", bottom="VSS", body="VSS", split="rsplit"):
    """Instance lines from top to bottom: the series pieces, then the two branches of the parallel pair."""
    xhigh_segments = network.series_xhigh.segments if network.series_xhigh else 0
    series = xhigh_segments + network.series_generic.segments
    nodes = [top] + [f"rt{index}" for index in range(1, series)] + [split]
    lines = []
    for index in range(xhigh_segments):
        lines.append(f"XRX{index} {nodes[index]} {nodes[index + 1]} {body} sky130_fd_pr__res_xhigh_po "
                     f"w={network.series_xhigh.width:g} l={network.series_xhigh.segment_length:g}")
    for index in range(network.series_generic.segments):
        node = xhigh_segments + index
        lines.append(f"XRG{index} {nodes[node]} {nodes[node + 1]} sky130_fd_pr__res_generic_po "
                     f"w={network.series_generic.width:g} l={network.series_generic.segment_length:g}")
    for name, piece, model, tail, prefix in (
            ("XRPX", network.parallel_xhigh, "sky130_fd_pr__res_xhigh_po", f" {body}", "rx"),
            ("XRPG", network.parallel_generic, "sky130_fd_pr__res_generic_po", "", "rg")):
        branch = [split] + [f"{prefix}{index}" for index in range(1, piece.segments)] + [bottom]
        for index in range(piece.segments):
            lines.append(f"{name}{index} {branch[index]} {branch[index + 1]}{tail} {model} "
                         f"w={piece.width:g} l={piece.segment_length:g}")
    return lines


# FROM THE NETLIST AND THE DRIFT STACK

GROUP_NAMES = {"XRX": "series_xhigh", "XRG": "series_generic", "XRPX": "parallel_xhigh", "XRPG": "parallel_generic"}


def netlist_network(text):
    """The network of an fc_iref subcircuit, from its XRX, XRG, XRPX and XRPG segment lines."""
    import re

    found = re.search(r"(?ims)^\.subckt\s+fc_iref\b.*?^\.ends", text)
    if not found:
        raise ValueError("no fc_iref subcircuit")
    groups = {}
    for name, width, length in re.findall(r"(?im)^(XRPX|XRPG|XRX|XRG)\d+\s.*?\bw=([\d.]+)\s+l=([\d.]+)", found[0]):
        groups.setdefault(GROUP_NAMES[name.upper()], []).append((float(width), float(length)))
    pieces = {}
    for group, sizes in groups.items():
        if len(set(sizes)) != 1:
            raise ValueError(f"the {group} segments are not all one size")
        pieces[group] = Piece(sizes[0][0], sizes[0][1], len(sizes))
    if "series_generic" not in pieces or ("series_xhigh" not in pieces and "parallel_xhigh" not in pieces):
        raise ValueError("fc_iref has no series res_generic_po, or no res_xhigh_po")
    if ("parallel_xhigh" in pieces) != ("parallel_generic" in pieces):
        raise ValueError("fc_iref has one branch of a parallel pair only")
    return Network(pieces.get("series_xhigh"), pieces["series_generic"], pieces.get("parallel_xhigh"),
                   pieces.get("parallel_generic"))


def change_pct(network, temp, card, trim_temp=27.0):
    return 100 * (network_resistance(network, temp, card) / network_resistance(network, trim_temp, card) - 1)


def stack_targets(rows, baseline, network=None):
    """Changes of R at -40 and 125 C, at the nominal card, that centre the drift stack's points.

    Each row is a drift point of the stack made with the baseline network. Its
    drift without the resistor's own change is kept, the new network's change
    at that corner's card is put in its place, weighed by the ramp's share of
    the half period, and the target at each end sits midway between the
    highest and lowest point that results. With network, the new network's
    corner offsets from its nominal shape are used; without, the baseline's.
    """
    targets, spreads = {}, {}
    shape = network or baseline
    for temp in (-40.0, 125.0):
        levels = []
        for row in rows:
            if row["temp"] != temp:
                continue
            card = CORNER_CARDS[row["corner"]]
            share = 1 - 2e6 * row["t_d_trim_ns"] * 1e-9
            others = row["drift_pct"] + share * change_pct(baseline, temp, card)
            offset = change_pct(shape, temp, card) - change_pct(shape, temp, NOMINAL)
            levels.append(others / share - offset)
        if not levels:
            raise ValueError(f"the drift stack has no point at {temp:g} C")
        targets[temp] = (max(levels) + min(levels)) / 2
        spreads[temp] = (max(levels) - min(levels)) / 2
    return targets, spreads


def predicted_drift(rows, baseline, network):
    """Each stack point's drift with network in place of baseline."""
    found = []
    for row in rows:
        card = CORNER_CARDS[row["corner"]]
        share = 1 - 2e6 * row["t_d_trim_ns"] * 1e-9
        found.append(row["drift_pct"] + share * (change_pct(baseline, row["temp"], card)
                                                 - change_pct(network, row["temp"], card)))
    return found


def read_stack(path):
    import csv

    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    wanted = ("corner", "temp", "drift_pct", "t_d_trim_ns")
    if not rows or any(name not in rows[0] for name in wanted):
        raise ValueError(f"{path}: no rows, or not the columns {wanted}")
    try:
        return [{"corner": row["corner"], **{name: float(row[name]) for name in wanted[1:]}} for row in rows]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def size_from_stack(target_ohm, rows, baseline, rounds=4, **options):
    """Network whose nominal shape centres the stack, refined as its own corner offsets become known."""
    network = None
    for _ in range(rounds):
        targets, spreads = stack_targets(rows, baseline, network)
        network = size_network(target_ohm, targets[-40.0], targets[125.0], **options)
    return network, targets, spreads


def snap(length):
    return round(length / GRID_UM) * GRID_UM


def size(target_ohm, xhigh_width=1.41, generic_width=2.0, max_segment_um=100.0, null_temp=27.0):
    """Return (xhigh, generic) pieces for target_ohm at null_temp with zero slope there."""
    if not (isinstance(target_ohm, (int, float)) and math.isfinite(target_ohm) and target_ohm > 0):
        raise ValueError(f"target resistance must be a positive number, got {target_ohm!r}")
    if xhigh_width not in XHIGH_WIDTHS_UM:
        raise ValueError(f"res_xhigh_po width must be one of {XHIGH_WIDTHS_UM} um, got {xhigh_width}")
    if generic_width < GENERIC_MIN_WIDTH_UM:
        raise ValueError(f"res_generic_po must be at least {GENERIC_MIN_WIDTH_UM} um wide, got {generic_width}")
    if not max_segment_um > 1.0:
        raise ValueError(f"segment length limit must exceed 1 um, got {max_segment_um}")
    if not -40.0 <= null_temp <= 125.0:
        raise ValueError(f"null temperature must lie from -40 to 125 C, got {null_temp}")

    # Body and generic shares solved linearly, then the segment count refined
    body_slope = slope(XHIGH_BODY_TC1, XHIGH_BODY_TC2, XHIGH_TNOM, null_temp)
    head_slope = slope(XHIGH_HEAD_TC1, XHIGH_HEAD_TC2, XHIGH_TNOM, null_temp)
    generic_slope = slope(GENERIC_TC1, GENERIC_TC2, GENERIC_TNOM, null_temp)
    body_factor = factor(XHIGH_BODY_TC1, XHIGH_BODY_TC2, XHIGH_TNOM, null_temp)
    head_factor = factor(XHIGH_HEAD_TC1, XHIGH_HEAD_TC2, XHIGH_TNOM, null_temp)
    generic_factor = factor(GENERIC_TC1, GENERIC_TC2, GENERIC_TNOM, null_temp)

    xhigh_segments = 1
    generic_segments = 1
    for _ in range(20):
        _, heads = xhigh_parts(xhigh_width, 1.0)
        heads_total = xhigh_segments * heads
        # body * bf + generic * gf = target - heads * hf
        # body * bs + generic * gs = -heads * hs
        rhs_value = target_ohm - heads_total * head_factor
        rhs_slope = -heads_total * head_slope
        determinant = body_factor * generic_slope - generic_factor * body_slope
        body = (rhs_value * generic_slope - generic_factor * rhs_slope) / determinant
        generic = (body_factor * rhs_slope - rhs_value * body_slope) / determinant
        if body <= 0 or generic <= 0:
            raise ValueError("no positive split nulls the slope at this target")

        weff = xhigh_width - 0.056 + 2 * POLY_CD - 0.0672 * max(0.69 - xhigh_width, 0.0)
        xhigh_leff = body * weff / XHIGH_SHEET
        new_xhigh = max(1, math.ceil((xhigh_leff + 0.0592 * xhigh_segments) / max_segment_um))
        generic_length = generic / generic_ohm(generic_width, 1.0)
        new_generic = max(1, math.ceil(generic_length / max_segment_um))
        if (new_xhigh, new_generic) == (xhigh_segments, generic_segments):
            break
        xhigh_segments, generic_segments = new_xhigh, new_generic

    xhigh = Piece(xhigh_width, snap(xhigh_leff / xhigh_segments + 0.0592), xhigh_segments)
    generic_piece = Piece(generic_width, snap(generic_length / generic_segments), generic_segments)
    return xhigh, generic_piece


def netlist(xhigh, generic, top="FB", bottom="VSS", body="VSS"):
    """Series instance lines from top to bottom, for pasting into fc_iref."""
    nodes = [top] + [f"rt{i}" for i in range(1, xhigh.segments + generic.segments)] + [bottom]
    lines = []
    for i in range(xhigh.segments):
        lines.append(f"XRX{i} {nodes[i]} {nodes[i + 1]} {body} sky130_fd_pr__res_xhigh_po "
                     f"w={xhigh.width:g} l={xhigh.segment_length:g}")
    for i in range(generic.segments):
        k = xhigh.segments + i
        lines.append(f"XRG{i} {nodes[k]} {nodes[k + 1]} sky130_fd_pr__res_generic_po "
                     f"w={generic.width:g} l={generic.segment_length:g}")
    return lines


def print_network(args):
    """The network that centres the drift stack, with each point's drift as predicted."""
    from pathlib import Path

    rows = read_stack(args.stack)
    if Path(args.baseline).is_file():
        text = Path(args.baseline).read_text()
    else:
        import subprocess

        shown = subprocess.run(["git", "show", f"{args.baseline}:spice/fc_iref.spice"], capture_output=True, text=True)
        if shown.returncode != 0:
            raise ValueError(f"{args.baseline} is neither a file nor a commit with spice/fc_iref.spice")
        text = shown.stdout
    baseline = netlist_network(text)
    network, targets, spreads = size_from_stack(args.target_ohm, rows, baseline, xhigh_width=args.xhigh_width,
                                                generic_width=args.generic_width, max_segment_um=args.max_segment)
    for name, piece in vars(network).items():
        if piece:
            print(f"{name} = {piece.segments} x w={piece.width:g} l={piece.segment_length:g}")
    print(f"resistance_ohm = {network_resistance(network, 27.0):.1f}")
    for temp, label in ((-40.0, "cold"), (125.0, "hot")):
        print(f"target_{label}_pct = {targets[temp]:.3f}")
        print(f"spread_{label}_pct = {spreads[temp]:.3f}")
        for corner, card in CORNER_CARDS.items():
            print(f"change_{label}_{corner}_pct = {change_pct(network, temp, card):.3f}")
    predicted = predicted_drift(rows, baseline, network)
    print(f"predicted_drift_min_pct = {min(predicted):.3f}")
    print(f"predicted_drift_max_pct = {max(predicted):.3f}")
    if args.netlist:
        print("\n".join(network_netlist(network)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("target_ohm", type=float, help="total resistance at the null temperature")
    parser.add_argument("--xhigh-width", type=float, default=1.41)
    parser.add_argument("--generic-width", type=float, default=2.0)
    parser.add_argument("--max-segment", type=float, default=100.0, help="longest segment, um")
    parser.add_argument("--null-temp", type=float, default=27.0, help="temperature of zero slope, C")
    parser.add_argument("--stack", help="drift stack table; sizes the series and parallel network that centres it")
    parser.add_argument("--baseline", default="spice/fc_iref.spice",
                        help="fc_iref netlist that the stack ran with, or the commit that holds it")
    parser.add_argument("--netlist", action="store_true", help="also print the instance lines")
    args = parser.parse_args(argv)

    if args.stack:
        try:
            print_network(args)
        except (ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        return 0

    try:
        xhigh, generic = size(args.target_ohm, args.xhigh_width, args.generic_width,
                              args.max_segment, args.null_temp)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    body, heads = xhigh_parts(xhigh.width, xhigh.segment_length)
    xhigh_resistance = xhigh.segments * (body + heads)
    generic_resistance = generic.segments * generic_ohm(generic.width, generic.segment_length)
    print(f"xhigh_width_um = {xhigh.width:g}")
    print(f"xhigh_segment_length_um = {xhigh.segment_length:g}")
    print(f"xhigh_segments = {xhigh.segments}")
    print(f"generic_width_um = {generic.width:g}")
    print(f"generic_segment_length_um = {generic.segment_length:g}")
    print(f"generic_segments = {generic.segments}")
    print(f"generic_to_xhigh_ratio = {generic_resistance / xhigh_resistance:.4f}")
    print(f"resistance_ohm = {resistance(xhigh, generic, args.null_temp):.1f}")
    print(f"residual_tempco_ppm_per_k = {tempco(xhigh, generic, args.null_temp) * 1e6:.3f}")
    for name, temp in (("cold", -40.0), ("hot", 125.0)):
        change = resistance(xhigh, generic, temp) / resistance(xhigh, generic, args.null_temp) - 1
        print(f"change_{name}_pct = {change * 100:.3f}")
    if args.netlist:
        print("\n".join(netlist(xhigh, generic)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
