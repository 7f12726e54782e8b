# Layout primitives shared by the block scripts

import pathlib

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44), "hvtp": (78, 44),
}
PINS = {"met1": (68, 16, 5), "met2": (69, 16, 5), "met3": (70, 16, 5), "met4": (71, 16, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20), "via3": (0.20, 0.20)}
GRID = 0.005

SD = 0.29            # source/drain strip between gates
M1, M2, M3 = 0.26, 0.30, 0.40
PAD = {"n": 0.275, "p": 0.32}   # gate contact centre past the diffusion edge; a PMOS contact keeps 0.235 from its diffusion
TAP = 0.29

_target = []


def begin(name):
    """Start a new cell; every primitive below draws into it."""
    cell = gdstk.Cell(name)
    _target[:] = [cell]
    return cell


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    _target[0].add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                   layer=number, datatype=datatype))


def places(start, stop, size, space):
    count = max(1, int((stop - start + space) / (size + space) + 1e-6))
    first = snap(start + (stop - start - count * size - (count - 1) * space) / 2)
    return [first + round(index * (size + space), 3) for index in range(count)]


def cuts(layer, x0, y0, x1, y1):
    size, space = CUTS[layer]
    for x in places(x0, x1, size, space):
        for y in places(y0, y1, size, space):
            box(layer, x, y, x + size, y + size)


def hwire(layer, x0, x1, y, width):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def via(x, y, lower, upper):
    """Via stack from lower to upper at (x, y), with the landing pads each cut needs."""
    order = ["li", "met1", "met2", "met3", "met4"]
    for layer in order[order.index(lower):order.index(upper)]:
        if layer == "li":
            box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            cuts("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        elif layer == "met1":
            box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
            cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
        elif layer == "met2":
            box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
            cuts("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        else:
            box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            cuts("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def label(net, layer, x0, y0, x1, y1):
    """A port: metal, its pin shape and its text, in the top cell."""
    number, pin, text = PINS[layer]
    box(layer, x0, y0, x1, y1)
    _target[0].add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=pin))
    _target[0].add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=text))


def name(net, layer, x, y):
    """A text that names an inner net of the top cell, with no pin shape, so that it is no port."""
    number, _, text = PINS[layer]
    _target[0].add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=text))


