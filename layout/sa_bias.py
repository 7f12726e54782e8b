# sa_bias layout

import sys

from primitives import (PAD, Island, begin, box, cuts, gate_via, hwire, label, mim, pins, poly_contact, resistor,
                        tap_bar, via, vwire, write)

cell = begin("sa_bias")

# Floorplan
# The level-shift resistor lies across the bottom in horizontal strips, with both ends on the left, where the
# VBN and VBC trunks rise. One row of devices sits above it on a p-tap rung: the LVT diode, the tail replicas,
# the footer replica, the clamps and the switch in its n-well. The MIM capacitor covers the resistor and the
# VBN and VBC devices only, so no PD, PD_B or IREF wire runs under its bottom plate.
EDGE = 7.4
RAIL = 0.3           # VSS rail on the left edge, in met1
VBC_X, VBN_X = -6.6, -6.05
DROP_X = -4.0        # VBC from the top plate down to met2

# Resistor: four 9.9 um strips in series between two dummies. Every strip brings its own two heads, so the
# extracted resistor is higher than the schematic's single 39.6 um line, which LVS still matches.
STRIP, WIDTH, PITCH = 9.9, 0.35, 0.83
LEFT = -6.85
RIGHT = LEFT + STRIP + 4.16
ROWS = [0.575 + index * PITCH for index in range(6)]

# Device row and the tracks above it
RUNG = 5.38
Y0 = 6.3
Y1 = Y0 + 2.0
PAD_Y = Y1 + PAD["n"]
PD_B_Y = PAD_Y + 0.5
PD_Y = PAD_Y + 1.0
HEIGHT = PD_Y + 0.4

# Draw the strips, dummies on the outer rows
for y in ROWS:
    _, right_head = resistor(LEFT, y, STRIP, WIDTH, horizontal=True)
box("rpm", LEFT - 0.2, ROWS[0] - WIDTH / 2 - 0.29, RIGHT + 0.2, ROWS[-1] + WIDTH / 2 + 0.29)
box("psdm", LEFT - 0.3, 0.0, RIGHT + 0.3, RUNG)

# Join the strips at their heads, VBN on row 1 and VBC on row 4
vwire("met1", right_head, ROWS[1], ROWS[2], 0.25)
vwire("met1", LEFT + 1.6, ROWS[2], ROWS[3], 0.25)
vwire("met1", right_head, ROWS[3], ROWS[4], 0.25)
for y in (ROWS[0], ROWS[-1]):
    hwire("met1", -EDGE, RIGHT - 0.03, y, 0.25)

# Run the VSS rail and the p-tap rung
box("met1", -EDGE, ROWS[0] - 0.125, -EDGE + RAIL, RUNG + 0.29)
tap_bar(-EDGE + 0.125, RUNG, 4.0, RUNG + 0.29)

# Place the devices. The tail replicas copy the core's tail row: cascode gate contacted above, tail gate below
# and a dummy at each end.
diode = Island(-5.85, Y0, 2.0, 0.5, ["top"] * 4, lvt=True)
tail = Island(-2.0, Y0, 2.0, 0.5, ["bottom", "top", "bottom", "bottom"])
footer = Island(1.85, Y1 - 0.8, 0.8, 0.15, ["top"])
clamps = Island(2.95, Y1 - 0.42, 0.42, 0.15, ["top", "top"], contacts=False)
switch = Island(4.7, Y0, 2.0, 0.15, ["top", "top", "top"], kind="p", hvt=True, contacts=False)
box("nsdm", diode.x0 - 0.125, Y0 - 0.125, clamps.x1 + 0.125, Y1 + 0.125)
box("nwell", clamps.x1 + 0.37, Y0 - 0.4, EDGE, Y1 + 0.7)

# Tie the tail's end dummies to their outer strips
tail.tie_dummy(0, 0, "bottom")
tail.tie_dummy(3, 4, "bottom")

# Join the clamps' and the switch's gates in poly, contacted over the middle strip
clamp_pad = Y1 + 0.305
switch_pad = Y1 + PAD["p"]
for island, y in ((clamps, clamp_pad), (switch, switch_pad)):
    box("poly", island.gates[0] - 0.075, y - 0.165, island.gates[-1] + 0.075, y + 0.165)
    poly_contact(island.strips[1], y)

# Short the diode's gates to its drains in met1
box("met1", diode.gates[0] - 0.16, Y1 + 0.135, diode.gates[-1] + 0.16, Y1 + 0.46)
for index in (1, 3):
    vwire("met1", diode.strips[index], Y1 - 0.02, Y1 + 0.3, 0.26)

# Tie the VSS strips of the footer and clamps down to the rung in li
for island in (footer, clamps):
    x = island.strips[1]
    box("li", x - 0.085, RUNG + 0.145, x + 0.085, island.y0 + 0.1)

# Run VBN up from row 1's head to the sources' bus and the gate bus below the row
vwire("met2", VBN_X, ROWS[1], Y0 + 0.4, 0.3)
via(VBN_X, ROWS[1], "met1", "met2")
diode.bus(Y0 + 0.4, [0, 2, 4], VBN_X - 0.15, tail.strips[1] + 0.2)
cuts("via1", tail.strips[0] - 0.075, Y0 + 0.325, tail.strips[0] + 0.075, Y0 + 0.475)
cuts("via1", tail.strips[1] - 0.075, Y0 + 0.325, tail.strips[1] + 0.075, Y0 + 0.475)
hwire("met2", VBN_X - 0.15, clamps.strips[0] + 0.16, tail.bottom, 0.3)
gate_via(tail, [2], tail.bottom)
vwire("met1", clamps.strips[0], tail.bottom, clamps.y0 + 0.1, 0.26)
via(clamps.strips[0], tail.bottom, "met1", "met2")

