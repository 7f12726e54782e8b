# sa_precharge layout

import sys

from primitives import PAD, TAP, M1, M2, Island, begin, box, cuts, hwire, label, pins, poly_contact, tap_bar, via, \
    vwire, write

cell = begin("sa_precharge")

# Floorplan
# One row of hvt PMOS in an n-well: a two-finger pull-up under each bitline and the equalizer on the
# centre line, gates on PCH_N below the row, the n-tap above it. BL and BLB cross the block in met2
# at the x of sa_core's bitline pins. Everything is mirrored about x = 0 up to the pins on the right.
BIT = 4.6            # BL and BLB
EDGE = 7.4           # right edge, where PCH_N and VDD leave
TOP = 4.0
y0 = 1.0

# Place the pull-ups VDD BL VDD and the equalizer BL BLB
left = Island(-BIT - 0.585, y0, 2.0, 0.15, ["bottom"] * 2, kind="p", hvt=True, contacts=False)
equalizer = Island(-0.365, y0, 2.0, 0.15, ["bottom"], kind="p", hvt=True, contacts=False)
right = Island(BIT - 0.585, y0, 2.0, 0.15, ["bottom"] * 2, kind="p", hvt=True, contacts=False)

# Run the bitlines over the pull-up drains
for x in (-BIT, BIT):
    vwire("met2", x, 0.0, TOP, M2)
    cuts("via1", x - 0.075, y0 + 0.1, x + 0.075, left.y1 - 0.1)
label("BL", "met2", -BIT - M2 / 2, 0.0, -BIT + M2 / 2, 0.5)
label("BLB", "met2", BIT - M2 / 2, 0.0, BIT + M2 / 2, 0.5)

# Join the equalizer drains to the lines. The buses are 0.32 um tall, so via1 needs only 0.055 um
# of met2 at their inner ends and the two ends keep 0.18 um apart.
bus = y0 + 1.0
for x, line in ((equalizer.strips[0], -BIT), (equalizer.strips[1], BIT)):
    inner = x - 0.13 if x > 0 else x + 0.13
    box("met2", min(line, inner), bus - 0.16, max(line, inner), bus + 0.16)
    cuts("via1", x - 0.075, bus - 0.075, x + 0.075, bus + 0.075)

# Contact the gates on one met1 line, each pull-up's pair joined in poly
gate_y = y0 - PAD["p"]
for island in (left, right):
    box("poly", island.gates[0] - 0.075, gate_y - 0.165, island.gates[1] + 0.075, gate_y + 0.165)
for x in (-BIT, 0.0, BIT):
    poly_contact(x, gate_y)

# Bring PCH_N out on the right. The met1 line reaches as far on the left, so both lines see it alike.
pin_via = BIT + 1.2
hwire("met1", -pin_via - 0.145, pin_via + 0.145, gate_y, M1)
via(pin_via, gate_y, "met1", "met2")
label("PCH_N", "met2", pin_via - 0.16, gate_y - M2 / 2, EDGE, gate_y + M2 / 2)

# Tie the sources to the n-tap
tap_y = left.y1 + 0.3
tap_bar(left.x0, tap_y, right.x1, tap_y + TAP, "n")
for island in (left, right):
    for x in (island.strips[0], island.strips[2]):
        box("li", x - 0.085, island.y1 - 0.1, x + 0.085, tap_y + 0.1)
label("VDD", "met1", right.x1, tap_y + 0.015, EDGE, tap_y + TAP - 0.015)

# Draw the n-well
box("nwell", left.x0 - 0.18, gate_y - 0.3, right.x1 + 0.18, tap_y + TAP + 0.18)

# Write the GDS
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sa_precharge.gds"
write(cell, path)
for net, shapes in pins(path).items():
    for layer, x0, y0, x1, y1 in shapes:
        print(f"  {net:6} {layer}  x {x0:.3f} to {x1:.3f}  y {y0:.3f} to {y1:.3f}")
