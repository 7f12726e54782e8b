# sa_analog layout

import sys

import gdstk

from primitives import M2, begin, box, hwire, label, name, pins, via, vwire, write

GDS = "build/gds"
HALF = 9.6           # half the slice width, sixteen 1.2 um columns
M4 = 0.3

# Straps and trunks, by x
VSS_STRAP = (-9.6, -8.9)        # met4, full height
VDD_STRAP = (8.9, 9.6)
STRAP_VIA = 9.3                 # via stacks onto a strap, on its centre
VBN_TRUNK, VBC_TRUNK = -8.55, -7.85             # met3, left lane
DOUT_TRUNK, IREF_TRUNK = 7.75, 8.45             # met3, right lane
PDI_B_TRUNK, SAE_TRUNK, PCH_TRUNK = -7.15, -6.35, 6.65   # met4 over the blocks' edges
GAP = 1.6            # between sa_bias and sa_ctrl, for the crossings of PD and PDI_B


def place(name, y):
    """Reference a block's GDS with its bottom edge at y; returns its cell and its pins shifted by y."""
    path = f"{GDS}/{name}.gds"
    block = gdstk.read_gds(path).top_level()[0]
    cell.add(gdstk.Reference(block, (0, y)))
    (_, y0), (_, y1) = block.bounding_box()
    found = {net: [(layer, x0, b0 + y, x1, b1 + y) for layer, x0, b0, x1, b1 in shapes]
             for net, shapes in pins(path).items()}
    return block, found, y + y1 - y0


def stack(x, y, lower, upper):
    """A via stack; where it passes through met3, its met3 pad is grown to the layer's minimum area."""
    via(x, y, lower, upper)
    if lower in ("met1", "met2") and upper == "met4":
        box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def centre(pin):
    layer, x0, y0, x1, y1 = pin
    return (x0 + x1) / 2, (y0 + y1) / 2


def to_strap(pin, x_strap, layer="met1"):
    """A stub from a block's power pin out to a strap, and the via stack up to met4 there."""
    _, x0, y0, x1, y1 = pin
    y = (y0 + y1) / 2
    hwire(layer, min(x0, x_strap), max(x1, x_strap), y, 0.26 if layer == "met1" else M2)
    stack(x_strap, y, layer, "met4")


cell = begin("sa_analog")

# Stack the blocks: precharge at the array's side, then core, output latch, bias and control
precharge, precharge_pins, top = place("sa_precharge", 0.0)
core, core_pins, top = place("sa_core", top)
srlatch, srlatch_pins, top = place("sa_srlatch", top)
bias, bias_pins, bias_top = place("sa_bias", top)
ctrl, ctrl_pins, top = place("sa_ctrl", bias_top + GAP)

# VDD and VSS straps in met4 down both sides, each block tied on by its own pin
box("met4", VSS_STRAP[0], 0.0, VSS_STRAP[1], top)
box("met4", VDD_STRAP[0], 0.0, VDD_STRAP[1], top)
for block in (core_pins, srlatch_pins, bias_pins, ctrl_pins):
    to_strap(block["VSS"][0], -STRAP_VIA)
for block in (precharge_pins, srlatch_pins, bias_pins, ctrl_pins):
    to_strap(block["VDD"][0], STRAP_VIA)

# The core's VDD leaves on the met2 line that joins its two VDD trunks under its top edge
_, x0, y0, x1, y1 = core_pins["VDD"][0]
vdd_y = y1 - 0.5
hwire("met2", -(x0 + x1) / 2, STRAP_VIA, vdd_y, M2)
stack(STRAP_VIA, vdd_y, "met2", "met4")

# Bias to the core's tail: VBN and VBC down the left lane in met3
lane = {}
for net, trunk in (("VBN", VBN_TRUNK), ("VBC", VBC_TRUNK)):
    (_, _, by0, bx1, by1), (_, cx0, cy0, _, cy1) = bias_pins[net][0], core_pins[net][0]
    bias_y, core_y = (by0 + by1) / 2, (cy0 + cy1) / 2
    hwire("met2", trunk - 0.2, bias_pins[net][0][1] + 0.2, bias_y, M2)
    hwire("met2", trunk - 0.2, cx0 + 0.2, core_y, M2)
    via(trunk, bias_y, "met2", "met3")
    via(trunk, core_y, "met2", "met3")
    vwire("met3", trunk, core_y, bias_y, 0.3)
    lane[net.lower()] = (trunk, (core_y + bias_y) / 2)

# PD_B: the control block's buffer straight down to the bias across the gap
x, _ = centre(bias_pins["PD_B"][0])
vwire("met3", x, bias_pins["PD_B"][0][4] - 0.3, ctrl_pins["PDI_B"][0][2] + 0.3, 0.4)

# PD: the pin itself, not the buffered PDI, opens the reference switch and the bias clamps, so the bias
# starts one buffer delay earlier. It runs down over sa_ctrl in met4 and crosses the gap in met2.
(_, px0, py0, px1, py1), (_, bx0, by0, bx1, by1) = ctrl_pins["PD"][0], bias_pins["PD"][0]
pd_x, bias_pd_x, pd_y = (px0 + px1) / 2, (bx0 + bx1) / 2, bias_top + 0.35
via(pd_x, py1 - 0.3, "met3", "met4")
vwire("met4", pd_x, pd_y - 0.2, py1 - 0.1, M4)
stack(pd_x - 0.1, pd_y, "met2", "met4")
hwire("met2", pd_x - 0.3, bias_pd_x + 0.2, pd_y, M2)
via(bias_pd_x, pd_y, "met2", "met3")
vwire("met3", bias_pd_x, by1 - 0.3, pd_y + 0.2, 0.4)

