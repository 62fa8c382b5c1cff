#!/usr/bin/env python3
"""One read column of blazerow on IHP SG13G2: 16 9T bit cells and the RBL precharge."""

import sys

import gdstk

# layers (sg13g2.lyp)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
VIA1 = (19, 0)
NWELL = (31, 0)

ROWS = 16
HEIGHT = 2.62

# column x of each part of the cell: access device A with the footer above it,
# NMOS latch strip N, PMOS latch strip P, access device B, read port R
X_STRAP = 0.17
X_A = 1.10
X_N = 1.90
X_Q = 2.36
X_P = 2.82
X_B = 3.74
X_R = 5.16
VSS_GAP = 1.0

# Metal2 tracks: RBL has VSS on both sides
TRACKS = {"WBL": X_A - 0.41, "VGND": X_A, "VDD": X_P, "WBLB": X_B,
          "VSS": X_R - VSS_GAP, "RBL": X_R, "VSS_RIGHT": X_R + VSS_GAP}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def contact(cell, x, y, pad=0.26):
    square(cell, CONT, x, y, 0.16)
    if pad:
        square(cell, METAL1, x, y, pad)


def via(cell, x, y):
    square(cell, VIA1, x, y, 0.19)
    square(cell, METAL1, x, y, 0.31)


def poly_contact(cell, x, y, pad=0.31):
    square(cell, POLY, x, y, 0.30)
    contact(cell, x, y, pad)


def strip(cell, x, width, y0, y1, contacts):
    """Vertical diffusion of one device width, widened to 0.30 at each contact."""
    rect(cell, ACTIV, x - width / 2, y0, x + width / 2, y1)
    for y in contacts:
        square(cell, ACTIV, x, y, 0.30)
        contact(cell, x, y)


def bitcell():
    cell = gdstk.Cell("bitcell")

    # diffusion
    strip(cell, X_A, 0.20, -0.15, 0.72, [0.0, 0.57])           # WBL, Q
    rect(cell, ACTIV, X_A - 0.15, 0.99, X_A + 0.15, 1.80)      # footer, W 0.3
    contact(cell, X_A, 1.14)                                   # SRC
    contact(cell, X_A, 1.65)                                   # VGND
    strip(cell, X_N, 0.20, 0.42, 2.02, [0.57, 1.14, 1.87])     # Q, SRC, QB
    strip(cell, X_P, 0.15, 0.42, 2.02, [0.57, 1.14, 1.87])     # Q, VDD, QB
    strip(cell, X_B, 0.20, 1.72, HEIGHT + 0.15, [1.87, HEIGHT])  # QB, WBLB
    strip(cell, X_R, 0.15, -0.15, HEIGHT + 0.15, [0.0, HEIGHT])  # VSS, RBL

    # substrate tie (VSS) and well tie (VDD), shared with the row below
    rect(cell, ACTIV, X_R + 0.50, -0.15, X_R + 0.95, 0.15)
    contact(cell, X_R + 0.725, 0.0)
    rect(cell, PSD, X_R + 0.40, -0.30, X_R + 1.05, 0.30)
    rect(cell, ACTIV, X_P - 0.22, -0.15, X_P + 0.22, 0.15)
    contact(cell, X_P, 0.0)

    # wells and implant
    rect(cell, NWELL, X_P - 0.46, -0.40, X_P + 0.46, HEIGHT)
    rect(cell, PSD, X_P - 0.375, 0.20, X_P + 0.375, HEIGHT)

    # write wordline: two gates joined by a poly strap at the left edge
    rect(cell, POLY, X_STRAP - 0.065, 0.22, X_A + 0.28, 0.35)
    rect(cell, POLY, X_STRAP - 0.065, 2.27, X_B + 0.28, 2.40)
    rect(cell, POLY, X_STRAP - 0.065, 0.22, X_STRAP + 0.065, 2.40)
    poly_contact(cell, X_STRAP, 0.68)

    # latch gates
    rect(cell, POLY, X_N - 0.28, 0.79, X_R, 0.92)              # QB: PD1, PU1 and on to RD
    poly_contact(cell, X_B, 0.855)
    rect(cell, POLY, X_N - 0.28, 1.36, X_P + 0.255, 1.49)      # Q: PD2, PU2
    poly_contact(cell, X_Q, 1.425, pad=None)                   # the Q strap covers it

    # footer gate
    rect(cell, POLY, X_A - 0.67, 1.33, X_A + 0.33, 1.46)
    poly_contact(cell, X_A - 0.52, 1.395)

    # read port: long RWL and QB gates
    rect(cell, POLY, X_R - 0.255, 1.40, X_R + 0.255, 2.40)
    poly_contact(cell, X_R + 0.295, 1.90)
    rect(cell, POLY, X_R - 0.255, 0.22, X_R + 0.255, 1.22)

    # Metal1: Q, QB and SRC nodes
    rect(cell, METAL1, X_A - 0.13, 0.49, X_P + 0.13, 0.65)
    rect(cell, METAL1, X_Q - 0.08, 0.49, X_Q + 0.08, 1.555)
    rect(cell, METAL1, X_N - 0.13, 1.79, X_B + 0.13, 1.95)
    rect(cell, METAL1, X_B - 0.08, 0.725, X_B + 0.08, 1.95)
    rect(cell, METAL1, X_A - 0.13, 1.06, X_N + 0.13, 1.22)

    # Metal1 to the Metal2 tracks
    rect(cell, METAL1, TRACKS["WBL"] - 0.155, -0.155, X_A + 0.13, 0.155)
    via(cell, TRACKS["WBL"], 0.0)
    via(cell, X_A, 1.65)
    via(cell, X_P, 1.14)
    via(cell, X_P, 0.0)
    via(cell, X_B, HEIGHT)
    via(cell, X_R, HEIGHT)
    rect(cell, METAL1, TRACKS["VSS"] - 0.155, -0.155, max(X_R + 0.88, TRACKS["VSS_RIGHT"] + 0.155), 0.155)
    via(cell, TRACKS["VSS"], 0.0)
    via(cell, TRACKS["VSS_RIGHT"], 0.0)
    return cell


