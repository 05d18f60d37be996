import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Mos, device, hline, pin, place, png, rect, via, vline, write  # noqa: E402

STDCELL_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                           "gds", "sg13g2_stdcell.gds")

lib = gdstk.Library("arrpipe_cmfb")
top = lib.new_cell("cmfb")
kit = {c.name: c for c in gdstk.read_gds(STDCELL_GDS).cells}


def tap(kind, x0, y0, x1, y1):
    """A substrate or well tie PCell filling the box, with Metal1 over all of it."""
    cell = device(kind, w=f"{round(x1 - x0, 3)}u", l=f"{round(y1 - y0, 3)}u")
    place(top, cell, x0, y0)
    rect(top, "Metal1", x0, y0, x1, y1)


def pin_via(x, y, up="Metal2"):
    """A Via1 cut straight on a standard cell's pin, whose Metal1 is too close to others for a pad."""
    rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, "Metal2", x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    if up != "Metal2":
        via(top, x, y, "Metal2", up)


# ROWS (um)
Y_CHARGE, Y_SHARE, Y_PD = 4.8, 5.35, 5.9          # NMOS gate lines
Y_N = 10.9                                         # NMOS tops, at the junction
Y_BRIDGE, Y_VCM, Y_VBIAS, Y_CMFB = 11.35, 11.9, 12.45, 13.0
Y_P = 13.3                                         # PMOS bottoms, at the junction
Y_CHARGEB, Y_SHAREB, Y_PDB = 18.4, 18.95, 19.5     # PMOS gate lines
Y_NTAP = 20.2
Y_REFRESH, Y_SENSE = 22.6, 33.5                    # lower edges of the MIM plates
X_LEFT, X_RIGHT = -25.4, 11.0

# TRANSMISSION GATES
# Columns 2 um apart, P side on the left and its twin mirrored on the right. Each NMOS sits under
# its PMOS with the same strips, joined in Metal1 across the junction. Nets of the strips, left
# then right, and the gate lines of the NMOS and the PMOS:
columns = [
    (4.0, ("vcm", "outp"), "pd"),        # XN9/XP9 parking
    (2.0, ("outp", "botp"), "share"),    # XN5/XP5
    (2.0, ("botp", "vcm"), "charge"),    # XN1/XP1
    (1.0, ("vbias", "topp"), "charge"),  # XN3/XP3
    (1.0, ("topp", "cmfb"), "share"),    # XN7/XP7
    (1.0, ("cmfb", "vbias"), "pd"),      # XN11/XP11
    (1.0, ("cmfb", "topn"), "share"),    # XN8/XP8
    (1.0, ("topn", "vbias"), "charge"),  # XN4/XP4
    (2.0, ("vcm", "botn"), "charge"),    # XN2/XP2
    (2.0, ("botn", "outn"), "share"),    # XN6/XP6
    (4.0, ("outn", "vcm"), "pd"),        # XN10/XP10
]
N_LINE = {"charge": Y_CHARGE, "share": Y_SHARE, "pd": Y_PD}
P_LINE = {"charge": Y_CHARGEB, "share": Y_SHAREB, "pd": Y_PDB}
TRACK = {"vcm": Y_VCM, "vbias": Y_VBIAS, "cmfb": Y_CMFB}

rect(top, "NWell", -11.0, Y_P - 0.31, 11.0, Y_NTAP + 1.3)
rect(top, "pSD", -10.77, Y_P - 0.3, 10.77, Y_P + 4.3)
strips = []
for k, (w, nets, gate) in enumerate(columns):
    x = (k - 5) * 2.0
    n = Mos(top, "nmos", x - 0.59, Y_N - w, w, 0.5)
    p = Mos(top, "pmos", x - 0.59, Y_P, w, 0.5)
    for i, net in enumerate(nets):
        sx = n.strips[i]
        rect(top, "Metal1", sx - 0.08, Y_N - w, sx + 0.08, Y_P + w)
        strips.append((sx, net))
        if net in TRACK:
            via(top, sx, TRACK[net], "Metal1", "Metal2")
    bar = n.gate(0, side="bottom")
    y = (bar[1] + bar[3]) / 2
    via(top, x, y, "Metal1", "Metal3")
    vline(top, "Metal3", x, N_LINE[gate], y)
    via(top, x, N_LINE[gate], "Metal2", "Metal3")
    bar = p.gate(0, side="top")
    y = (bar[1] + bar[3]) / 2
    via(top, x, y, "Metal1", "Metal3")
    vline(top, "Metal3", x, y, P_LINE[gate])
    via(top, x, P_LINE[gate], "Metal2", "Metal3")

# bridges between neighbouring strips of one net
for (x0, a), (x1, b) in zip(strips, strips[1:]):
    if a == b and x1 - x0 < 1.5:
        hline(top, "Metal1", x0 - 0.08, x1 + 0.08, Y_BRIDGE)