class Island:
    """One diffusion with its gates: strip and gate centres, and the contact rows above and below."""

    def __init__(self, x0, y0, w, l, sides, kind="n", lvt=False, hvt=False, contacts=True):
        self.y0, self.y1 = y0, y0 + w
        self.strips = [snap(x0 + SD / 2 + index * (SD + l)) for index in range(len(sides) + 1)]
        self.gates = [snap(strip + SD / 2 + l / 2) for strip in self.strips[:-1]]
        self.top, self.bottom = self.y1 + PAD[kind], self.y0 - PAD[kind]
        pad = PAD[kind]
        x1 = self.strips[-1] + SD / 2
        self.x0, self.x1 = x0, x1

        # diffusion and implants
        box("diff", x0, y0, x1, self.y1)
        box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, self.y1 + 0.125)
        if lvt:
            box("lvtn", self.gates[0] - l / 2 - 0.18, y0 - 0.18, self.gates[-1] + l / 2 + 0.18, self.y1 + 0.18)
        if hvt:
            box("hvtp", self.gates[0] - l / 2 - 0.18, y0 - 0.18, self.gates[-1] + l / 2 + 0.18, self.y1 + 0.18)

        # source and drain strips
        for x in self.strips:
            cuts("licon", x - 0.085, y0 + 0.08, x + 0.085, self.y1 - 0.08)
            box("li", x - 0.085, y0, x + 0.085, self.y1)
            cuts("mcon", x - 0.085, y0 + 0.08, x + 0.085, self.y1 - 0.08)
            box("met1", x - M1 / 2, y0 + 0.02, x + M1 / 2, self.y1 - 0.02)

        # gates, each contacted on its own side
        for x, side in zip(self.gates, sides):
            top = side == "top"
            edge = self.y1 if top else y0
            sign = 1 if top else -1
            reach = pad + 0.165
            box("poly", x - l / 2, y0 - (0.13 if top else reach), x + l / 2, self.y1 + (reach if top else 0.13))
            if not contacts:
                continue
            centre = edge + sign * pad
            if l < 0.33:
                box("poly", x - 0.165, centre - 0.165, x + 0.165, centre + 0.165)
            box("licon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
            box("npc", x - 0.185, centre - 0.185, x + 0.185, centre + 0.185)
            box("li", x - 0.165, centre - 0.1, x + 0.165, centre + 0.1)
            box("mcon", x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
            box("met1", x - 0.16, min(centre - sign * 0.14, centre + sign * 0.185),
                x + 0.16, max(centre - sign * 0.14, centre + sign * 0.185))

    def tie_dummy(self, gate, strip, side):
        """Short a dummy gate to its outer strip in li; the inner strip is the same net, so LVS drops it."""
        y = self.top if side == "top" else self.bottom
        x = self.strips[strip]
        box("li", x - 0.085, min(y, self.y0), x + 0.085, max(y, self.y1))
        box("li", min(x, self.gates[gate]) - 0.085, y - 0.1, max(x, self.gates[gate]) + 0.085, y + 0.1)

    def bus(self, y, indices, x0, x1):
        """A met2 bus at y joining the listed strips through via1."""
        hwire("met2", x0, x1, y, M2)
        for index in indices:
            cuts("via1", self.strips[index] - 0.075, y - 0.075, self.strips[index] + 0.075, y + 0.075)


def tap_bar(x0, y0, x1, y1, kind="p", inset=0.12):
    """A straight tap with li and met1 along it; contacts stop inset from the ends, where bars cross."""
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 > y1 - y0:
        box("li", x0, y0 + 0.06, x1, y1 - 0.06)
        box("met1", x0, y0 + 0.015, x1, y1 - 0.015)
        cuts("licon", x0 + inset, y0 + 0.06, x1 - inset, y1 - 0.06)
        cuts("mcon", x0 + inset, y0 + 0.06, x1 - inset, y1 - 0.06)
    else:
        box("li", x0 + 0.06, y0, x1 - 0.06, y1)
        box("met1", x0 + 0.015, y0, x1 - 0.015, y1)
        cuts("licon", x0 + 0.06, y0 + inset, x1 - 0.06, y1 - inset)
        cuts("mcon", x0 + 0.06, y0 + inset, x1 - 0.06, y1 - inset)


def resistor(x, y, length=20.0, width=0.69, horizontal=False):
    """res_high_po with its poly heads, from its bottom end at (x, y) up, or from its left end to the right when
    horizontal; returns the two head centres along its length."""
    centre, start = (y, x) if horizontal else (x, y)

    def draw(layer, side0, end0, side1, end1):
        if horizontal:
            box(layer, end0, side0, end1, side1)
        else:
            box(layer, side0, end0, side1, end1)

    half = width / 2
    body = length + 4.16
    draw("poly", centre - half, start, centre + half, start + body)
    draw("polyres", centre - half, start + 2.08, centre + half, start + 2.08 + length)
    draw("npc", centre - half - 0.095, start - 0.095, centre + half + 0.095, start + body + 0.095)
    for low, high in ((start, start + 2.16), (start + body - 2.16, start + body)):
        draw("licon", centre - 0.095, low + 0.08, centre + 0.095, high - 0.08)
        draw("li", centre - half, low, centre + half, high)
        if horizontal:
            cuts("mcon", low + 0.07, centre - half + 0.08, high - 0.07, centre + half - 0.08)
        else:
            cuts("mcon", centre - half + 0.08, low + 0.07, centre + half - 0.08, high - 0.07)
        draw("met1", centre - half + 0.05, low + 0.03, centre + half - 0.05, high - 0.03)
    return start + 1.08, start + body - 1.08


def mim(x0, y0, width, length):
    """A cap_mim_m3_1 with its lower left capm corner at (x0, y0): met3 bottom plate 0.2 around, via3 over the
    whole plate 0.2 in from the capm edge and a met4 top plate over the cuts, as the kit's own generator draws it."""
    x1, y1 = x0 + width, y0 + length
    box("capm", x0, y0, x1, y1)
    box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    cuts("via3", x0 + 0.26, y0 + 0.26, x1 - 0.26, y1 - 0.26)
    box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)


def poly_contact(x, y):
    """A poly pad contacted up to a met1 pad at (x, y); the gate's own poly must reach the pad."""
    box("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("li", x - 0.165, y - 0.1, x + 0.165, y + 0.1)
    box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def gate_via(island, indices, y):
    """via1 from the listed gates' contact pads to a met2 bus at y."""
    for index in indices:
        x = island.gates[index]
        cuts("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def short_island(island, side):
    """Tie a dummy island's gate and both strips together in li, so LVS drops it."""
    y = island.top if side == "top" else island.bottom
    for x in island.strips:
        box("li", x - 0.085, min(y, island.y0), x + 0.085, max(y, island.y1))
    box("li", island.strips[0] - 0.085, y - 0.1, island.strips[-1] + 0.085, y + 0.1)


def pins(path):
    """Ports of a drawn block, read back from its GDS: net name to (layer, x0, y0, x1, y1) of each pin shape."""
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    found = {}
    for text in top.labels:
        for pin in top.polygons:
            (x0, y0), (x1, y1) = pin.bounding_box()
            if (pin.layer, pin.datatype) in [(n, p) for n, p, _ in PINS.values()] and pin.layer == text.layer \
                    and x0 <= text.origin[0] <= x1 and y0 <= text.origin[1] <= y1:
                layer = next(name for name, (n, _, _) in PINS.items() if n == pin.layer)
                found.setdefault(text.text, []).append((layer, x0, y0, x1, y1))
    return found


def write(cell, path, name=None):
    """Write the cell and every cell it references, then print its size."""
    out = pathlib.Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(name or cell.name, unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, written to {out}")