# Run rfoot from the tail's end strips to the footer's drain
tail.bus(Y1 - 0.4, [3, 4], tail.strips[3] - 0.2, footer.strips[0] + 0.2)
cuts("via1", footer.strips[0] - 0.075, Y1 - 0.475, footer.strips[0] + 0.075, Y1 - 0.325)

# Run VBC up from row 4's head to the bus over the gate contacts
vwire("met2", VBC_X, ROWS[4], PAD_Y, 0.3)
via(VBC_X, ROWS[4], "met1", "met2")
hwire("met2", VBC_X - 0.15, switch.strips[2] + 0.2, PAD_Y, 0.3)
gate_via(diode, range(4), PAD_Y)
gate_via(tail, [1], PAD_Y)
for x in (clamps.strips[2], switch.strips[0], switch.strips[2]):
    vwire("met1", x, Y1 - 0.1, PAD_Y + 0.16, 0.26)
    cuts("via1", x - 0.075, PAD_Y - 0.075, x + 0.075, PAD_Y + 0.075)

# Place the capacitor over the resistor and the VBN and VBC devices. Its bottom plate reaches left over the
# VBN trunk for the via2 cuts, because Magic refuses via2 within 0.1 of capm.
mim(-5.8, 0.95, 7.0, 7.0)
box("met3", VBN_X - 0.2, 0.75, -5.8, 8.15)
cuts("via2", VBN_X - 0.1, 1.6, VBN_X + 0.1, 6.0)

# Place the start-up capacitor beside it, with its top plate run up in met4 to PD_B's pin. Its bottom plate
# keeps 1.2 from the big one's and reaches VBN's gate bus in met2.
mim(3.3, 1.0, 1.6, 2.0)
box("met3", 2.6, 1.0, 3.2, 1.6)
via(2.8, 1.3, "met2", "met3")
vwire("met2", 2.8, 1.15, tail.bottom, 0.3)
vwire("met4", 4.3, 2.6, 9.75, 0.3)
hwire("met4", -1.65, 4.65, 9.6, 0.3)
via(-1.5, 9.6, "met3", "met4")

# Bring the top plate down to the VBC bus. The met3 pad must stay 1.34 from capm, as must the PD and PD_B
# pins, and that sets the block's height.
vwire("met4", DROP_X, 7.6, PD_Y + 0.2, 0.4)
via(DROP_X, PD_Y, "met2", "met4")
box("met3", DROP_X - 0.3, PD_Y - 0.2, DROP_X + 0.3, PD_Y + 0.2)
vwire("met2", DROP_X, PAD_Y, PD_Y, 0.3)

# Run PD_B to the footer's gate and PD to the clamps and the switch
via(-1.5, PD_Y, "met2", "met3")
vwire("met2", -1.5, PD_B_Y, PD_Y, 0.3)
hwire("met2", -1.65, footer.gates[0] + 0.2, PD_B_Y, 0.3)
vwire("met1", footer.gates[0], PAD_Y, PD_B_Y, 0.26)
via(footer.gates[0], PD_B_Y, "met1", "met2")
via(-0.755, PD_Y, "met2", "met3")
hwire("met2", -0.94, switch.strips[1] + 0.2, PD_Y, 0.3)
for island, y in ((clamps, clamp_pad), (switch, switch_pad)):
    x = island.strips[1]
    vwire("met1", x, y, PD_Y, 0.26)
    via(x, PD_Y, "met1", "met2")

# Take IREF out to the right edge and tie the n-tap to VDD
switch.bus(Y0 + 0.4, [1, 3], switch.strips[1] - 0.2, EDGE)
tap_bar(6.72, Y0, 7.01, Y1, "n")
box("met1", 6.72, Y0 + 0.85, EDGE, Y0 + 1.35)

# Label the ports, in the order of the subcircuit
label("VDD", "met1", EDGE - 0.5, Y0 + 0.85, EDGE, Y0 + 1.35)
label("VSS", "met1", -EDGE, 4.0, -EDGE + RAIL, 5.0)
label("IREF", "met2", EDGE - 0.5, Y0 + 0.25, EDGE, Y0 + 0.55)
hwire("met2", -EDGE, VBN_X, 2.65, 0.3)
label("VBN", "met2", -EDGE, 2.5, -EDGE + 0.5, 2.8)
hwire("met2", -EDGE, VBC_X, 7.0, 0.3)
label("VBC", "met2", -EDGE, 6.85, -EDGE + 0.5, 7.15)
for net, x in (("PD", -0.755), ("PD_B", -1.5)):
    box("met3", x - 0.2, PD_Y - 0.25, x + 0.2, HEIGHT)
    label(net, "met3", x - 0.15, HEIGHT - 0.6, x + 0.15, HEIGHT)

# Write the GDS and list the pins
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sa_bias.gds"
write(cell, path)
for net, shapes in pins(path).items():
    for layer, x0, y0, x1, y1 in shapes:
        print(f"  {net:5s} {layer}  x {x0:6.3f} .. {x1:6.3f}  y {y0:6.3f} .. {y1:6.3f}")
