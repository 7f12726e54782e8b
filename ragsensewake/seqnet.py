#!/usr/bin/env python3
"""Sequencer kit-cell netlister."""

import argparse
import glob
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "VDDS", "VPB": "VDDS", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NODES = ("VDDS", "VSS")
TIE_CELL = "sky130_fd_sc_hd__conb_1"
TIE_PIN = {"1": "HI", "0": "LO"}

# The kit's CDL gives every device sa = sb = 0.265 um, the contacted diffusion
# length past the gate edge, and that replaces the generic 0.29 um. Every source
# and drain is costed as one such end: area W * 0.265 and perimeter
# 2 * (W + 0.265). A diffusion shared by two devices is counted for each, so the
# total errs high (Magic's extraction of the kit's dfrtp_1 layout gives about
# 18 % less junction area).
DIFFUSION_LENGTH = 0.265

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.IGNORECASE)
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def report(message):
    print(f"seqnet: {message}", flush=True)


# Verilog reading

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=#])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"cannot read the Verilog at line {line}: {text[position:position + 30]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class TokenStream:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("the Verilog ends early")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r} in the Verilog, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name in the Verilog, found {value!r}")
        return value


def constant_bits(text):
    """Return the bits of a sized binary constant, most significant first."""
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width, base, digits = match.groups()
    digits = digits.replace("_", "").lower()
    if base.lower() != "b":
        if re.search(r"[xz?]", digits):
            raise NetlistError(f"constant {text} has unknown bits")
        digits = format(int(digits, {"o": 8, "d": 10, "h": 16}[base.lower()]), "b")
    width = int(width) if width else len(digits)
    digits = digits.rjust(width, "0")[-width:]
    for bit in digits:
        if bit not in "01":
            raise NetlistError(f"constant {text} has an unknown bit, which has no kit-cell form")
    return list(digits)


class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


def read_range(stream):
    stream.take("[")
    _, high = stream.take()
    stream.take(":")
    _, low = stream.take()
    stream.take("]")
    return int(high), int(low)


def read_expression(stream, module):
    """Return the bits of an expression, most significant first.

    A bit is either ('net', name) or ('const', '0' or '1').
    """
    kind, value = stream.peek()
    if value == "{":
        stream.take("{")
        bits = []
        while True:
            bits.extend(read_expression(stream, module))
            if stream.peek()[1] == ",":
                stream.take(",")
                continue
            stream.take("}")
            return bits
    if kind == "constant":
        stream.take()
        return [("const", bit) for bit in constant_bits(value)]
    if kind == "name":
        name = stream.name()
        if stream.peek()[1] == "[":
            stream.take("[")
            _, high = stream.take()
            if stream.peek()[1] == ":":
                stream.take(":")
                _, low = stream.take()
            else:
                low = high
            stream.take("]")
            high, low = int(high), int(low)
            step = -1 if high >= low else 1
            return [("net", f"{name}[{index}]") for index in range(high, low + step, step)]
        if name in module.ranges:
            high, low = module.ranges[name]
            step = -1 if high >= low else 1
            return [("net", f"{name}[{index}]") for index in range(high, low + step, step)]
        return [("net", name)]
    raise NetlistError(f"cannot read the Verilog expression at {value!r}")


def read_module(stream):
    stream.take("module")
    module = Module(stream.name())
    if stream.peek()[1] == "(":
        stream.take("(")
        while True:
            module.ports.append(stream.name())
            if stream.peek()[1] != ",":
                break
            stream.take(",")
        stream.take(")")
    stream.take(";")

    while True:
        kind, word = stream.peek()
        if word == "endmodule":
            stream.take()
            return module

        # Declarations
        if word in ("input", "output", "inout", "wire"):
            stream.take()
            width = read_range(stream) if stream.peek()[1] == "[" else None
            while True:
                name = stream.name()
                if word != "wire":
                    module.directions[name] = word
                if width is not None:
                    module.ranges[name] = width
                if stream.peek()[1] == ",":
                    stream.take(",")
                    continue
                stream.take(";")
                break
            continue

        # Continuous assignments
        if word == "assign":
            stream.take()
            target = read_expression(stream, module)
            stream.take("=")
            source = read_expression(stream, module)
            stream.take(";")
            if len(target) != len(source):
                raise NetlistError("an assign in the Verilog has unequal widths")
            module.assigns.extend(zip(target, source))
            continue

        # Cell instances
        if kind == "name":
            cell = stream.name()
            if stream.peek()[1] == "#":
                raise NetlistError(f"instance of {cell} has parameters, which a kit cell never takes")
            instance = stream.name()
            stream.take("(")
            pins = {}
            while stream.peek()[1] != ")":
                stream.take(".")
                pin = stream.name()
                stream.take("(")
                if stream.peek()[1] == ")":
                    bits = []
                else:
                    bits = read_expression(stream, module)
                stream.take(")")
                if len(bits) > 1:
                    raise NetlistError(f"pin {pin} of {instance} takes {len(bits)} bits")
                pins[pin] = bits[0] if bits else None
                if stream.peek()[1] != ")":
                    stream.take(",")
            stream.take(")")
            stream.take(";")
            module.instances.append((cell, instance, pins))
            continue

        raise NetlistError(f"cannot read the Verilog statement at {word!r}")