hline(top, "Metal2", X_LEFT, 10.44, Y_VCM)
hline(top, "Metal2", -4.44, X_RIGHT, Y_VBIAS)
hline(top, "Metal2", -1.56, 1.56, Y_CMFB)
pin(top, "Metal2", "vcm", X_LEFT, Y_VCM - 0.15, X_LEFT + 0.5, Y_VCM + 0.15)
pin(top, "Metal2", "vbias", X_RIGHT - 0.5, Y_VBIAS - 0.15, X_RIGHT, Y_VBIAS + 0.15)

# SUPPLY
tap("ntap1", -10.6, Y_NTAP, 10.6, Y_NTAP + 1.0)
rect(top, "Metal1", X_LEFT, Y_NTAP - 0.1, 10.6, Y_NTAP + 1.1)
pin(top, "Metal1", "vdd", -4.0, Y_NTAP, 4.0, Y_NTAP + 1.0)
tap("ptap1", -12.88, -0.15, 10.6, 0.15)
rect(top, "Metal1", -12.88, -0.22, 10.6, 0.22)
pin(top, "Metal1", "vss", -4.0, -0.22, 4.0, 0.22)

# SWITCH CONTROL
# Kit cells in one row left of the switches, 0.96 um apart so that each output can turn down
# to the next input between the cells: XG1 (nor2) then XG2, XG3, XG4 and XG6 (inverters).
X_GATES = -24.4
GAP = 0.96
gates = [("XG1", "sg13g2_nor2_1", 1.92), ("XG2", "sg13g2_inv_1", 1.44), ("XG3", "sg13g2_inv_1", 1.44),
         ("XG4", "sg13g2_inv_1", 1.44), ("XG6", "sg13g2_inv_1", 1.44)]
origin = {}
x = X_GATES
for name, kind, width in gates:
    place(top, kit[kind], x, 0.0)
    origin[name] = x
    x += width + GAP
X_GATES_END = x - GAP
rect(top, "NWell", X_GATES - 0.24, 1.75, X_GATES_END + 0.24, 4.17)
rect(top, "Metal1", X_LEFT, 3.56, X_GATES_END, 4.0)              # VDD of the row
rect(top, "Metal1", X_GATES, -0.22, X_GATES_END, 0.22)
rect(top, "Metal1", X_LEFT, 3.56, X_LEFT + 0.4, Y_NTAP + 1.1)

Y_IN = 1.685                                                   # input pads of both kinds
g1, g2, g3, g4, g6 = (origin[n] for n in ("XG1", "XG2", "XG3", "XG4", "XG6"))

# p1 and pd into the nor2
pin_via(g1 + 0.515, Y_IN)
hline(top, "Metal2", X_LEFT, g1 + 0.515, Y_IN)
pin(top, "Metal2", "p1", X_LEFT, Y_IN - 0.15, X_LEFT + 0.5, Y_IN + 0.15)
pin_via(g1 + 1.41, Y_IN)
vline(top, "Metal2", g1 + 1.41, 0.9, Y_IN)

# chargeb to XG2 and up to the PMOS line, charge up to the NMOS line
pin_via(g1 + 1.41, 2.8, "Metal3")
hline(top, "Metal2", g1 + 1.41, g2 - GAP / 2, 2.8)
vline(top, "Metal2", g2 - GAP / 2, Y_IN, 2.8)
hline(top, "Metal2", g2 - GAP / 2, g2 + 0.47, Y_IN)
pin_via(g2 + 0.47, Y_IN)
RISER = {"chargeb": g1 + 1.41, "charge": g2 + 0.97, "shareb": g3 + 0.97, "share": g4 + 0.97,
         "pdb": g6 + 0.97, "pd": X_GATES_END + 0.7}
pin_via(g2 + 0.97, 2.9, "Metal3")

# p2 in, shareb to XG4 and up, share up
pin_via(g3 + 0.47, Y_IN, "Metal3")
vline(top, "Metal3", g3 + 0.47, 0.35, Y_IN)
via(top, g3 + 0.47, 0.35, "Metal2", "Metal3")
hline(top, "Metal2", X_LEFT, g3 + 0.47, 0.35)
pin(top, "Metal2", "p2", X_LEFT, 0.2, X_LEFT + 0.5, 0.5)
pin_via(g3 + 0.97, 2.8, "Metal3")
hline(top, "Metal2", g3 + 0.97, g4 - GAP / 2, 2.8)
vline(top, "Metal2", g4 - GAP / 2, Y_IN, 2.8)
hline(top, "Metal2", g4 - GAP / 2, g4 + 0.47, Y_IN)
pin_via(g4 + 0.47, Y_IN)
pin_via(g4 + 0.97, 2.9, "Metal3")

