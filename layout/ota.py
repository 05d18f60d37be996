import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13 import Mos, device, hline, pin, place, png, rect, via, vline, write  # noqa: E402

lib = gdstk.Library("arrpipe_ota")
top = lib.new_cell("ota")


def tap(kind, x0, y0, x1, y1):
    """A substrate or well tie PCell filling the box, with Metal1 over all of it."""
    cell = device(kind, w=f"{round(x1 - x0, 3)}u", l=f"{round(y1 - y0, 3)}u")
    place(top, cell, x0, y0)
    rect(top, "Metal1", x0, y0, x1, y1)


def mirror(x, width):
    """Left edge of the twin of a device of `width` whose left edge is x."""
    return -(x + width)


# ROWS (um)
Y_RAIL_BOTTOM = 0.15     # vss rail 0.15 to 0.75
Y_BIAS = 1.6             # bias and switch NMOS
Y_RAIL_MID = 3.45        # vss rail 3.45 to 4.05
Y_LOAD = 4.55            # loads and output NMOS
Y_CASCODE = 6.95
Y_PAIR = 12.0            # input pair in its own well
Y_PMOS = 18.8
X_RAIL = 14.6            # vss rails stop short of the resistors and capacitors

# RAILS
for y in (Y_RAIL_BOTTOM, Y_RAIL_MID):
    tap("ptap1", -X_RAIL, y + 0.05, X_RAIL, y + 0.55)
    rect(top, "Metal1", -X_RAIL, y, X_RAIL, y + 0.6)
for s in (-1, 1):
    rect(top, "Metal1", s * X_RAIL, Y_RAIL_BOTTOM, s * (X_RAIL - 0.4), Y_RAIL_MID + 0.5)
pin(top, "Metal1", "vss", -4.0, Y_RAIL_BOTTOM, 4.0, Y_RAIL_BOTTOM + 0.6)

# PMOS ROW
# All PMOS mirror fingers are 2 um wide at L = 0.5 um, the width of the XPB reference.
WELL_TOP = Y_PMOS + 4.3
rect(top, "NWell", -27.0, Y_PMOS - 0.31, 27.0, WELL_TOP)
rect(top, "pSD", -26.81, Y_PMOS - 0.3, 26.81, Y_PMOS + 2.4)
tap("ntap1", -26.5, Y_PMOS + 3.0, 26.5, Y_PMOS + 4.0)
rect(top, "Metal1", -26.7, Y_PMOS + 2.3, 26.7, Y_PMOS + 4.1)
pin(top, "Metal1", "vdd", -4.0, Y_PMOS + 3.0, 4.0, Y_PMOS + 4.0)

Y_DRAIN = Y_PMOS + 1.0          # drain tracks over the PMOS row
Y_GATE = Y_PMOS - 0.45          # Metal1 gate bars
Y_IB = Y_PMOS - 1.05            # ib line under the gate bars


def ib_stub(x):
    via(top, x, Y_GATE, "Metal1", "Metal2")
    vline(top, "Metal2", x, Y_IB, Y_GATE)


hline(top, "Metal2", -25.0, 25.0, Y_IB)

# output current sources XP2 and XP3, a dummy finger at each end
for s in (-1, 1):
    x = -26.63 if s < 0 else mirror(-26.63, 14.38)
    p = Mos(top, "pmos", x, Y_PMOS, 32, 0.5, 16)
    p.extend(range(1, 16, 2), Y_PMOS + 2.4)
    p.extend([0, 16], Y_PMOS + 2.4)
    p.gate(0, side="top")
    p.gate(15, side="top")
    bar = p.gate(1, 14)
    for x_stub in (bar[0] + 2.0, (bar[0] + bar[2]) / 2, bar[2] - 2.0):
        ib_stub(x_stub)
    lo, hi = p.strap(range(2, 15, 2), Y_DRAIN)
    hline(top, "Metal2", lo, hi, Y_DRAIN)
    via(top, s * 14.16, Y_DRAIN, "Metal2", "Metal3")

