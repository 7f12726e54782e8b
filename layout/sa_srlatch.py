# sa_srlatch layout

import sys

from primitives import M1, M2, M3, TAP, Island, begin, box, cuts, hwire, label, pins, poly_contact, tap_bar, via, \
    vwire, write

cell = begin("sa_srlatch")


def column(gate, pad, low, high, y):
    """Poly from one row's gate to the other's, contacted at (pad, y) in the channel between them."""
    box("poly", gate - 0.075, low, gate + 0.075, high)
    box("poly", min(gate - 0.075, pad - 0.165), y - 0.165, max(gate + 0.075, pad + 0.165), y + 0.165)
    poly_contact(pad, y)


def join(y, xs):
    """A met2 bus at y with via1 down to met1 at each x."""
    hwire("met2", min(xs) - 0.16, max(xs) + 0.16, y, M2)
    for x in xs:
        cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def tie(xs, low, high):
    """Sources to a tap bar in li."""
    for x in xs:
        box("li", x - 0.085, low, x + 0.085, high)


# Floorplan
# Two tiers share one n-well. The lower tier holds only the input inverters, mirrored about x = 0.
# The upper tier holds the rest, PMOS below and NMOS above a channel of gate pads and met2 tracks,
# and the NMOS and PMOS of one input share a poly column. The n-tap between the tiers is VDD; the
# p-taps at the bottom and the top are VSS, joined by a ladder on the left edge.
LAT = 0.445          # S_B and R_B, under sa_core's LATN and LATP
INV = 0.665          # input inverter gates
EDGE = 4.5
LADDER = -4.23

# Upper tier columns: pd inverter (A), NOR qb (C, B), NOR q (F, G1, G2), driver (H).
# Each pad sits off its gate, away from a drain that crosses the channel.
# name: gate, pad, PMOS w, NMOS w
columns = {
    "A": (-2.665, -2.885, 0.42, 0.42), "C": (-1.665, -1.445, 1.5, 0.42), "B": (-INV, -0.885, 1.5, 1.0),
    "F": (INV, 0.885, 1.0, 0.84), "G1": (1.665, 1.665, 1.0, 0.42), "G2": (2.665, 2.445, 1.0, 0.42),
    "H": (3.665, 3.445, 2.0, 1.0),
}
west, east = columns["A"][0] - 0.365, columns["H"][0] + 0.365

# Place the inverter NMOS, then their PMOS
bottom_tap = 0.255
y = bottom_tap + TAP + 0.3
n1 = [Island(x - 0.365, y, 0.84, 0.15, ["top"], contacts=False) for x in (-INV, INV)]
pad1 = n1[0].y1 + 0.3
y = n1[0].y1 + 0.65
p1 = [Island(x - 0.365, y, 0.84, 0.15, ["bottom"], kind="p", hvt=True, contacts=False) for x in (-INV, INV)]
box("nsdm", n1[0].x0 - 0.125, n1[0].y0 - 0.125, n1[1].x1 + 0.125, n1[0].y1 + 0.125)
box("psdm", p1[0].x0 - 0.125, p1[0].y0 - 0.125, p1[1].x1 + 0.125, p1[0].y1 + 0.125)

# Bring S_B and R_B straight up to their gate pads
for sign, net in ((-1, "S_B"), (1, "R_B")):
    column(sign * INV, sign * LAT, n1[0].y1, p1[0].y0, pad1)
    via(sign * LAT, pad1, "met1", "met3")
    vwire("met3", sign * LAT, 0.0, pad1, M3)
    label(net, "met3", sign * LAT - M3 / 2, 0.0, sign * LAT + M3 / 2, 0.5)

# Join the set and rst drains, then start their risers
outputs = [n1[0].strips[0], n1[1].strips[1]]
riser_start = p1[0].y1 - 0.25
for x in outputs:
    vwire("met1", x, n1[0].y1 - 0.1, p1[0].y0 + 0.1, M1)
    via(x, riser_start, "met1", "met3")

# Tie VDD to the n-tap between the tiers
ntap = p1[0].y1 + 0.3
tap_bar(west, ntap, east, ntap + TAP, "n")
tie([p1[0].strips[1], p1[1].strips[0]], p1[0].y1 - 0.1, ntap + 0.1)
label("VDD", "met1", east, ntap + 0.015, EDGE, ntap + TAP - 0.015)

