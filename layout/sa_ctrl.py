# sa_ctrl layout

import sys

from primitives import M1, M2, PAD, SD, TAP, Island, begin, box, cuts, hwire, label, pins, tap_bar, via, vwire, write

cell = begin("sa_ctrl")

# Floorplan
# Two halves share one n-well: latch clock and precharge below, power-down, header, reset and READY
# above. Every stage is a PMOS island on the well side of its NMOS island, on gate lines that run
# through both and are contacted in the channel between the PMOS rows. There, met1 stubs reach met2
# tracks, and met3 trunks run to the pins.
EDGE = 7.4
RAIL = 0.4           # VSS and VDD rails on the block's side edges, in met1
WELL = 6.4
TRUNK = 0.3          # met3 risers to the pins
COLUMN = 0.6         # room for a met1 riser between two islands
SPACE = 0.4
GAP = 0.7            # NMOS to PMOS, at the widest PMOS
JOIN = 0.32          # met1 joins at contact height, so no notch is left between contacts
SPLAY = 0.06         # neighbouring gate contacts step apart by this, to keep 0.21 of poly between them
SAE_INT = -5.2       # the core's latch clock pin
P_MAX, N_MAX = 1.26, 1.0  # PMOS fingers that are off in power-down are 1.26 wide, out of the kit's leaky narrow bins

BOTTOM_TAP = 0.3
Y1 = BOTTOM_TAP + TAP + 0.4 + N_MAX       # top of the lower NMOS row
C0 = Y1 + GAP + P_MAX                     # top of the lower PMOS row
PAD_LOW = C0 + PAD["p"]
TRACKS = [C0 + 0.8 + 0.5 * index for index in range(4)]
PAD_HIGH = TRACKS[-1] + 0.48
C1 = PAD_HIGH + PAD["p"]                  # bottom of the upper PMOS row
Y2 = C1 + P_MAX + GAP                     # bottom of the upper NMOS row
TOP_TAP = Y2 + N_MAX + 0.4
HEIGHT = TOP_TAP + TAP + 0.3
JOG_LOW, JOG_HIGH = Y1 + 0.35, Y2 - 0.35  # output wires between NMOS and PMOS, in li


class Stage:
    """PMOS and NMOS islands of one stage on shared gate lines; the PMOS side faces the channel."""

    def __init__(self, left, count, p_width, n_width=None, n_count=None, n_length=0.15, upper=False):
        x0 = left + max(0.0, (n_length - 0.15) / 2)
        if upper:
            self.p = Island(x0, C1, p_width, 0.15, ["bottom"] * count, kind="p", contacts=False)
            self.pad = C1 - PAD["p"]
        else:
            self.p = Island(x0, C0 - p_width, p_width, 0.15, ["top"] * count, kind="p", contacts=False)
            self.pad = C0 + PAD["p"]
        self.gates = self.p.gates
        self.upper = upper
        self.n = None
        self.x1 = self.p.x1
        if n_width:
            n_count = n_count or count
            n_x0 = self.gates[0] - SD - n_length / 2
            if upper:
                self.n = Island(n_x0, Y2, n_width, n_length, ["bottom"] * n_count, contacts=False)
                low, high = self.p.y1, Y2
            else:
                self.n = Island(n_x0, Y1 - n_width, n_width, n_length, ["top"] * n_count, contacts=False)
                low, high = Y1, self.p.y0
            for x in self.gates[:n_count]:
                box("poly", x - 0.075, low, x + 0.075, high)
            self.x1 = max(self.x1, self.n.x1)

    def output(self, p_strips, n_strips, x_end=None, n=None):
        """Join drain strips of both islands in li across the gap, out to x_end."""
        jog = JOG_HIGH if self.upper else JOG_LOW
        n = n or self.n
        xs = []
        for island, strips, edge in ((self.p, p_strips, self.p.y1 if self.upper else self.p.y0),
                                     (n, n_strips, Y2 if self.upper else Y1)):
            for index in strips:
                x = island.strips[index]
                box("li", x - 0.085, min(edge, jog), x + 0.085, max(edge, jog))
                xs.append(x)
        if x_end is not None:
            xs.append(x_end)
        box("li", min(xs) - 0.085, jog - 0.1, max(xs) + 0.085, jog + 0.1)
        return jog