def read_verilog(path, top):
    with open(path) as handle:
        stream = TokenStream(tokenize(handle.read()))
    modules = {}
    while stream.peek()[0] is not None:
        module = read_module(stream)
        modules[module.name] = module
    if top not in modules:
        raise NetlistError(f"module {top} is not in {path}")
    if len(modules) > 1:
        raise NetlistError(f"{path} holds {len(modules)} modules; the netlist must be flat")
    return modules[top]


# Kit cells

def read_kit_cells(pdk_root):
    """Return the kit's cell subcircuits and the pin directions from its CDL."""
    cells_dir = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    netlists = sorted(glob.glob(os.path.join(cells_dir, "spice", "*.spice")))
    if not netlists:
        raise NetlistError(f"no kit SPICE netlists under {cells_dir}/spice")

    subcircuits = {}
    for path in netlists:
        with open(path) as handle:
            lines = handle.read().splitlines()
        current = None
        for line in lines:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = [line]
                name = words[1].lower()
            elif current is not None:
                current.append(line)
                if words and words[0].lower() == ".ends":
                    subcircuits[name] = current
                    current = None

    directions = {}
    cdl = os.path.join(cells_dir, "cdl", "sky130_fd_sc_hd.cdl")
    with open(cdl) as handle:
        current = None
        for line in handle:
            words = line.split()
            if words and words[0].upper() == ".SUBCKT":
                current = words[1].lower()
                directions[current] = {}
            elif words and words[0].upper() == "*.PININFO" and current:
                for item in words[1:]:
                    pin, _, direction = item.rpartition(":")
                    directions[current][pin] = direction
            else:
                current = None
    return subcircuits, directions


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    value = float(match.group(1))
    return value * SPICE_SCALE.get(match.group(2) or "", 1.0)


def format_number(value):
    return f"{value:.6g}"


def add_junctions(name, lines):
    """Return a cell's subcircuit with junction areas on every MOS line."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    result = []
    devices = 0
    for line in joined:
        words = line.split()
        model = next((word for word in words[1:] if MOS_MODEL.match(word)), None)
        if not words or not words[0].upper().startswith("X") or model is None:
            result.append(line)
            continue
        values = {}
        for word in words:
            key, equals, value = word.partition("=")
            if equals:
                values[key.lower()] = value
        if "w" not in values:
            raise NetlistError(f"{name}: MOS line has no w: {line}")
        if "nf" in values and spice_number(values["nf"]) != 1:
            raise NetlistError(f"{name}: multi-finger device, which the diffusion rule does not cover: {line}")
        devices += 1
        if all(key in values for key in ("ad", "as", "pd", "ps")):
            result.append(line)
            continue
        if any(key in values for key in ("ad", "as", "pd", "ps")):
            raise NetlistError(f"{name}: MOS line has only some junction values: {line}")
        width = spice_number(values["w"])
        area = format_number(width * DIFFUSION_LENGTH)
        perimeter = format_number(2 * (width + DIFFUSION_LENGTH))
        result.append(f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}")
    return result, devices


# Netlist building

class Nets:
    """Union of Verilog nets joined by assigns, with one SPICE name each."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def has_devices(lines):
    """Tell whether a subcircuit holds any device, as a tap or fill cell does not."""
    body = [line.split() for line in lines[1:-1]]
    return any(words and words[0][0].upper() not in "*+." for words in body)