# pd to XG6 and on to the NMOS line, pdb up
pin_via(g6 + 0.47, Y_IN)
vline(top, "Metal2", g6 + 0.47, 0.9, Y_IN)
hline(top, "Metal2", X_LEFT, RISER["pd"], 0.9)
pin(top, "Metal2", "pd", X_LEFT, 0.75, X_LEFT + 0.5, 1.05)
via(top, RISER["pd"], 0.9, "Metal2", "Metal3")
pin_via(g6 + 0.97, 2.9, "Metal3")

for net, y0, y1 in (("chargeb", 2.8, Y_CHARGEB), ("charge", 2.9, Y_CHARGE), ("shareb", 2.8, Y_SHAREB),
                    ("share", 2.9, Y_SHARE), ("pdb", 2.9, Y_PDB), ("pd", 0.9, Y_PD)):
    vline(top, "Metal3", RISER[net], y0, y1)
    via(top, RISER[net], y1, "Metal2", "Metal3")

# gate lines, from their risers to the last switch
for net, y, end in (("charge", Y_CHARGE, 6.0), ("share", Y_SHARE, 8.0), ("pd", Y_PD, 10.0),
                   ("chargeb", Y_CHARGEB, 6.0), ("shareb", Y_SHAREB, 8.0), ("pdb", Y_PDB, 10.0)):
    hline(top, "Metal2", RISER[net], end, y)

# CAPACITORS
# Refresh pair below, sense pair above, each P plate mirrored by its N twin. Bottom plates
# (Metal5) and top plates (TopMetal1) come down to the switches on Metal4 columns.
X_CAP = 1.4                                                    # MIM inner edges at +-1.4
for s in (-1, 1):
    for y in (Y_REFRESH, Y_SENSE):
        cap = device("cmim", w="8.1u", l="8.1u")
        place(top, cap, -X_CAP - 8.1 if s < 0 else X_CAP, y)

    # refresh bottom plate (botp, botn)
    rect(top, "Metal5", s * 6.85, Y_REFRESH - 1.1, s * 7.15, Y_REFRESH - 0.6)
    via(top, s * 7.0, Y_REFRESH - 0.85, "Metal4", "Metal5")
    via(top, s * 7.0, Y_BRIDGE, "Metal1", "Metal4")
    vline(top, "Metal4", s * 7.0, Y_BRIDGE, Y_REFRESH - 0.85)

    # refresh top plate (topp, topn)
    rect(top, "TopMetal1", s * 3.82, Y_REFRESH - 2.0, s * 2.18, Y_REFRESH + 1.0)
    via(top, s * 3.0, Y_REFRESH - 1.2, "Metal4", "TopMetal1")
    via(top, s * 3.0, Y_BRIDGE, "Metal1", "Metal4")
    vline(top, "Metal4", s * 3.0, Y_BRIDGE, Y_REFRESH - 1.2)

    # sense bottom plate (outp, outn)
    rect(top, "Metal5", s * (X_CAP + 8.7), Y_SENSE - 0.6, s * 10.85, Y_SENSE - 0.1)
    via(top, s * 10.6, Y_SENSE - 0.35, "Metal4", "Metal5")
    via(top, s * 10.6, Y_BRIDGE, "Metal2", "Metal4")
    hline(top, "Metal2", min(s * 10.6, s * 9.0), max(s * 10.6, s * 9.0), Y_BRIDGE)
    via(top, s * 9.0, Y_BRIDGE, "Metal1", "Metal2")
    vline(top, "Metal4", s * 10.6, Y_BRIDGE, Y_SENSE - 0.35)
pin(top, "Metal4", "outp", -10.75, 15.0, -10.45, 16.0)
pin(top, "Metal4", "outn", 10.45, 15.0, 10.75, 16.0)

# sense top plates joined across the centre (cmfb)
rect(top, "TopMetal1", -X_CAP - 0.6, Y_SENSE + 3.2, X_CAP + 0.6, Y_SENSE + 4.9)
via(top, 0.0, Y_SENSE + 4.05, "Metal4", "TopMetal1")
via(top, 0.0, Y_CMFB, "Metal2", "Metal4")
vline(top, "Metal4", 0.0, Y_CMFB, Y_SENSE + 4.05)
pin(top, "Metal4", "cmfb", -0.15, 15.0, 0.15, 16.0)

# FLAT OUTPUT
# The kit's cells carry their own texts (pin names, sub!, well); they are dropped so that only
# the port labels name nets.
for child in top.dependencies(True):
    child.remove(*child.labels)
top.flatten()
write(lib, top, "build/gds/cmfb.gds")
png("build/gds/cmfb.gds", "doc/cmfb_layout.png", width=600)