# power-down inverter XPI and ib pull-up XPU
xpi = Mos(top, "pmos", -12.0, Y_PMOS, 0.5, 0.13)
xpu = Mos(top, "pmos", -10.0, Y_PMOS, 1.0, 0.13)
xpi.extend([0], Y_PMOS + 2.4)
xpu.extend([0], Y_PMOS + 2.4)
xpi.gate(0)
pdb_bar = xpu.gate(0)
via(top, -11.6, Y_GATE, "Metal1", "Metal3")                 # pd column
via(top, xpi.strips[1], Y_PMOS + 0.25, "Metal1", "Metal2")
hline(top, "Metal2", xpi.strips[1], -10.3, Y_PMOS + 0.25)
vline(top, "Metal2", -10.3, Y_GATE, Y_PMOS + 0.25)
hline(top, "Metal2", -10.3, (pdb_bar[0] + pdb_bar[2]) / 2, Y_GATE)
via(top, (pdb_bar[0] + pdb_bar[2]) / 2, Y_GATE, "Metal1", "Metal2")
via(top, -10.3, Y_GATE, "Metal2", "Metal3")                 # pdb column
via(top, xpu.strips[1], Y_PMOS + 0.65, "Metal1", "Metal2")
hline(top, "Metal2", xpu.strips[1], -8.8, Y_PMOS + 0.65)
vline(top, "Metal2", -8.8, Y_IB, Y_PMOS + 0.65)
via(top, -8.8, Y_IB, "Metal2", "Metal3")
pin(top, "Metal3", "ib", -8.95, WELL_TOP - 0.6, -8.65, WELL_TOP)
vline(top, "Metal3", -8.8, Y_IB, WELL_TOP)

# control pull-up XPX, in the gap right of XPR
# pdb crosses on Metal4 over the ib wire, which keeps it off the inputs, and climbs to the gate
# beside the control column.
xpx = Mos(top, "pmos", 10.4, Y_PMOS, 1.0, 0.13)
xpx.extend([0], Y_PMOS + 2.4)
bar = xpx.gate(0)
x_gate = (bar[0] + bar[2]) / 2
via(top, -10.3, Y_IB, "Metal3", "Metal4")
hline(top, "Metal4", -10.3, x_gate, Y_IB)
via(top, x_gate, Y_IB, "Metal3", "Metal4")
vline(top, "Metal3", x_gate, Y_IB, Y_GATE)
via(top, x_gate, Y_GATE, "Metal1", "Metal3")
via(top, xpx.strips[1], Y_PMOS + 0.25, "Metal1", "Metal2")
hline(top, "Metal2", xpx.strips[1], 11.43, Y_PMOS + 0.25)
via(top, 11.43, Y_PMOS + 0.25, "Metal2", "Metal3")
vline(top, "Metal3", 11.43, Y_GATE, Y_PMOS + 0.25)           # control

# bias mirror: XPC, XPN, XPF, XPB, XPT, XPD, XPR
for x in (-8.43, -6.55, 8.13):                               # XPC, XPN, XPR
    d = Mos(top, "pmos", x, Y_PMOS, 2, 0.5)
    d.extend([0], Y_PMOS + 2.4)
    bar = d.gate(0)
    ib_stub((bar[0] + bar[2]) / 2)
    via(top, d.strips[1], Y_DRAIN, "Metal1", "Metal3")

xpf = Mos(top, "pmos", -4.67, Y_PMOS, 6, 0.5, 3)
xpt = Mos(top, "pmos", 1.73, Y_PMOS, 6, 0.5, 3)
xpb = Mos(top, "pmos", -1.03, Y_PMOS, 4, 0.5, 2)
xpd = Mos(top, "pmos", 5.37, Y_PMOS, 4, 0.5, 2)
xpf.extend([0, 2], Y_PMOS + 2.4)
xpt.extend([1, 3], Y_PMOS + 2.4)
xpb.extend([0, 2], Y_PMOS + 2.4)
xpd.extend([0, 2], Y_PMOS + 2.4)
bar = xpf.gate(0, 2)
ib_stub((bar[0] + bar[2]) / 2)
xpb.gate(0, 1)
xpb.extend([1], Y_GATE)                                      # diode
ib_stub(0.0)
control_bar = xpt.gate(0, 2)
bar = xpd.gate(0, 1)
xpd.extend([1], Y_GATE)                                      # diode
rect(top, "Metal1", control_bar[2], Y_GATE - 0.15, bar[0], Y_GATE + 0.15)
lo, _ = xpf.strap([1, 3], Y_DRAIN)
_, hi = xpt.strap([0, 2], Y_DRAIN)
hline(top, "Metal2", lo, hi, Y_DRAIN)                        # tail
via(top, 0.0, Y_DRAIN, "Metal2", "Metal3")
via(top, 3.13, Y_GATE, "Metal1", "Metal4")                   # control
hline(top, "Metal4", 3.13, 11.43, Y_GATE)
via(top, 11.43, Y_GATE, "Metal3", "Metal4")

