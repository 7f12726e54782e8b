# sa_core layout

import sys

from primitives import (PAD, SD, M1, M2, M3, TAP, Island, begin, box, cuts, gate_via, hwire, label, resistor,
                        short_island, tap_bar, via, vwire, write)

cell = begin("sa_core")


def shield(y):
    """A VSS line in met2 across the core, on the ladder rails."""
    hwire("met2", -RAIL - 0.2, RAIL + 0.2, y, M2)
    for x in (-RAIL, RAIL):
        cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# Floorplan
# Rows from the bottom edge: bitline entry, pair cross-quad, tail, loads, output capacitors,
# latch NMOS and latch PMOS in its n-well. Rows are mirrored about x = 0 and wired with met1
# straps, met2 buses along the rows and met3 trunks up the core.
RAIL = 6.75          # p-tap ladder rails, VSS
VDD_RAIL = 5.9       # VDD trunks
# Trunks in met3, mirrored pairs. Each pair crosses only common nets (VSS, VDD, the tail) or nets that
# swap with it, so a differential node never gains more capacitance than its partner.
BIT = 4.6            # BL and BLB, in met2
LAT = 0.445          # LATN and LATP, over the centre dummies of the cross-coupled row
DN = 2.22            # dn and dp, between the A and B islands and over the input pair's tail strips
CROSS = 3.1          # second LATP and LATN trunks, for the pull-up gates
LOAD = 0.9           # pre_n and pre_p from the pair, over their load strips, up to the capacitors
LOAD_L = 18.0        # load length
PRE = 4.045          # pre_n and pre_p from the capacitors on, over the input row's outer dummies
SAE = 5.2            # latch clock
rungs = [0.4]

# Pair, lower row: B A with a dummy at each end, gates contacted below
p2 = Island(-2.225, 2.2, 4.0, 0.75, ["top", "bottom", "bottom", "top"], lvt=True)
p2.tie_dummy(0, 0, "top")
p2.tie_dummy(3, 4, "top")

# Pair, upper row: A B, gates contacted above
p1 = Island(-2.225, p2.y1 + 1.35, 4.0, 0.75, ["bottom", "top", "top", "bottom"], lvt=True)
p1.tie_dummy(0, 0, "bottom")
p1.tie_dummy(3, 4, "bottom")

# pair buses: each side's drains to its trunk, the common source to src
pre_n_start = p2.y0 + 0.7
for row, left, right in ((p1, -LOAD, LOAD), (p2, LOAD, -LOAD)):
    low, high, middle = row.y0 + 0.7, row.y1 - 0.7, (row.y0 + row.y1) / 2
    left_y, right_y = (low, high) if left < 0 else (high, low)
    row.bus(left_y, [0, 1], min(row.strips[0], left) - 0.2, max(row.strips[1], left) + 0.2)
    row.bus(right_y, [3, 4], min(row.strips[3], right) - 0.2, max(row.strips[4], right) + 0.2)
    row.bus(middle, [2], -0.5, 0.5)
    via(left, left_y, "met2", "met3")
    via(right, right_y, "met2", "met3")
    via(0.0, middle, "met2", "met3")

# BL and BLB enter from the bottom edge
label("BL", "met2", -BIT - M2 / 2, 0.0, -BIT + M2 / 2, 0.5)
label("BLB", "met2", BIT - M2 / 2, 0.0, BIT + M2 / 2, 0.5)
vwire("met2", -BIT, 0.0, p1.top + 0.15, M2)
vwire("met2", BIT, 0.0, p1.top + 0.15, M2)

# upper row: A to BL on the left, B to BLB on the right
hwire("met1", -BIT, p1.gates[1], p1.top, M1)
hwire("met1", p1.gates[2], BIT, p1.top, M1)
via(-BIT, p1.top, "met1", "met2")
via(BIT, p1.top, "met1", "met2")

# lower row: the bitlines cross, A in met2 at the contacts and B in met1 one track lower
cross = p2.bottom - 0.6
via(p2.gates[2], p2.bottom, "met1", "met2")
hwire("met2", -BIT, p2.gates[2], p2.bottom, M2)
vwire("met1", p2.gates[1], cross, p2.bottom, M1)
hwire("met1", p2.gates[1], BIT, cross, M1)
via(BIT, cross, "met1", "met2")

# VSS shield between the upper row's gate wires and the trunks above them
hwire("met2", -BIT + 0.32, BIT - 0.32, p1.top, M2)
rungs.append(p1.y1 + 1.0)
vwire("met2", 0.0, p1.top, rungs[-1] + 0.2, M2)
cuts("via1", -0.075, rungs[-1] - 0.075, 0.075, rungs[-1] + 0.075)

