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

XHIGH_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)
GENERIC_MIN_WIDTH_UM = 2.0
GRID_UM = 0.005


@dataclass
class Piece:
    width: float
    segment_length: float
    segments: int


def xhigh_parts(width, length):
    """Body and head resistance (ohm) of one res_xhigh_po segment at its tnom."""
    leff = length - 0.0592
    weff = width - 0.056 + 2 * POLY_CD
    crowding = 0.0672 * max(0.69 - width, 0.0)
    body = XHIGH_SHEET * leff / (weff - crowding)
    head = 188.2 / (weff - crowding + 1.41) * HEAD_FACTOR
    return body, 2 * head


def generic_ohm(width, length):
    """Resistance (ohm) of one res_generic_po segment at its tnom."""
    return GENERIC_SHEET * length / (width - 1e6 * (POLY_CD * 4 - POLY_DW_UM * 1e-6))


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("target_ohm", type=float, help="total resistance at the null temperature")
    parser.add_argument("--xhigh-width", type=float, default=1.41)
    parser.add_argument("--generic-width", type=float, default=2.0)
    parser.add_argument("--max-segment", type=float, default=100.0, help="longest segment, um")
    parser.add_argument("--null-temp", type=float, default=27.0, help="temperature of zero slope, C")
    parser.add_argument("--netlist", action="store_true", help="also print the instance lines")
    args = parser.parse_args(argv)

    try:
        xhigh, generic = size(args.target_ohm, args.xhigh_width, args.generic_width,
                              args.max_segment, args.null_temp)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    body, heads = xhigh_parts(xhigh.width, xhigh.segment_length)
    xhigh_ohm = xhigh.segments * (body + heads)
    generic_total = generic.segments * generic_ohm(generic.width, generic.segment_length)
    print(f"xhigh_width_um = {xhigh.width:g}")
    print(f"xhigh_segment_length_um = {xhigh.segment_length:g}")
    print(f"xhigh_segments = {xhigh.segments}")
    print(f"generic_width_um = {generic.width:g}")
    print(f"generic_segment_length_um = {generic.segment_length:g}")
    print(f"generic_segments = {generic.segments}")
    print(f"generic_to_xhigh_ratio = {generic_total / xhigh_ohm:.4f}")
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