# INPUT PAIR
# Fingers D A A B B B B A A D: XI1 (A) and XI2 (B) share one centroid, and the dummies
# at both ends are shorted to tail. Source, bulk and dummies sit on the tail well.
pair = Mos(top, "pmos", -4.55, Y_PAIR, 42.5, 0.5, 10)
rect(top, "NWell", -6.31, Y_PAIR - 0.31, 6.31, Y_PAIR + 4.56)
for s in (-1, 1):
    tap("ntap1", -6.0 if s < 0 else 5.0, Y_PAIR, -5.0 if s < 0 else 6.0, Y_PAIR + 4.25)
Y_TAIL, Y_X1P, Y_X1N = Y_PAIR + 0.6, Y_PAIR + 1.8, Y_PAIR + 3.0
pair.strap([0, 1, 3, 5, 7, 9, 10], Y_TAIL)
hline(top, "Metal2", -5.5, 5.5, Y_TAIL)
via(top, -5.5, Y_TAIL, "Metal1", "Metal2")
via(top, 5.5, Y_TAIL, "Metal1", "Metal2")
via(top, 0.0, Y_TAIL, "Metal2", "Metal3")
vline(top, "Metal3", 0.0, Y_TAIL, Y_DRAIN)
pair.strap([2, 8], Y_X1P)
hline(top, "Metal2", -6.47, pair.strips[8], Y_X1P)
via(top, -6.47, Y_X1P, "Metal2", "Metal3")
pair.strap([4, 6], Y_X1N)
hline(top, "Metal2", pair.strips[4], 6.47, Y_X1N)
via(top, 6.47, Y_X1N, "Metal2", "Metal3")

a_left = pair.gate(1, 2)
a_right = pair.gate(7, 8)
rect(top, "Metal1", a_left[0], a_left[1], a_right[2], a_left[3])
Y_INP = (a_left[1] + a_left[3]) / 2
b_bar = pair.gate(3, 6, side="top")
Y_INN = (b_bar[1] + b_bar[3]) / 2
# inp climbs over the pair to run out level with inn, away from the x1p wire below the pair
via(top, -2.64, Y_INP, "Metal1", "Metal2")
hline(top, "Metal2", -4.9, -2.64, Y_INP)
via(top, -4.9, Y_INP, "Metal2", "Metal3")
vline(top, "Metal3", -4.9, Y_INP, Y_INN)
via(top, -4.9, Y_INN, "Metal2", "Metal3")
hline(top, "Metal2", -26.7, -4.9, Y_INN)
pin(top, "Metal2", "inp", -26.7, Y_INN - 0.15, -26.2, Y_INN + 0.15)
via(top, 1.0, Y_INN, "Metal1", "Metal2")
pin(top, "Metal2", "inn", 26.2, Y_INN - 0.15, 26.7, Y_INN + 0.15)
hline(top, "Metal2", 1.0, 26.7, Y_INN)
for finger, strip in ((0, 0), (9, 10)):
    head = pair.gate(finger, side="top")
    pair.extend([strip], head[3])
    rect(top, "Metal1", min(head[0], pair.strips[strip] - 0.08), head[1],
         max(head[2], pair.strips[strip] + 0.08), head[3])

# CASCODES XC1 AND XC2
Y_NCASC = Y_CASCODE + 3.45
for s in (-1, 1):
    c = Mos(top, "nmos", -7.5 if s < 0 else mirror(-7.5, 1.18), Y_CASCODE, 3, 0.5)
    source = 0 if s < 0 else 1
    bar = c.gate(0, side="top")
    rect(top, "Metal1", min(bar[0], s * 7.6), bar[1], max(bar[2], s * 7.6), bar[3])
    via(top, s * 6.47, Y_CASCODE + 1.5, "Metal1", "Metal3")
    via(top, c.strips[source], Y_CASCODE + 0.5, "Metal1", "Metal2")
    hline(top, "Metal2", min(c.strips[source], s * 8.3), max(c.strips[source], s * 8.3), Y_CASCODE + 0.5)
    via(top, s * 8.3, Y_CASCODE + 0.5, "Metal2", "Metal3")
    vline(top, "Metal3", s * 8.3, Y_LOAD + 0.35 if s < 0 else Y_LOAD + 0.9, Y_CASCODE + 0.5)
via(top, -7.4, Y_NCASC, "Metal1", "Metal3")
via(top, 7.4, Y_NCASC, "Metal1", "Metal2")
hline(top, "Metal2", -7.4, 7.4, Y_NCASC)
vline(top, "Metal3", -7.4, Y_BIAS + 0.15, Y_DRAIN)