# Place the upper tier, PMOS tops and NMOS bottoms level with the channel
p2_top = ntap + TAP + 0.3 + 2.0
tracks = {"qb": p2_top + 0.4, "pd": p2_top + 0.84, "q": p2_top + 1.28}
pad2 = tracks["q"] + 0.47
n2_bottom = pad2 + 0.3
p2, n2 = {}, {}
for name, (gate, pad, wp, wn) in columns.items():
    p2[name] = Island(gate - 0.365, p2_top - wp, wp, 0.15, ["top"], kind="p", hvt=True, contacts=False)
    n2[name] = Island(gate - 0.365, n2_bottom, wn, 0.15, ["bottom"], contacts=False)
    column(gate, pad, p2_top, n2_bottom, pad2)
box("psdm", west - 0.125, ntap + TAP + 0.175, east + 0.125, p2_top + 0.125)
box("nsdm", west - 0.125, n2_bottom - 0.125, east + 0.125, n2_bottom + 1.125)
box("npc", columns["A"][1] - 0.185, pad2 - 0.185, columns["H"][1] + 0.185, pad2 + 0.185)

# Tie the sources
top_tap = n2_bottom + 1.0 + 0.3
tie([p2[name].strips[index] for name, index in (("A", 0), ("B", 1), ("F", 0), ("H", 0))], ntap + 0.1, p2_top)
tie([n2[name].strips[index] for name, index in (("A", 0), ("C", 1), ("B", 1), ("F", 0), ("G1", 1), ("G2", 0),
                                                  ("H", 0))], n2_bottom, top_tap + 0.1)

# Join the PMOS stack nodes: qb1 and q1 level with each other, q2 lower
join(p2_top - 0.3, [p2["C"].strips[1], p2["B"].strips[0]])
join(p2_top - 0.3, [p2["F"].strips[1], p2["G1"].strips[0]])
join(p2_top - 0.75, [p2["G1"].strips[1], p2["G2"].strips[0]])

# Join the NMOS drains of qb and of q
join(n2_bottom + 0.21, [n2["C"].strips[0], n2["B"].strips[0]])
join(n2_bottom + 0.21, [n2["F"].strips[1], n2["G1"].strips[0], n2["G2"].strips[1]])

# Run pd, qb, q and DOUT straight across the channel
drops = {"qb": [], "pd": [], "q": [], "PD_B": [], "DOUT": []}
for name, strip, net in (("A", 1, "pd"), ("C", 0, "qb"), ("G2", 1, "q"), ("H", 1, "DOUT")):
    x = p2[name].strips[strip]
    vwire("met1", x, p2_top - 0.3, n2_bottom + 0.3, M1)
    drops[net].append(x)

# Drop the gate pads to their tracks
for name, net in (("A", "PD_B"), ("C", "q"), ("G1", "qb"), ("G2", "pd"), ("H", "qb")):
    x = columns[name][1]
    drops[net].append(x)
    box("met1", x - 0.145, tracks.get(net, tracks["q"]) - 0.16, x + 0.145, pad2)

# Draw the tracks; PD_B and DOUT leave at either end of the q track's level
for net, level in tracks.items():
    join(level, drops[net])
for net, x, edge in (("PD_B", drops["PD_B"][0], -EDGE), ("DOUT", drops["DOUT"][0], EDGE)):
    cuts("via1", x - 0.075, tracks["q"] - 0.075, x + 0.075, tracks["q"] + 0.075)
    label(net, "met2", min(edge, x - 0.16), tracks["q"] - M2 / 2, max(edge, x + 0.16), tracks["q"] + M2 / 2)

# End the set and rst risers on the NOR gate pads
for x in outputs:
    vwire("met3", x, riser_start, pad2, M3)
    via(x, pad2, "met1", "met3")

# Tie VSS to the bottom and top p-taps and the ladder
tap_bar(LADDER - TAP / 2, bottom_tap, LADDER + TAP / 2, top_tap + TAP)
for level, right in ((bottom_tap, n1[1].x1), (top_tap, east)):
    tap_bar(LADDER - TAP / 2, level, right, level + TAP, inset=0.5)
tie([n1[0].strips[1], n1[1].strips[0]], bottom_tap + 0.1, n1[0].y1)
label("VSS", "met1", -EDGE, 4.0, LADDER + 0.13, 5.0)

# Draw the n-well over both PMOS rows
box("nwell", n1[0].x0 - 0.18, n1[0].y1 + 0.4, n1[1].x1 + 0.18, ntap)
box("nwell", west - 0.18, ntap - 0.18, east + 0.18, p2_top + 0.3)

# Write the GDS
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sa_srlatch.gds"
write(cell, path)
for net, shapes in pins(path).items():
    for layer, x0, y0, x1, y1 in shapes:
        print(f"  {net:6} {layer}  x {x0:.3f} to {x1:.3f}  y {y0:.3f} to {y1:.3f}")