# Tail: a footer finger at each end, then cascode (C) and tail (T) units with a dummy at each end
order = ["dummy", "C", "T", "T", "C", "C", "T", "T", "C", "C", "T", "dummy"]
nets = ["src", "src", "cmid", "foot", "cmid", "src", "cmid", "foot", "cmid", "src", "cmid", "foot", "foot"]
width = len(order) * 0.5 + (len(order) + 1) * SD
y = rungs[-1] + 1.0
foot_left = Island(-width / 2 - 0.4 - 0.73, y, 2.0, 0.15, ["top"])
tail = Island(-width / 2, y, 2.0, 0.5, ["top" if name == "C" else "bottom" for name in order])
foot_right = Island(width / 2 + 0.4, y, 2.0, 0.15, ["top"])
box("nsdm", foot_left.x0 - 0.125, y - 0.125, foot_right.x1 + 0.125, y + 2.125)
tail.tie_dummy(0, 0, "bottom")
tail.tie_dummy(11, 12, "bottom")

tracks = {"src": y + 0.4, "cmid": y + 1.0, "foot": y + 1.6}
for net in ("src", "cmid"):
    strips = [index for index, name in enumerate(nets) if name == net]
    tail.bus(tracks[net], strips, tail.strips[strips[0]] - 0.2, tail.strips[strips[-1]] + 0.2)
tail.bus(tracks["foot"], [index for index, name in enumerate(nets) if name == "foot"],
         foot_left.strips[1] - 0.2, foot_right.strips[0] + 0.2)
for island, strip in ((foot_left, 1), (foot_right, 0)):
    island.bus(tracks["foot"], [strip], island.strips[strip], island.strips[strip])
via(0.0, tracks["src"], "met2", "met3")
vwire("met3", 0.0, (p2.y0 + p2.y1) / 2, tracks["src"], M3)

# footer sources to the ladder rails
for island, strip, rail in ((foot_left, 0, -RAIL), (foot_right, 1, RAIL)):
    x = island.strips[strip]
    box("li", min(x, rail) - 0.085, y + 0.8, max(x, rail) + 0.085, y + 1.2)

# gate buses: VBC above, PD_B one track higher, VBN below
gate_via(tail, [index for index, name in enumerate(order) if name == "C"], tail.top)
gate_via(tail, [index for index, name in enumerate(order) if name == "T"], tail.bottom)
hwire("met2", -RAIL - 0.6, tail.gates[9] + 0.2, tail.top, M2)
hwire("met2", -RAIL - 0.6, tail.gates[10] + 0.2, tail.bottom, M2)
pd_b = tail.top + 0.6
hwire("met2", -RAIL - 0.6, foot_right.gates[0] + 0.2, pd_b, M2)
for island in (foot_left, foot_right):
    vwire("met1", island.gates[0], tail.top, pd_b + 0.16, M1)
    via(island.gates[0], pd_b, "met1", "met2")
label("VBC", "met2", -RAIL - 0.6, tail.top - M2 / 2, -RAIL - 0.2, tail.top + M2 / 2)
label("VBN", "met2", -RAIL - 0.6, tail.bottom - M2 / 2, -RAIL - 0.2, tail.bottom + M2 / 2)
label("PD_B", "met2", -RAIL - 0.6, pd_b - M2 / 2, -RAIL - 0.2, pd_b + M2 / 2)
rungs.append(pd_b + 0.7)

# Loads: dummy, pre_n, pre_p, dummy; outputs on the lower heads, VDD on the upper ones
y = rungs[-1] + 1.2
strips = [-LOAD - 1.17, -LOAD, LOAD, LOAD + 1.17]
heads = [resistor(x, y, LOAD_L) for x in strips]
body = LOAD_L + 4.16
box("rpm", strips[0] - 0.635, y - 0.2, strips[-1] + 0.635, y + body + 0.2)
box("psdm", strips[0] - 0.8, rungs[-1], strips[-1] + 0.8, y + body + 1.0)
for x, (low, high) in zip(strips, heads):
    if abs(x) == LOAD:
        via(x, low, "met1", "met3")
        via(x, high, "met1", "met2")
    else:
        rail = -RAIL if x < 0 else RAIL
        for head in (low, high):
            box("li", min(x, rail), head - 0.1, max(x, rail), head + 0.1)