def contact(x, y):
    box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("li", x - 0.165, y - 0.1, x + 0.165, y + 0.1)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def pad(stage, index, shift=0.0):
    """Contact one gate; returns the contact's x."""
    x = stage.gates[index] + shift
    contact(x, stage.pad)
    return x


def bar(stage, first, last):
    """Join neighbouring gates of one net in poly, contacted over every strip between; returns the middle."""
    y = stage.pad
    box("poly", stage.gates[first] - 0.075, y - 0.165, stage.gates[last] + 0.075, y + 0.165)
    strips = stage.p.strips[first + 1:last + 1]
    for x in strips:
        contact(x, y)
    box("li", strips[0] - 0.165, y - 0.1, strips[-1] + 0.165, y + 0.1)
    box("met1", strips[0] - 0.16, y - 0.16, strips[-1] + 0.16, y + 0.16)
    return (stage.gates[first] + stage.gates[last]) / 2


def stub(x, y, track):
    """met1 from a gate contact to a met2 track."""
    vwire("met1", x, min(y, track), max(y, track), M1)
    via(x, track, "met1", "met2")


def riser(x, jog, y):
    """An output from its li jog up or down a free column in met1."""
    via(x, jog, "li", "met1")
    vwire("met1", x, min(jog, y), max(jog, y), M1)


def trunk(x, y0, y1):
    vwire("met3", x, min(y0, y1), max(y0, y1), TRUNK)


def vss_ties(island, strips):
    """Sources of an NMOS island to the p-tap on its outer side, in li."""
    for index in strips:
        x = island.strips[index]
        if island.y0 < C0:
            box("li", x - 0.085, BOTTOM_TAP + TAP / 2, x + 0.085, island.y0 + 0.1)
        else:
            box("li", x - 0.085, island.y1 - 0.1, x + 0.085, TOP_TAP + TAP / 2)


# Place the lower half: SAE_INT driver, sae_b gate, precharge and hold inputs, pch_en gate, PCH_N driver.
# The driver's first output strip lies on the core's SAE_INT line.
drive = Stage(SAE_INT - 1.5 * SD - 0.15, 4, P_MAX, 0.75, n_count=2)
clock = Stage(drive.x1 + COLUMN, 4, 0.42, 1.0)
inputs = Stage(clock.x1 + COLUMN, 4, 0.42, 0.84)
enable = Stage(inputs.x1 + COLUMN, 2, 0.84, 0.84)
precharge = Stage(enable.x1 + COLUMN, 2, 1.0, 1.0)
lower = [drive, clock, inputs, enable, precharge]

# Place the upper half: READY and its first stage, the PD buffers and header, the reset detector.
# The PD buffers and the header share one diffusion. PDI_B's NMOS lies under the first two PD fingers,
# PDI's under the two PDI_B fingers, and the rail's pull-down beside it, on the header's first gate.
ready = Stage(-6.0, 1, P_MAX, 0.5, upper=True)
ready_gate = Stage(ready.x1 + COLUMN, 2, 0.42, 0.84, upper=True)
buffers = Stage(ready_gate.x1 + SPACE, 10, P_MAX, 0.5, n_count=2, upper=True)
pd_n = Island(buffers.p.strips[4] - SD / 2, Y2, 1.0, 0.15, ["bottom"] * 3, contacts=False)
for x in buffers.gates[4:7]:
    box("poly", x - 0.075, buffers.p.y1, x + 0.075, Y2)
hold = Stage(buffers.x1 + SPACE, 1, 0.42, 0.42, upper=True)
detect = Stage(hold.x1 + SPACE, 1, 1.0, 0.42, n_length=1.0, upper=True)
reset = Stage(detect.x1 + COLUMN, 1, 0.42, 0.42, upper=True)
upper = [ready, ready_gate, buffers, hold, detect, reset]

