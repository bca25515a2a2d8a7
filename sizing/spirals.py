#!/usr/bin/env python3
"""L from the modified Wheeler formula of Mohan, Hershenson, Boyd and Lee,
"Simple accurate expressions for planar spiral inductances" (IEEE Journal of
Solid-State Circuits, 1999), in its section on the modified Wheeler formula."""

import math
import os
import re
import sys
from pathlib import Path

MU0 = 4e-7 * math.pi
FREQUENCY = 915e6
Q = 6

# modified wheeler coefficients for a square spiral
K1 = 2.34
K2 = 2.75

# metal5 to substrate in magic's sky130 tech file
AREA_CAP = 6.32e-18
EDGE_CAP = 38.85e-18

SPIRALS = [
    # name, turns, track width um, spacing um, outer size um
    ("ls", 4, 22.5, 2.0, 329),
    ("ld", 8, 11, 2.0, 365),
]

# the locked corners' metal and temperature
CORNERS = [("tt", "nom", 27), ("ss_cold", "high", -40), ("ss_hot", "high", 85),
           ("ff_cold", "low", -40), ("ff_hot", "low", 85)]

# ngspice takes a resistor's temperature coefficients from tnom, 27 C. the kit's tref = 30
# is not a resistor model parameter of ngspice and is dropped with a warning
TNOM_C = 27.0


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("error: PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", "combined", "continuous", *parts)
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    return path


def kit_value(path, name, corner_factor=1.0):
    """A parameter of the kit's files, written as a number, {a+corner_factor*b} or a length in u."""
    match = re.search(rf"\b{name}\s*=\s*([^\s;]+)", path.read_text())
    if not match:
        sys.exit(f"error: {name} not found in {path}")
    text = match.group(1)
    number = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"
    shift = re.fullmatch(rf"\{{({number})\+corner_factor\*({number})\}}", text)
    if shift:
        return float(shift.group(1)) + corner_factor * float(shift.group(2))
    plain = re.fullmatch(rf"({number})(u?)", text)
    if not plain:
        sys.exit(f"error: cannot read {name} = {text} in {path}")
    return float(plain.group(1)) * (1e-6 if plain.group(2) else 1.0)


def spiral(turns, width, spacing, outer):
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        sys.exit(f"error: {turns} turns of {width} um do not fit in {outer} um")
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    inductance = K1 * MU0 * turns**2 * average * 1e-6 / (1 + K2 * fill)

    # centre line of the track, turn by turn
    length = 4 * turns * (outer - width) - 4 * (width + spacing) * turns * (turns - 1)
    return inner, length, inductance


def metal5(corner):
    """Sheet resistance and the width lost from each edge of sky130_fd_pr__res_generic_m5, in um."""
    parameters = kit_file(f"parameters_res_{corner}.spice")
    sheet = kit_value(parameters, "sw_sky130_fd_pr__res_generic_m5_rs")
    edge = -kit_value(parameters, "sw_m5_dw") / 2 - kit_value(kit_file("models_resistors.spice"), "m5_dw") / 2
    return sheet, edge * 1e6


def temperature_factor(temp_c):
    model = kit_file("models_resistors.spice")
    tc1 = kit_value(model, "tc1sky130_fd_pr__res_generic_m5")
    tc2 = kit_value(model, "tc2sky130_fd_pr__res_generic_m5")
    return 1 + tc1 * (temp_c - TNOM_C) + tc2 * (temp_c - TNOM_C) ** 2


def main():
    omega = 2 * math.pi * FREQUENCY
    sheet, edge = metal5("nom")
    rows, losses = [], []
    failed = False
    for name, turns, width, spacing, outer in SPIRALS:
        inner, length, inductance = spiral(turns, width, spacing, outer)
        r_dc = sheet * length / (width - 2 * edge)
        r_series = omega * inductance / Q

        # the series loss is a metal5 resistor of the track's width, long enough for q 6 at tt
        loss_length = r_series * (width - 2 * edge) / sheet

        # every edge is counted, with no credit for the shielding between turns
        c_area = AREA_CAP * length * width
        c_edge = EDGE_CAP * 2 * length
        c_shunt = c_area + c_edge

        # half the shunt capacitance sits on the far end, which is grounded in use
        resonance = 1 / (2 * math.pi * math.sqrt(inductance * c_shunt / 2))
        ok = r_dc < r_series
        failed |= not ok
        rows.append([
            name, f"{turns:g}", f"{width:g}", f"{spacing:g}", f"{outer:g}", f"{inner:.0f}",
            f"{length:.0f}", f"{inductance * 1e9:.2f}", f"{r_dc:.2f}", f"{r_series:.2f}",
            "yes" if ok else "NO", f"{loss_length:.0f}",
            f"{c_area * 1e15:.0f}", f"{c_edge * 1e15:.0f}", f"{c_shunt * 1e15:.0f}",
            f"{resonance / 1e9:.2f}",
        ])

        loss = [name]
        for _, res, temp_c in CORNERS:
            corner_sheet, corner_edge = metal5(res)
            ohm = corner_sheet * loss_length / (width - 2 * corner_edge) * temperature_factor(temp_c)
            loss += [f"{ohm:.3f}", f"{omega * inductance / ohm:.2f}"]
        losses.append(loss)

    header = [
        "spiral", "turns", "width_um", "spacing_um", "outer_um", "inner_um", "length_um",
        "l_nh", "rdc_ohm", "r_q6_ohm", "q6_possible", "loss_length_um",
        "c_area_ff", "c_edge_ff", "c_shunt_ff", "srf_ghz",
    ]
    print("# generated by sizing/spirals.py (make spirals)")
    print(f"# metal5 as sky130_fd_pr__res_generic_m5 of the kit's combined models: {sheet} ohm/sq and "
          f"{edge:.3f} um off each edge at nominal")
    print(f"# series r for q {Q} at {FREQUENCY / 1e6:g} MHz and {TNOM_C:g} C, q6_possible when rdc_ohm is below it")
    print_table(header, rows)
    print()
    print("# series resistance and q at 915 MHz of each locked corner's metal and temperature")
    print_table(["spiral"] + [f"{corner}_{what}" for corner, _, _ in CORNERS for what in ("ohm", "q")], losses)

    if failed:
        sys.exit("error: a spiral's dc resistance leaves no room for q 6")


def print_table(header, rows):
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    for row in [header] + rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))


if __name__ == "__main__":
    main()