vdd_load = heads[1][1]
hwire("met2", -VDD_RAIL - 0.25, VDD_RAIL + 0.25, vdd_load, M2)
for x in (-VDD_RAIL, VDD_RAIL):
    via(x, vdd_load, "met2", "met3")
rungs.append(y + body + 1.0)

# Output capacitors: two on pre_n at the left, two on pre_p at the right, gates above, the rest on VSS
caps = Island(-2.225, rungs[-1] + 1.0, 4.0, 0.75, ["top"] * 4)
caps.bus(caps.y0 + 2.0, range(5), -RAIL - 0.2, RAIL + 0.2)
for x in (-RAIL, RAIL):
    cuts("via1", x - 0.075, caps.y0 + 2.0 - 0.075, x + 0.075, caps.y0 + 2.0 + 0.075)
hwire("met2", -PRE - 0.2, caps.gates[1] + 0.2, caps.top, M2)
hwire("met2", caps.gates[2] - 0.2, PRE + 0.2, caps.top, M2)
gate_via(caps, [0, 1, 2, 3], caps.top)
for x in (-PRE, -LOAD, LOAD, PRE):
    via(x, caps.top, "met2", "met3")
for x in (-LOAD, LOAD):
    vwire("met3", x, pre_n_start - 0.2, caps.top, M3)
rungs.append(caps.top + 0.6)

# Latch tail: two fingers on the centre line, sources on VSS, clock gates joined below
lt = Island(-0.585, rungs[-1] + 1.2, 0.5, 0.15, ["bottom", "bottom"], contacts=False)
clock = lt.y0 - 0.36
box("poly", lt.gates[0] - 0.075, clock - 0.165, lt.gates[1] + 0.075, clock + 0.165)
box("licon", -0.085, clock - 0.085, 0.085, clock + 0.085)
box("npc", -0.185, clock - 0.185, 0.185, clock + 0.185)
box("li", -0.165, clock - 0.1, 0.165, clock + 0.1)
via(0.0, clock, "li", "met2")
hwire("met2", -SAE - 0.2, SAE + 0.2, clock, M2)
lt_bus = (lt.y0 + lt.y1) / 2
lt.bus(lt_bus, [0, 2], -RAIL - 0.2, RAIL + 0.2)
for x in (-RAIL, RAIL):
    cuts("via1", x - 0.075, lt_bus - 0.075, x + 0.075, lt_bus + 0.075)
vwire("met1", 0.0, lt.y1 - 0.2, lt.y1 + 0.5, M1)
via(0.0, lt.y1 + 0.3, "met1", "met3")

# Latch input pair: dummy, dn A tail B dp, dummy, dp B tail A dn, dummy. The dummies give every
# drain strip the same neighbour, because 0.1 fF between dn and dp moves the offset by 0.6 mV.
# A is on pre_p with its gates below, B on pre_n with its gates above.
y = lt.y1 + 1.8
row = [Island(-4.98, y, 2.0, 0.5, ["top"]), Island(-3.155, y, 2.0, 0.5, ["bottom", "top"]),
       Island(-0.54, y, 2.0, 0.5, ["top"]), Island(1.285, y, 2.0, 0.5, ["top", "bottom"]),
       Island(3.9, y, 2.0, 0.5, ["top"])]
box("nsdm", row[0].x0 - 0.125, y - 0.125, row[-1].x1 + 0.125, y + 2.125)
pair_bottom, pair_top = row[1].bottom, row[1].top
rungs += [pair_bottom - 0.6, pair_top + 0.6]
for island in row[0::2]:
    short_island(island, "top")
    for x in island.strips:
        vwire("met1", x, rungs[-2], island.y0 + 0.1, M1)
for level, gates, trunk in ((pair_bottom, ((1, 0), (3, 1)), PRE), (pair_top, ((1, 1), (3, 0)), -PRE)):
    hwire("met2", -PRE - 0.2, PRE + 0.2, level, M2)
    for index, gate in gates:
        gate_via(row[index], [gate], level)
    via(trunk, level, "met2", "met3")
levels = {"dn": y + 0.4, "tail": y + 1.0, "dp": y + 1.6}
for level in levels.values():
    hwire("met2", -3.21, 3.21, level, M2)
for island, names in ((row[1], ["dn", "tail", "dp"]), (row[3], ["dp", "tail", "dn"])):
    for index, net in enumerate(names):
        island.bus(levels[net], [index], island.strips[index], island.strips[index])