# Draw the implants, HVTP and the n-well
for row in (lower, upper):
    x0, x1 = row[0].p.x0, max(stage.p.x1 for stage in row)
    y0, y1 = min(stage.p.y0 for stage in row), max(stage.p.y1 for stage in row)
    box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box("hvtp", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
for islands in ([stage.n for stage in lower], [stage.n for stage in upper] + [pd_n]):
    x0, x1 = min(island.x0 for island in islands), max(island.x1 for island in islands)
    y0, y1 = min(island.y0 for island in islands), max(island.y1 for island in islands)
    box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
box("nwell", -WELL, Y1 + 0.4, WELL, Y2 - 0.4)

# Contact the gates, with NPC along both rows
low_pads = {
    "sae_b": bar(drive, 0, 3),
    "SAE": (pad(clock, 0, -SPLAY), pad(clock, 3, SPLAY)),
    "SEQ_RST_N": bar(clock, 1, 2),
    "PCH": pad(inputs, 0, -SPLAY),
    "PDI_B": bar(inputs, 1, 2),
    "SEQ_HOLD": pad(inputs, 3, SPLAY),
    "hold_b": pad(enable, 0, -SPLAY),
    "pch_b": pad(enable, 1, SPLAY),
    "pch_en": bar(precharge, 0, 1),
}
high_pads = {
    "rdy_b": pad(ready, 0),
    "SEQ_READY": pad(ready_gate, 0, -SPLAY),
    "PDI_B": (pad(ready_gate, 1, SPLAY), bar(buffers, 4, 5), pad(hold, 0)),
    "PD": bar(buffers, 0, 3),
    "PDI": bar(buffers, 6, 9),
    "VDDS": pad(detect, 0),
    "rst_b": pad(reset, 0),
}
for row, y in ((lower, PAD_LOW), (upper, PAD_HIGH)):
    box("npc", row[0].p.x0, y - 0.185, row[-1].p.x1, y + 0.185)

# Pick the trunk columns, each 0.3 clear of its neighbours' landings
x_of = {
    "READY": ready.p.strips[0], "SEQ_READY": high_pads["SEQ_READY"], "SAE": -2.9, "PD": -2.2, "PDI_B": -1.5,
    "PDI": buffers.p.strips[5], "PCH": 0.0, "SEQ_HOLD": low_pads["SEQ_HOLD"], "VDDS": 1.91,
    "SEQ_RST_N": reset.p.strips[1], "SAE_INT": SAE_INT, "PCH_N": precharge.p.strips[1],
}
column = {name: (left.x1 + right.p.x0) / 2 for name, left, right in
          (("sae_b", drive, clock), ("pch_b", clock, inputs), ("hold_b", inputs, enable), ("pch_en", enable, precharge),
           ("rdy_b", ready, ready_gate), ("rst_b", detect, reset))}

# Route the lower outputs: SAE_INT and PCH_N down to their pins, the rest up a column to the channel
for stage, net, strips in ((drive, "SAE_INT", [1, 3]), (precharge, "PCH_N", [1])):
    jog = stage.output(strips, [1])
    via(x_of[net], jog, "li", "met3")
    trunk(x_of[net], 0.0, jog)
jog = clock.output([1, 3], [0, 4], column["sae_b"])
riser(column["sae_b"], jog, PAD_LOW)
hwire("met1", low_pads["sae_b"], column["sae_b"], PAD_LOW, JOIN)
jog = inputs.output([1], [0], column["pch_b"])
riser(column["pch_b"], jog, TRACKS[0])
via(column["pch_b"], TRACKS[0], "met1", "met2")
jog = inputs.output([3], [4], column["hold_b"])
riser(column["hold_b"], jog, PAD_LOW)
hwire("met1", column["hold_b"], low_pads["hold_b"], PAD_LOW, JOIN)
jog = enable.output([1], [2], column["pch_en"])
riser(column["pch_en"], jog, PAD_LOW)
hwire("met1", column["pch_en"], low_pads["pch_en"], PAD_LOW, JOIN)

# Join the two halves of the clocked NMOS stack at san
clock.n.bus(clock.n.y0 + 0.5, [1, 3], clock.n.strips[1] - 0.2, clock.n.strips[3] + 0.2)

# Route the upper outputs: five to met3 in the gap, rdy_b and rst_b down a column
jogs = {
    "READY": ready.output([0], [0]),
    "PDI_B": buffers.output([1, 3], [1], x_of["PDI_B"]),
    "PDI": buffers.output([5], [1], n=pd_n),
    "VDDS": buffers.output([7, 9], [3], x_of["VDDS"], n=pd_n),
    "SEQ_RST_N": reset.output([1], [1]),
}
for net, jog in jogs.items():
    via(x_of[net], jog, "li", "met3")
jog = ready_gate.output([1], [0], column["rdy_b"])
riser(column["rdy_b"], jog, PAD_HIGH)
hwire("met1", high_pads["rdy_b"], column["rdy_b"], PAD_HIGH, JOIN)
hold.output([1], [], column["rst_b"])
jog = detect.output([1], [1], column["rst_b"])
riser(column["rst_b"], jog, PAD_HIGH)
hwire("met1", column["rst_b"], high_pads["rst_b"], PAD_HIGH, JOIN)

# Join the detector's long NMOS to its power-down switch at rsn
box("li", hold.n.strips[1] - 0.085, Y2 + 0.11, detect.n.strips[0] + 0.085, Y2 + 0.31)

# Run the channel tracks, lowest first: SAE and pch_b, SEQ_RST_N, PDI_B, then PDI and VDDS
first, second = low_pads["SAE"]
stub(first, PAD_LOW, TRACKS[0])
stub(second, PAD_LOW, TRACKS[0])
hwire("met2", x_of["SAE"], second, TRACKS[0], M2)
stub(low_pads["pch_b"], PAD_LOW, TRACKS[0])
hwire("met2", column["pch_b"], low_pads["pch_b"], TRACKS[0], M2)

stub(low_pads["SEQ_RST_N"], PAD_LOW, TRACKS[1])
hwire("met2", low_pads["SEQ_RST_N"], x_of["SEQ_RST_N"], TRACKS[1], M2)

ends = [low_pads["PDI_B"]]
stub(low_pads["PDI_B"], PAD_LOW, TRACKS[2])
for x in high_pads["PDI_B"]:
    stub(x, PAD_HIGH, TRACKS[2])
    ends.append(x)
hwire("met2", min(ends), max(ends), TRACKS[2], M2)

stub(high_pads["PDI"], PAD_HIGH, TRACKS[3])
hwire("met2", x_of["PDI"], high_pads["PDI"], TRACKS[3], M2)
stub(high_pads["VDDS"], PAD_HIGH, TRACKS[3])
hwire("met2", x_of["VDDS"], high_pads["VDDS"], TRACKS[3], M2)

# Run the trunks: inputs from the top edge to their contacts or tracks, outputs to their pins
for net, y in (("SAE", TRACKS[0]), ("SEQ_RST_N", TRACKS[1]), ("PDI_B", TRACKS[2]), ("PDI", TRACKS[3]),
               ("VDDS", TRACKS[3])):
    via(x_of[net], y, "met2", "met3")
for net, y in (("PCH", PAD_LOW), ("SEQ_HOLD", PAD_LOW), ("SEQ_READY", PAD_HIGH), ("PD", PAD_HIGH)):
    via(x_of[net], y, "met1", "met3")
    trunk(x_of[net], y, HEIGHT)
hwire("met1", low_pads["PCH"], x_of["PCH"], PAD_LOW, JOIN)
trunk(x_of["SAE"], TRACKS[0], HEIGHT)
trunk(x_of["SEQ_RST_N"], TRACKS[1], HEIGHT)
trunk(x_of["VDDS"], TRACKS[3], HEIGHT)
trunk(x_of["READY"], jogs["READY"], HEIGHT)
trunk(x_of["PDI_B"], 0.0, jogs["PDI_B"])
trunk(x_of["PDI"], 0.0, jogs["PDI"])

# Tie the sources: VSS in li to the p-taps, VDD on a met2 bus over each PMOS row
for island, strips in ((drive.n, [0, 2]), (clock.n, [2]), (inputs.n, [2]), (enable.n, [0]), (precharge.n, [0, 2]),
                       (ready.n, [1]), (ready_gate.n, [2]), (buffers.n, [0, 2]), (pd_n, [0, 2]), (hold.n, [0]),
                       (reset.n, [0])):
    vss_ties(island, strips)
vdd = {
    C0 - 0.21: [(drive, [0, 2, 4]), (clock, [0, 2, 4]), (inputs, [0, 2, 4]), (enable, [0, 2]), (precharge, [0, 2])],
    C1 + 0.21: [(ready, [1]), (ready_gate, [0, 2]), (buffers, [0, 2, 4, 6, 8, 10]), (hold, [0]), (detect, [0]),
                (reset, [0])],
}
for y, sources in vdd.items():
    xs = [stage.p.strips[index] for stage, strips in sources for index in strips]
    hwire("met2", min(xs) - 0.2, EDGE, y, M2)
    for x in xs + [EDGE - RAIL / 2]:
        cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

# Draw the p-taps along the bottom and top edges, joined to the VSS rail
for y in (BOTTOM_TAP, TOP_TAP):
    tap_bar(-EDGE + RAIL / 2, y, WELL, y + TAP)

# Draw the n-tap across the channel in li only, so the met1 stubs can cross it, and join it to the VDD rail
well_tap = (TRACKS[1] + TRACKS[2]) / 2
box("tap", -WELL + 0.3, well_tap - TAP / 2, WELL - 0.3, well_tap + TAP / 2)
box("nsdm", -WELL + 0.175, well_tap - TAP / 2 - 0.125, WELL - 0.175, well_tap + TAP / 2 + 0.125)
cuts("licon", -WELL + 0.42, well_tap - 0.085, WELL - 0.42, well_tap + 0.085)
box("li", -WELL + 0.3, well_tap - 0.085, EDGE - 0.05, well_tap + 0.085)
cuts("mcon", EDGE - RAIL + 0.05, well_tap - 0.085, EDGE - 0.05, well_tap + 0.085)

# Draw the rails
box("met1", -EDGE, BOTTOM_TAP, -EDGE + RAIL, TOP_TAP + TAP)
box("met1", EDGE - RAIL, C0 - 0.61, EDGE, C1 + 0.61)

# Label the ports, in the order of the subcircuit
middle = (C0 + C1) / 2
label("VDD", "met1", EDGE - RAIL, middle - 0.5, EDGE, middle + 0.5)
label("VSS", "met1", -EDGE, middle - 0.5, -EDGE + RAIL, middle + 0.5)
for net in ("PD", "PCH", "SAE", "SEQ_READY", "SEQ_HOLD", "VDDS", "SEQ_RST_N"):
    label(net, "met3", x_of[net] - TRUNK / 2, HEIGHT - 0.6, x_of[net] + TRUNK / 2, HEIGHT)
for net in ("PDI", "PDI_B", "PCH_N", "SAE_INT"):
    label(net, "met3", x_of[net] - TRUNK / 2, 0.0, x_of[net] + TRUNK / 2, 0.6)
label("READY", "met3", x_of["READY"] - TRUNK / 2, HEIGHT - 0.6, x_of["READY"] + TRUNK / 2, HEIGHT)

# Write the GDS and list the pins
path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sa_ctrl.gds"
write(cell, path)
for net, shapes in pins(path).items():
    for layer, x0, y0, x1, y1 in shapes:
        print(f"  {net:10s} {layer}  x {x0:6.3f} .. {x1:6.3f}  y {y0:6.3f} .. {y1:6.3f}")