# label points of the per-row ports, in cell coordinates
ROW_PORTS = {"RWL": (X_R + 0.295, 1.90), "WWL": (X_STRAP, 0.68), "FOOT": (X_A - 0.52, 1.395)}


def row_origin(row):
    """Rows go in mirrored pairs: odd rows share RBL contacts with the row below."""
    if row % 2 == 0:
        return (0, row * HEIGHT), False
    return (0, (row + 1) * HEIGHT), True


def to_top(row, point):
    (x0, y0), mirrored = row_origin(row)
    x, y = point
    return (x0 + x, y0 - y if mirrored else y0 + y)


def precharge(top, y_top):
    """PMOS from VDD to RBL, gate PRE_B, above the last row."""
    y = y_top + 1.20
    rect(top, ACTIV, X_R - 0.66, y - 0.25, X_R + 0.15, y + 0.25)
    contact(top, X_R - 0.51, y)
    contact(top, X_R, y)
    rect(top, POLY, X_R - 0.32, y - 0.43, X_R - 0.19, y + 0.50)
    poly_contact(top, X_R - 0.255, y + 0.50)
    rect(top, PSD, X_R - 0.84, y - 0.55, X_R + 0.33, y + 0.55)
    rect(top, NWELL, X_P - 0.46, y_top, X_P + 0.46, y + 0.56)
    rect(top, NWELL, X_P - 0.46, y - 0.56, X_R + 0.46, y + 0.56)
    rect(top, METAL1, X_P - 0.155, y - 0.155, X_R - 0.355, y + 0.155)
    via(top, X_P, y)
    via(top, X_R, y)
    return y


def column():
    library = gdstk.Library("blazerow", unit=1e-6, precision=1e-9)
    cell = bitcell()
    top = gdstk.Cell("column")
    library.add(cell, top)

    for row in range(ROWS):
        origin, mirrored = row_origin(row)
        top.add(gdstk.Reference(cell, origin, x_reflection=mirrored))

    y_top = ROWS * HEIGHT
    y_pre = precharge(top, y_top)

    # Metal2 tracks over the whole column
    for name, x in TRACKS.items():
        y1 = y_pre + 0.20 if name in ("VDD", "RBL") else y_top + 0.40
        rect(top, METAL2, x - 0.10, -0.40, x + 0.10, y1)

    # port labels
    for name, x in TRACKS.items():
        top.add(gdstk.Label(name.replace("_RIGHT", ""), (x, 1.0), layer=METAL2_TEXT[0],
                            texttype=METAL2_TEXT[1]))
    for row in range(ROWS):
        for name, point in ROW_PORTS.items():
            top.add(gdstk.Label(f"{name}{row}", to_top(row, point), layer=METAL1_TEXT[0],
                                texttype=METAL1_TEXT[1]))
    top.add(gdstk.Label("PRE_B", (X_R - 0.255, y_pre + 0.50), layer=METAL1_TEXT[0],
                        texttype=METAL1_TEXT[1]))
    return library


if __name__ == "__main__":
    column().write_gds(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