via(-DN, levels["dn"], "met2", "met3")
via(DN, levels["dp"], "met2", "met3")
via(0.0, levels["tail"], "met2", "met3")
vwire("met3", 0.0, lt.y1 + 0.3, levels["tail"], M3)
latch_inner = levels["dn"]

# pre_n and pre_p trunks, equal in length, from the capacitors to the latch inputs
for x in (-PRE, PRE):
    vwire("met3", x, caps.top, pair_top + 0.2, M3)

# Cross-coupled pair: dummy, A, B, dummy, B, A, dummy, one finger each. A is LATN over dn with its
# gate on LATP (contacted above), B is LATP over dp with its gate on LATN (contacted below).
y = rungs[-1] + 0.6 + PAD["n"]
cross = [Island(-5.03 + index * 1.48, y, 3.0, 0.6, [side])
         for index, side in enumerate(["top", "top", "bottom", "top", "bottom", "top", "top"])]
box("nsdm", cross[0].x0 - 0.125, y - 0.125, cross[-1].x1 + 0.125, y + 3.125)
for island in cross[0::3]:
    short_island(island, "top")
levels = {"LATN": y + 0.4, "dn": y + 1.0, "VSS": y + 1.5, "dp": y + 2.0, "LATP": y + 2.6}
for net, level in levels.items():
    if net == "VSS":
        shield(level)
    else:
        hwire("met2", -3.6, 3.6, level, M2)
for island, names in zip(cross, (["VSS"] * 2, ["LATN", "dn"], ["dp", "LATP"], ["VSS"] * 2, ["LATP", "dp"],
                                 ["dn", "LATN"], ["VSS"] * 2)):
    for index, net in enumerate(names):
        island.bus(levels[net], [index], island.strips[index], island.strips[index])
for x, net in ((-LAT, "LATN"), (-DN, "dn"), (DN, "dp"), (LAT, "LATP")):
    via(x, levels[net], "met2", "met3")
cross_top, cross_bottom = cross[1].top, cross[2].bottom
hwire("met2", -3.16, 3.16, cross_top, M2)
gate_via(cross[1], [0], cross_top)
gate_via(cross[5], [0], cross_top)
via(LAT, cross_top, "met2", "met3")
hwire("met2", -3.16, 3.16, cross_bottom, M2)
gate_via(cross[2], [0], cross_bottom)
gate_via(cross[4], [0], cross_bottom)
via(-LAT, cross_bottom, "met2", "met3")
rungs.append(cross_top + 0.6)

# Latch PMOS in the n-well: resets of dn and LATN and the LATN pull-up, then their mirror images
well = rungs[-1] + 0.75
ring_bottom = well + 0.445
drain_levels = {"dn": ring_bottom + 0.75, "dp": ring_bottom + 0.75, "LATN": ring_bottom + 1.25, "LATP": ring_bottom + 1.25}
top_edge = ring_bottom + 2.65
devices = [(0.42, ["VDD", "dn"], "SAE_INT"), (0.84, ["VDD", "LATN"], "SAE_INT"), (1.0, ["VDD", "LATN"], "LATP"),
           (1.0, ["LATP", "VDD"], "LATN"), (0.84, ["LATP", "VDD"], "SAE_INT"), (0.42, ["dp", "VDD"], "SAE_INT")]
pmos = []
x = -3.19
for w, names, gate in devices:
    island = Island(x, top_edge - w, w, 0.15, ["top"], kind="p")
    pmos.append((island, names, gate))
    x = island.x1 + 0.4
box("psdm", pmos[0][0].x0 - 0.125, top_edge - 1.125, pmos[-1][0].x1 + 0.125, top_edge + 0.125)
for island, names, gate in pmos:
    for strip, net in zip(island.strips, names):
        if net == "VDD":
            box("li", strip - 0.085, ring_bottom, strip + 0.085, island.y1)
        else:
            vwire("met1", strip, drain_levels[net] - 0.16, island.y0 + 0.1, M1)
            via(strip, drain_levels[net], "met1", "met2")
hwire("met2", pmos[0][0].strips[1] - 0.2, -DN + 0.2, drain_levels["dn"], M2)
hwire("met2", DN - 0.2, pmos[5][0].strips[0] + 0.2, drain_levels["dp"], M2)
hwire("met2", pmos[1][0].strips[1] - 0.2, pmos[2][0].strips[1] + 0.2, drain_levels["LATN"], M2)
hwire("met2", pmos[3][0].strips[0] - 0.2, pmos[4][0].strips[0] + 0.2, drain_levels["LATP"], M2)
for x, net in ((-DN, "dn"), (DN, "dp"), (-LAT, "LATN"), (LAT, "LATP")):
    via(x, drain_levels[net], "met2", "met3")