def build_netlist(module, subcircuits, directions, port_order=None):
    nets = Nets()
    constants = {}

    # Join assigned nets
    for target, source in module.assigns:
        if target[0] != "net":
            raise NetlistError("an assign drives a constant")
        if source[0] == "const":
            constants.setdefault(source[1], []).append(target[1])
        else:
            nets.join(target[1], source[1])

    # Name the ports, in the order that the macro instantiates them
    if port_order is None:
        port_order = module.ports
    elif sorted(port_order) != sorted(module.ports):
        raise NetlistError(f"the port order {' '.join(port_order)} does not list the module's ports "
                           f"{' '.join(module.ports)}")
    port_bits = []
    for port in port_order:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        if port in module.ranges:
            raise NetlistError(f"port {port} is a bus; split it before netlisting")
        port_bits.append(port)
    names = {}
    for port in port_bits:
        root = nets.find(port)
        if root in names:
            raise NetlistError(f"ports {names[root]} and {port.upper()} are one net, which needs a buffer cell")
        names[root] = port.upper()
    taken = {name.lower() for name in names.values()} | {node.lower() for node in SUPPLY_NODES}

    def node(net):
        root = nets.find(net)
        if root not in names:
            base = spice_name(root)
            candidate = base
            count = 1
            while candidate.lower() in taken:
                candidate = f"{base}_{count}"
                count += 1
            taken.add(candidate.lower())
            names[root] = candidate
        return names[root]

    # Leave out cells with no devices (taps and fills)
    instances = []
    left_out = {}
    for cell, instance, pins in module.instances:
        key = cell.lower()
        if key in subcircuits and not has_devices(subcircuits[key]):
            if any(bit is not None for bit in pins.values()):
                raise NetlistError(f"instance {instance} is a {cell}, which has no devices, yet has signal pins")
            left_out[key] = left_out.get(key, 0) + 1
        else:
            instances.append((cell, instance, pins))

    # Add one tie cell for any constant left in the netlist
    tie_needed = set(constants)
    for _, _, pins in instances:
        for bit in pins.values():
            if bit is not None and bit[0] == "const":
                tie_needed.add(bit[1])
    tie_nodes = {}
    if tie_needed:
        tie_pins = {}
        for value in sorted(tie_needed):
            tie_nodes[value] = f"tie_{TIE_PIN[value].lower()}"
            taken.add(tie_nodes[value])
            tie_pins[TIE_PIN[value]] = ("tie", tie_nodes[value])
        instances.append((TIE_CELL, "seqnet_tie", tie_pins))
        for value, targets in constants.items():
            for target in targets:
                root = nets.find(target)
                if root in names:
                    raise NetlistError(f"constant {value} drives {names[root]}; tie it in synthesis")
                names[root] = tie_nodes[value]

    lines = []
    used = {}
    for cell, instance, pins in instances:
        key = cell.lower()
        if key not in subcircuits:
            raise NetlistError(f"instance {instance} is a {cell}, which has no kit SPICE netlist")
        used[key] = subcircuits[key]
        order = subcircuits[key][0].split()[2:]
        pin_directions = directions.get(key, {})
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {instance} connects pins {sorted(unknown)} that {cell} does not have")
        connections = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pins.get(pin) is not None:
                    raise NetlistError(f"instance {instance} drives supply pin {pin} from the Verilog")
                connections.append(SUPPLY_PINS[pin])
                continue
            bit = pins.get(pin)
            if bit is None:
                if pin_directions.get(pin) != "O":
                    raise NetlistError(f"input {pin} of {instance} is left open")
                connections.append(f"{spice_name(instance)}_{pin.lower()}_open")
            elif bit[0] == "tie":
                connections.append(bit[1])
            elif bit[0] == "const":
                connections.append(tie_nodes[bit[1]])
            else:
                connections.append(node(bit[1]))
        lines.append(f"X{spice_name(instance)} {' '.join(connections)} {cell}")
    return [name.upper() for name in port_bits], lines, used, left_out


def write_files(module, ports, lines, used, source, netlist_path, cells_path):
    header = f"* wake_seq kit-cell netlist, generated by ragsensewake/seqnet.py from {source}"
    with open(netlist_path, "w") as handle:
        handle.write(header + "\n\n")
        handle.write(f".subckt {module.name} {' '.join(ports + list(SUPPLY_NODES))}\n")
        for line in lines:
            handle.write(line + "\n")
        handle.write(f".ends {module.name}\n")

    devices = 0
    with open(cells_path, "w") as handle:
        handle.write("* sky130_fd_sc_hd cells of wake_seq with junction areas, "
                     f"generated by ragsensewake/seqnet.py from the kit's SPICE netlists\n")
        handle.write(f"* Junctions: ad = as = W * {DIFFUSION_LENGTH}, "
                     f"pd = ps = 2 * (W + {DIFFUSION_LENGTH}), in um and um^2\n")
        for name in sorted(used):
            cell_lines, count = add_junctions(name, used[name])
            devices += count
            handle.write("\n" + "\n".join(cell_lines) + "\n")
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Turn the sequencer's gate netlist into kit-cell SPICE.")
    parser.add_argument("verilog", nargs="?", default="build/flow/results/sky130hd/wake_seq/base/6_final.v")
    parser.add_argument("--top", default="wake_seq")
    parser.add_argument("--ports", help="the subcircuit's pin order, as names separated by spaces "
                        "(default: the Verilog module's order)")
    parser.add_argument("--netlist", default="build/seq/wake_seq.spice")
    parser.add_argument("--cells", default="build/seq/kit_cells.spice")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    try:
        # Read the gate netlist
        report(f"reading {args.verilog}")
        module = read_verilog(args.verilog, args.top)
        report(f"{len(module.instances)} instances, ports {' '.join(module.ports)}")

        # Read the kit
        subcircuits, directions = read_kit_cells(args.pdk_root)
        report(f"{len(subcircuits)} kit subcircuits read")

        # Build and write
        port_order = args.ports.split() if args.ports else None
        ports, lines, used, left_out = build_netlist(module, subcircuits, directions, port_order)
        devices = write_files(module, ports, lines, used, args.verilog, args.netlist, args.cells)
    except (NetlistError, OSError) as error:
        print(f"seqnet: error: {error}", file=sys.stderr)
        return 1

    report(f"cells used: {', '.join(sorted(used))}")
    if left_out:
        counts = ", ".join(f"{count} {name}" for name, count in sorted(left_out.items()))
        report(f"left out, as they hold no devices: {counts}")
    report(f"subcircuit pins: {' '.join(ports + list(SUPPLY_NODES))}")
    report(f"wrote {args.netlist} ({len(lines)} instances) and {args.cells} ({devices} MOS lines with junctions)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