# PDI_B across the gap in met3, then down in met4 to the output latch and the core
pdi_b_x, _ = centre(ctrl_pins["PDI_B"][0])
gap_y = bias_top + 1.1
hwire("met3", PDI_B_TRUNK - 0.2, pdi_b_x + 0.15, gap_y, 0.3)
via(PDI_B_TRUNK, gap_y, "met3", "met4")
(_, lx0, ly0, lx1, ly1), (_, cx0, cy0, cx1, cy1) = srlatch_pins["PD_B"][0], core_pins["PD_B"][0]
latch_y, core_y = (ly0 + ly1) / 2, (cy0 + cy1) / 2
vwire("met4", PDI_B_TRUNK, core_y - 0.2, gap_y + 0.2, M4)
stack(PDI_B_TRUNK, latch_y, "met2", "met4")
hwire("met2", PDI_B_TRUNK, lx0 + 0.2, latch_y, M2)
stack(cx1 - 0.05, core_y, "met2", "met4")

# Latch clock: sa_ctrl's SAE_INT over to the left in met4, down past the bias, back to the core's pin
(_, sx0, sy0, sx1, sy1), (_, kx0, ky0, kx1, ky1) = ctrl_pins["SAE_INT"][0], core_pins["SAE_INT"][0]
ctrl_sae, core_sae = ((sx0 + sx1) / 2, (sy0 + sy1) / 2), ((kx0 + kx1) / 2, (ky0 + ky1) / 2)
via(*ctrl_sae, "met3", "met4")
via(*core_sae, "met3", "met4")
hwire("met4", SAE_TRUNK - 0.2, ctrl_sae[0] + 0.2, ctrl_sae[1], M4)
hwire("met4", SAE_TRUNK - 0.2, core_sae[0] + 0.2, core_sae[1], M4)
vwire("met4", SAE_TRUNK, core_sae[1] - 0.2, ctrl_sae[1] + 0.2, M4)

# Precharge gate: sa_ctrl's PCH_N over to the right in met4 and down to the precharge block
(_, px0, py0, px1, py1), (_, qx0, qy0, qx1, qy1) = ctrl_pins["PCH_N"][0], precharge_pins["PCH_N"][0]
ctrl_pch, block_pch = ((px0 + px1) / 2, (py0 + py1) / 2), (PCH_TRUNK, (qy0 + qy1) / 2)
via(*ctrl_pch, "met3", "met4")
stack(*block_pch, "met2", "met4")
hwire("met4", ctrl_pch[0] - 0.2, PCH_TRUNK + 0.2, ctrl_pch[1], M4)
vwire("met4", PCH_TRUNK, block_pch[1] - 0.2, ctrl_pch[1] + 0.2, M4)

# DOUT and IREF up the right lane to the top edge
for pin, trunk in ((srlatch_pins["DOUT"][0], DOUT_TRUNK), (bias_pins["IREF"][0], IREF_TRUNK)):
    _, x0, y0, x1, y1 = pin
    y = (y0 + y1) / 2
    hwire("met2", x1 - 0.2, trunk + 0.2, y, M2)
    via(trunk, y, "met2", "met3")
    vwire("met3", trunk, y - 0.2, top, 0.3)

# Ports, in the order of the subcircuit: the array's pair at the bottom edge, the rest at the top
for net in ("BL", "BLB"):
    _, x0, y0, x1, y1 = precharge_pins[net][0]
    label(net, "met2", x0, y0, x1, y1)
for net in ("PD", "PCH", "SAE", "READY", "SEQ_READY", "SEQ_HOLD", "VDDS", "SEQ_RST_N"):
    _, x0, y0, x1, y1 = ctrl_pins[net][0]
    label(net, "met3", x0, y0, x1, y1)
label("DOUT", "met3", DOUT_TRUNK - 0.15, top - 0.6, DOUT_TRUNK + 0.15, top)
label("IREF", "met3", IREF_TRUNK - 0.15, top - 0.6, IREF_TRUNK + 0.15, top)
label("VSS", "met4", VSS_STRAP[0], top - 1.0, VSS_STRAP[1], top)
label("VDD", "met4", VDD_STRAP[0], top - 1.0, VDD_STRAP[1], top)

# Inner nets, named as in the schematic, so that a bench can probe them on any extraction of this cell
for net, (x, y) in lane.items():
    name(net, "met3", x, y)
name("pdi_b", "met4", PDI_B_TRUNK, gap_y)
name("sae_int", "met4", SAE_TRUNK, ctrl_sae[1])
name("pch_n", "met4", PCH_TRUNK, ctrl_pch[1])
for net, pin in (("latp", core_pins["LATP"][0]), ("latn", core_pins["LATN"][0]), ("pdi", ctrl_pins["PDI"][0])):
    name(net, pin[0], *centre(pin))

# Write the GDS and measure it
write(cell, sys.argv[1] if len(sys.argv) > 1 else f"{GDS}/sa_analog.gds")
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"sa_analog: width {x1 - x0:.2f} um, height {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.1f} um2")