for x in (-DN, DN):
    vwire("met3", x, latch_inner - 0.2, drain_levels["dn"] + 0.2, M3)

# gates: resets on SAE_INT; each pull-up's gate to the second trunk of the other output on its own side
gate_y = top_edge + PAD["p"]
hwire("met2", -SAE - 0.2, SAE + 0.2, gate_y, M2)
for island, _, gate in pmos:
    if gate == "SAE_INT":
        gate_via(island, [0], gate_y)
for index, trunk in ((2, -CROSS), (3, CROSS)):
    x = pmos[index][0].gates[0]
    vwire("met1", x, gate_y, gate_y + 0.76, M1)
    via(x, gate_y + 0.6, "met1", "met2")
    hwire("met2", min(x, trunk) - 0.2, max(x, trunk) + 0.2, gate_y + 0.6, M2)
    via(trunk, gate_y + 0.6, "met2", "met3")

# n-tap ring in the well, on VDD
ring_x, ring_top = 4.7, gate_y + 1.2
for y in (ring_bottom, ring_top):
    tap_bar(-ring_x - TAP, y - TAP / 2, ring_x + TAP, y + TAP / 2, "n")
for x in (-ring_x - TAP / 2, ring_x + TAP / 2):
    tap_bar(x - TAP / 2, ring_bottom - TAP / 2, x + TAP / 2, ring_top + TAP / 2, "n", inset=0.5)
well_top = ring_top + TAP / 2 + 0.3
box("nwell", -ring_x - TAP - 0.3, well, ring_x + TAP + 0.3, well_top)

# join each output's two trunks above the well, between VDD lines
joins = {"LATN": well_top + 1.0, "LATP": well_top + 1.6}
top = joins["LATP"] + 1.1
for y in (joins["LATN"] - 0.6, joins["LATP"] + 0.6):
    hwire("met2", -VDD_RAIL - 0.2, VDD_RAIL + 0.2, y, M2)
    for x in (-VDD_RAIL, VDD_RAIL):
        via(x, y, "met2", "met3")
for net, main, second in (("LATN", -LAT, CROSS), ("LATP", LAT, -CROSS)):
    hwire("met2", min(main, second) - 0.2, max(main, second) + 0.2, joins[net], M2)
    via(main, joins[net], "met2", "met3")
    via(second, joins[net], "met2", "met3")
for x in (-CROSS, CROSS):
    vwire("met3", x, gate_y + 0.4, joins["LATP"] + 0.2, M3)
for x in (-LAT, LAT):
    vwire("met3", x, cross_bottom - 0.2, top, M3)
for x, end in ((-VDD_RAIL, -ring_x), (VDD_RAIL, ring_x)):
    hwire("met1", min(x, end), max(x, end), ring_bottom, M1)
    via(x, ring_bottom, "met1", "met3")
    vwire("met3", x, vdd_load - 0.2, top, M3)

# Latch clock from the top edge down both sides to the clocked tail
for x in (-SAE, SAE):
    via(x, clock, "met2", "met3")
    vwire("met3", x, clock, top, M3)
    via(x, gate_y, "met2", "met3")

# P-tap ladder: a rail on each side and a rung between groups, all VSS
for x in (-RAIL, RAIL):
    tap_bar(x - TAP / 2, rungs[0] - TAP / 2, x + TAP / 2, rungs[-1] + TAP / 2 + 0.3)
for rung in rungs:
    tap_bar(-RAIL - TAP / 2, rung - TAP / 2, RAIL + TAP / 2, rung + TAP / 2, inset=0.5)
for rung in rungs[-4:]:
    shield(rung)

# Ports, in the order of the subcircuit
label("VDD", "met3", -VDD_RAIL - M3 / 2, top - 0.5, -VDD_RAIL + M3 / 2, top)
label("VSS", "met1", -RAIL - 0.13, rungs[0] + 0.3, -RAIL + 0.13, rungs[0] + 1.3)
label("SAE_INT", "met3", -SAE - M3 / 2, top - 0.5, -SAE + M3 / 2, top)
label("LATP", "met3", LAT - M3 / 2, top - 0.5, LAT + M3 / 2, top)
label("LATN", "met3", -LAT - M3 / 2, top - 0.5, -LAT + M3 / 2, top)

# Write the GDS
write(cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/sa_core.gds")