# LOADS
# Fingers D L1 L2 L2 NB L1 L1 L2 D, each on its own active so that every finger, XNB's too,
# sees the same diffusion edges; L1 and L2 share the centroid of the XNB reference. The dummies
# are tied to vss on every terminal, because LVS drops only fully shorted devices.
Y_Y1P, Y_Y1N = Y_LOAD + 0.35, Y_LOAD + 0.9
pattern = ["D", "L1", "L2", "L2", "NB", "L1", "L1", "L2", "D"]
loads = []
for k, kind in enumerate(pattern):
    m = Mos(top, "nmos", -9.56 + 2.18 * k, Y_LOAD, 1.25, 1.0)
    loads.append(m)
    if kind == "D":
        m.extend([0, 1], Y_RAIL_MID + 0.5)
        continue
    drain = 1 if k < 4 else 0
    m.extend([1 - drain], Y_RAIL_MID + 0.5)
    if kind == "NB":
        m.extend([drain], Y_LOAD + 1.7)
    else:
        m.strap([drain], Y_Y1P if kind == "L1" else Y_Y1N)
for m, strip in ((loads[0], 1), (loads[-1], 0)):
    head = m.gate(0, side="top")
    m.extend([strip], head[3])
    x = m.strips[strip]
    rect(top, "Metal1", min(head[0], x - 0.08), head[1], max(head[2], x + 0.08), head[3])
first, last = loads[1].fingers[0], loads[-2].fingers[0]
rect(top, "GatPoly", first[0], Y_LOAD + 1.43, last[1], Y_LOAD + 1.85)
rect(top, "Metal1", first[0], Y_LOAD + 1.55, last[1], Y_LOAD + 1.85)
for m in loads[1:-1]:
    gx0, gx1 = m.fingers[0]
    c = (gx0 + gx1) / 2
    rect(top, "Cont", c - 0.08, Y_LOAD + 1.62, c + 0.08, Y_LOAD + 1.78)
hline(top, "Metal2", -8.3, loads[6].strips[0], Y_Y1P)
hline(top, "Metal2", loads[2].strips[1], 8.3, Y_Y1N)
via(top, -8.3, Y_Y1P, "Metal2", "Metal3")
via(top, 8.3, Y_Y1N, "Metal2", "Metal3")
via(top, -5.52, Y_LOAD + 1.7, "Metal1", "Metal3")           # nbias
vline(top, "Metal3", -5.52, Y_LOAD + 1.7, Y_DRAIN)

# OUTPUT STAGE XN2 AND XN3
Y_X1 = Y_LOAD + 6.45
for s in (-1, 1):
    n = Mos(top, "nmos", -14.31 if s < 0 else mirror(-14.31, 1.03), Y_LOAD, 6, 0.35)
    source = 1 if s < 0 else 0
    n.extend([source], Y_RAIL_MID + 0.5)
    bar = n.gate(0, side="top")
    via(top, (bar[0] + bar[2]) / 2, Y_X1, "Metal1", "Metal2")
    via(top, s * 14.16, Y_LOAD + 3.0, "Metal1", "Metal3")
    vline(top, "Metal3", s * 14.16, Y_LOAD + 1.45, Y_DRAIN)
    hline(top, "Metal2", min(s * 15.65, s * 6.47), max(s * 15.65, s * 6.47), Y_X1)
    via(top, s * 6.47, Y_X1, "Metal2", "Metal3")
    vline(top, "Metal3", s * 6.47, Y_BIAS + 0.15, Y_X1P if s < 0 else Y_X1N)
pin(top, "Metal3", "outp", -14.31, 14.0, -14.01, 15.0)
pin(top, "Metal3", "outn", 14.01, 14.0, 14.31, 15.0)

# ncasc and nbias run beside x1p on Metal3, so each gets a twin beside x1n to load both alike
via(top, 7.4, Y_NCASC, "Metal2", "Metal3")
vline(top, "Metal3", 7.4, Y_BIAS + 0.15, Y_DRAIN)
via(top, 5.52, Y_LOAD + 1.7, "Metal1", "Metal3")
vline(top, "Metal3", 5.52, Y_LOAD + 1.7, Y_DRAIN)

# BIAS AND SWITCH ROW
Y_X1SW = Y_BIAS + 0.15
Y_PD = Y_BIAS + 0.95
xni = Mos(top, "nmos", -10.96, Y_BIAS, 0.5, 0.13)
xnc = Mos(top, "nmos", -9.93, Y_BIAS, 0.3, 2.0)
xdp = Mos(top, "nmos", -6.62, Y_BIAS, 0.5, 0.13)
xrs = Mos(top, "nmos", -0.59, Y_BIAS, 1.0, 0.5)
xdn = Mos(top, "nmos", 5.81, Y_BIAS, 0.5, 0.13)
xnr = Mos(top, "nmos", 7.63, Y_BIAS, 0.5, 1.0)
xnx = Mos(top, "nmos", 9.9, Y_BIAS, 1.0, 1.0, 2)

for m, source in ((xni, 0), (xnc, 0), (xdp, 1), (xdn, 0), (xnr, 0)):
    m.extend([source], Y_RAIL_BOTTOM + 0.5)
xnx.extend([0, 2], Y_RAIL_MID + 0.1)

bar = xni.gate(0, side="top")
rect(top, "Metal1", -11.75, bar[1], bar[2], bar[3])
via(top, -11.6, Y_PD, "Metal1", "Metal3")
vline(top, "Metal3", -11.6, 0.0, Y_GATE)
pin(top, "Metal3", "pd", -11.75, 0.0, -11.45, 0.5)
via(top, -10.3, Y_X1SW + 0.1, "Metal1", "Metal3")
vline(top, "Metal3", -10.3, Y_X1SW + 0.1, Y_GATE)

for m, diode in ((xnc, 1), (xnr, 1)):
    bar = m.gate(0, side="top")
    x = m.strips[diode]
    rect(top, "Metal1", min(bar[0], x - 0.08), bar[1], max(bar[2], x + 0.08), bar[3])
    m.extend([diode], bar[3])
via(top, -7.4, Y_X1SW, "Metal1", "Metal3")
via(top, 9.16, Y_X1SW + 0.1, "Metal1", "Metal3")
vline(top, "Metal3", 9.16, 0.0, Y_DRAIN)                    # vbias
pin(top, "Metal3", "vbias", 9.01, 0.0, 9.31, 0.5)

for m in (xdp, xdn):
    bar = m.gate(0, side="top")
    via(top, (bar[0] + bar[2]) / 2, Y_PD, "Metal1", "Metal2")
hline(top, "Metal2", -11.6, 6.215, Y_PD, width=0.26)
via(top, -6.47, Y_X1SW, "Metal1", "Metal3")
via(top, 6.47, Y_X1SW, "Metal1", "Metal3")
xrs.strap([0, 1], Y_X1SW)
hline(top, "Metal2", -6.47, xrs.strips[0], Y_X1SW)
hline(top, "Metal2", xrs.strips[1], 6.47, Y_X1SW)
bar = xrs.gate(0, side="top")
via(top, 0.0, (bar[1] + bar[3]) / 2, "Metal1", "Metal3")
vline(top, "Metal3", 0.0, 0.0, (bar[1] + bar[3]) / 2)
pin(top, "Metal3", "rst", -0.15, 0.0, 0.15, 0.5)

bar = xnx.gate(0, 1)
via(top, 12.4, (bar[1] + bar[3]) / 2, "Metal1", "Metal3")
vline(top, "Metal3", 12.4, 0.0, (bar[1] + bar[3]) / 2)
pin(top, "Metal3", "cmfb", 12.25, 0.0, 12.55, 0.5)
via(top, 11.43, Y_X1SW + 0.1, "Metal1", "Metal3")
vline(top, "Metal3", 11.43, Y_X1SW + 0.1, Y_GATE)           # control

# MILLER COMPENSATION
# The zero resistor runs beside its capacitor; the top plate (TopMetal1) goes to the output
# column and the bottom plate (Metal5) to the resistor's lower head.
for s in (-1, 1):
    r = device("rppd", w="0.5u", l="9.3u")
    place(top, r, -15.9 if s < 0 else 15.4, 1.42)
    via(top, s * 15.65, Y_X1, "Metal1", "Metal2")
    cap = device("cmim", w="8.5u", l="8.5u")
    place(top, cap, -26.1 if s < 0 else 17.6, 1.5)
    via(top, s * 15.65, 1.14, "Metal1", "Metal5")
    rect(top, "Metal5", s * 17.0, 0.94, s * 15.45, 1.34)
    rect(top, "TopMetal1", s * 18.5, 5.2, s * 13.3, 6.84)
    via(top, s * 14.16, 6.02, "Metal3", "TopMetal1")

# FLAT OUTPUT
# The kit's PCells carry their own texts (device names, sub!, well); they are dropped so that
# only the port labels name nets.
for child in top.dependencies(True):
    child.remove(*child.labels)
top.flatten()
write(lib, top, "build/gds/ota.gds")
png("build/gds/ota.gds", "doc/ota_layout.png", width=600)
