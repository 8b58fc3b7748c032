"""The extracted core split into the blocks that the model simulates, and the tank's passives."""

import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8$", re.IGNORECASE)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_1$", re.IGNORECASE)

# nets that join two blocks inside vco_core: the pair's common source, the varactor bias and
# the bank's switch plate biases
SHARED = ("tail", "vbv", "vboff", "vbon")

# inner net prefixes that name the block, as the extraction names them after the schematic
PREFIXES = {"xvar_": "varactor", "xbank_": "bank", "xtail_": "tail", "xbias_": "bias"}

BLOCK_PORTS = {
    "varactor": ["TANKP", "TANKN", "VTUNE", "vbv", "VSS"],
    "bank": ["TANKP", "TANKN", "BAND0", "BAND1", "VBOFF", "VBON", "VDD", "VSS"],
    "pair": ["TANKP", "TANKN", "IREF", "ISS_EN", "ISS_1_EN", "VDD", "VSS"],
}

TANK = ("tankp", "tankn")


class NetlistError(ValueError):
    """A netlist that the model can't read or split."""


def number(text, params=None):
    """A SPICE number, or {name} of a known parameter."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if params is None or name not in params:
            raise NetlistError(f"unknown parameter {text}")
        return params[name]
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, element lines)} of every .subckt in the text."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt: {line!r}")
            current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends outside a .subckt: {line!r}")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def parameters(text):
    """Plain numeric .param values in the text, by lower-case name."""
    found = {}
    for line in logical_lines(text):
        words = line.split(None, 1)
        if words[0].lower() != ".param" or len(words) < 2:
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*([^\s=]+)", words[1]):
            found[key.lower()] = number(value)
    return found


class Element:
    """One netlist line: its name, nets, model (X lines) or value, and parameters."""

    def __init__(self, line, params=None):
        self.line = line
        words = line.split()
        self.name = words[0]
        kind = self.name[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        self.params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                self.params[key.lower()] = number(value)
        if kind == "x":
            if len(positional) < 2:
                raise NetlistError(f"an instance needs nets and a model: {line!r}")
            self.nets, self.model, self.value = positional[:-1], positional[-1], None
        elif kind in "crl":
            if len(positional) != 3:
                raise NetlistError(f"two nets and a value expected: {line!r}")
            self.nets, self.model = positional[:2], None
            self.value = number(positional[2], params)
        else:
            raise NetlistError(f"element kind {kind!r} is not expected here: {line!r}")

    @property
    def kind(self):
        if self.model is None:
            return self.name[0].lower()
        if MOS.match(self.model):
            return "mos"
        if MIM.match(self.model):
            return "mim"
        return "other"


def block_of_net(net):
    for prefix, block in PREFIXES.items():
        if net.lower().startswith(prefix):
            return block
    return None


def joined_nets(elements, boundary):
    """The root of each inner net, the nets outside boundary joined through devices and never
    through parasitic capacitors; find.nets lists them."""
    parent = {}

    def find(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for element in elements:
        inner = [net.lower() for net in element.nets if net.lower() not in boundary]
        for net in inner:
            parent.setdefault(net, net)
        if element.model is not None:
            for net in inner[1:]:
                parent[find(net)] = find(inner[0])
    find.nets = list(parent)
    return find


def is_pair(element):
    """A cross-coupled device: gate on one tank net, channel from the other to the tail."""
    if element.kind != "mos":
        return False
    drain, gate, source = (net.lower() for net in element.nets[:3])
    return gate in TANK and {drain, source} == {"tail", TANK[1 - TANK.index(gate)]}


class Core:
    """The extracted vco_core, its elements sorted into blocks and wiring."""

    def __init__(self, ports, lines):
        self.ports = ports
        self.elements = [Element(line) for line in lines]
        if not self.elements:
            raise NetlistError("vco_core has no elements")
        lower_ports = {port.lower() for port in ports}
        for needed in ("tankp", "tankn", "vtune", "vss", "vdd"):
            if needed not in lower_ports:
                raise NetlistError(f"vco_core has no port {needed.upper()}")

        # An extraction drawn before the bank had its own bias string holds no vboff or vbon,
        # and its bank block would run with the switch plates tied to VSS, so it is refused.
        nets = {net.lower() for element in self.elements for net in element.nets}
        for needed in SHARED:
            if needed not in nets:
                raise NetlistError(f"vco_core has no net {needed}")
        self.boundary = lower_ports | set(SHARED)
        self._split()

    def _split(self):
        find = joined_nets(self.elements, self.boundary)
        names = {}
        for net in find.nets:
            block = block_of_net(net)
            if block is None:
                continue
            root = find(net)
            if names.setdefault(root, block) != block:
                raise NetlistError(f"inner net {net} joins blocks {names[root]} and {block}")
        self.net_block = {net: names.get(find(net), "bias") for net in find.nets}

        self.blocks = {"varactor": [], "bank": [], "pair": [], "bias": [], "other": []}
        self.wiring = []
        self.cross = []
        for element in self.elements:
            nets = [net.lower() for net in element.nets]
            owners = [self.net_block[net] for net in nets if net in self.net_block]
            if owners:
                block = owners[0]
                if any(owner != block for owner in owners):
                    self.cross.append(element)
                self.blocks[block if block != "tail" else "pair"].append(element)
            elif element.model is None:
                if any(net in TANK for net in nets):
                    if "tail" in nets:
                        self.blocks["pair"].append(element)
                    else:
                        self.wiring.append(element)
            elif is_pair(element):
                self.blocks["pair"].append(element)
            elif element.kind == "mim" and set(nets) == set(TANK):
                self.blocks["bank"].append(element)
            elif all(net == "vss" for net in nets):
                self.blocks["other"].append(element)
            else:
                self.blocks["bias"].append(element)
        for block in ("varactor", "bank", "pair"):
            if not any(element.model for element in self.blocks[block]):
                raise NetlistError(f"vco_core holds no device of the {block}")
        pairs = [element for element in self.blocks["pair"] if is_pair(element)]
        if len(pairs) != 2:
            raise NetlistError(f"{len(pairs)} cross-coupled devices found, expected 2")

    def subckt(self, block, name):
        """The block as a subcircuit; nets of other blocks are tied to VSS."""
        ports = BLOCK_PORTS[block]
        port_of = {port.lower(): port for port in ports}
        own = {"varactor": ("varactor",), "bank": ("bank",), "pair": ("pair", "tail")}[block]
        lines = [f".subckt {name} {' '.join(ports)}"]
        for element in self.blocks[block]:
            nets = []
            for net in element.nets:
                low = net.lower()
                if low in port_of:
                    nets.append(port_of[low])
                elif low == "tail" and block == "pair":
                    nets.append("tail")
                elif self.net_block.get(low) in own:
                    nets.append(net)
                else:
                    nets.append("VSS")
            words = element.line.split()
            rest = words[1 + len(element.nets):]
            lines.append(" ".join([element.name] + nets + rest))
        lines.append(f".ends {name}")
        return "\n".join(lines) + "\n"

    def wiring_capacitance(self):
        """Differential capacitance of the wiring between the tank nets and static nets."""
        to_ground = {"tankp": 0.0, "tankn": 0.0}
        across = 0.0
        for element in self.wiring:
            first, second = (net.lower() for net in element.nets)
            if {first, second} == set(TANK):
                across += element.value
            elif first in TANK and second not in TANK:
                to_ground[first] += element.value
            elif second in TANK:
                to_ground[second] += element.value
        return across + (to_ground["tankp"] + to_ground["tankn"]) / 4.0

    def pair_device(self, drain):
        """The cross-coupled device whose drain is the named tank net."""
        for element in self.blocks["pair"]:
            if is_pair(element) and drain.lower() in (element.nets[0].lower(),
                                                      element.nets[2].lower()):
                return element
        raise NetlistError(f"no cross-coupled device with its drain on {drain}")


class Top:
    """The inductor branch and lead capacitors of cievco24, from its netlist."""

    def __init__(self, top_lines, inductor_lines, params):
        self.elements = [Element(line, params) for line in top_lines
                         if line.split()[0][0].lower() in "crl"]
        instances = [line.split() for line in top_lines if line.split()[0][0].lower() == "x"]
        inductors = [words for words in instances if words[-1].lower() == "tank_inductor"]
        if len(inductors) != 1:
            raise NetlistError("cievco24 must hold one tank_inductor")
        self.inductor_nets = [net.lower() for net in inductors[0][1:3]]
        inductor = [Element(line, params) for line in inductor_lines]
        self.inductance = sum(element.value for element in inductor if element.kind == "l")
        self.inductor_resistance = sum(element.value for element in inductor if element.kind == "r")
        if self.inductance <= 0 or self.inductor_resistance <= 0:
            raise NetlistError("tank_inductor needs a positive L and R")
        routes = [element for element in self.elements if element.kind == "r"
                  and {net.lower() for net in element.nets} & set(TANK)]
        if len(routes) != 2:
            raise NetlistError(f"{len(routes)} tank route resistors found in cievco24, expected 2")
        self.route_resistance = sum(element.value for element in routes)
        nets = set(TANK) | set(self.inductor_nets)
        self.lead_capacitance = sum(element.value for element in self.elements
                                    if element.kind == "c"
                                    and {net.lower() for net in element.nets} & nets) / 4.0

    @property
    def series_resistance(self):
        return self.inductor_resistance + self.route_resistance


def read_core(netlist_text):
    found = subcircuits(netlist_text)
    if "vco_core" not in found:
        raise NetlistError("the netlist holds no vco_core")
    ports, lines = found["vco_core"]
    return Core(ports, lines)


def read_top(top_text, netlist_text, route_text):
    top = subcircuits(top_text)
    cells = subcircuits(netlist_text)
    if "cievco24" not in top:
        raise NetlistError("no cievco24 subcircuit")
    if "tank_inductor" not in cells:
        raise NetlistError("the netlist holds no tank_inductor")
    return Top(top["cievco24"][1], cells["tank_inductor"][1], parameters(route_text))


# vco_macro's flat extraction: the core's and the buffer's inner nets carry their instance
# names, and the tank routes join the core, the buffer inputs and the landing pads
MACRO_CORE = "xcore_"
MACRO_BUFFER = "xbuf_"
CORE_PORTS = ["TANKP", "TANKN", "VTUNE", "BAND0", "BAND1", "IREF", "ISS_EN", "ISS_1_EN", "VBB",
              "VDD", "VSS"]
BUFFER_PORTS = ["TANKP", "TANKN", "VBIAS", "VBB", "ISS_EN", "OUTP", "OUTN", "VDD", "VSS"]
STRAY_LIMIT = 1e-15


def split_macro(netlist_text):
    """The netlist text with the flat vco_macro regrouped into vco_core and vco_buffer.

    The new vco_macro holds the two instances, so every element stays once and the circuit is
    the same. Elements on the buffer's inner nets or its outputs go to vco_buffer, every other
    one (the routes and pads too) to vco_core, and an element that joins both is refused.
    """
    found = subcircuits(netlist_text)
    if "vco_macro" not in found:
        raise NetlistError("the netlist holds no vco_macro")
    ports, lines = found["vco_macro"]
    lower = [port.lower() for port in ports]
    for needed in ("indp", "indn", "vtune", "band0", "band1", "iref", "iss_en", "iss_1_en",
                   "outp", "outn", "vdd", "vss"):
        if needed not in lower:
            raise NetlistError(f"vco_macro has no port {needed.upper()}")
    port = {name.lower(): name for name in ports}
    shared = set(lower) - {"outp", "outn"} | {"vbb"}

    elements = [Element(line) for line in lines]
    find = joined_nets(elements, shared)
    owner = {}
    for net in find.nets:
        if net.startswith(MACRO_BUFFER) or net in ("outp", "outn"):
            side = "buffer"
        elif net.startswith(MACRO_CORE):
            side = "core"
        else:
            continue
        root = find(net)
        if owner.setdefault(root, side) != side:
            raise NetlistError(f"inner net {net} joins the core and the buffer")

    core_names = {"indp": "TANKP", "indn": "TANKN", "vbb": "VBB"}
    buffer_names = {"indp": "TANKP", "indn": "TANKN", "iref": "VBIAS", "vbb": "VBB"}
    buffer_ports = {name.lower() for name in BUFFER_PORTS}
    core, buffer = [], []
    buffer_devices = 0
    strays = 0.0
    for element in elements:
        sides = {owner.get(find(net.lower()), "core") for net in element.nets
                 if net.lower() not in shared}
        if len(sides) > 1:
            raise NetlistError(f"{element.name} joins the core and the buffer")
        side = sides.pop() if sides else "core"
        names, prefix, target = ((buffer_names, MACRO_BUFFER, buffer) if side == "buffer"
                                 else (core_names, MACRO_CORE, core))
        nets = []
        for net in element.nets:
            if net.lower() in names:
                nets.append(names[net.lower()])
            elif net.lower().startswith(prefix):
                nets.append(net[len(prefix):])
            else:
                nets.append(net)
        # A buffer net's coupling to a pin of the core alone (VTUNE, a band bit) lands on VSS,
        # as long as it stays a stray.
        if side == "buffer":
            foreign = [index for index, net in enumerate(nets)
                       if net.lower() in shared and net.lower() not in buffer_ports]
            if foreign and element.kind != "c":
                raise NetlistError(f"{element.name} joins the buffer to {nets[foreign[0]]}")
            for index in foreign:
                nets[index] = "VSS"
                strays += element.value
        words = element.line.split()
        target.append(" ".join([element.name] + nets + words[1 + len(element.nets):]))
        if side == "buffer" and element.kind == "mos":
            buffer_devices += 1
    if not buffer_devices:
        raise NetlistError("vco_macro holds no device of the buffer")
    if strays > STRAY_LIMIT:
        raise NetlistError(f"{strays * 1e15:.3g} fF from the buffer to the core's own pins")

    macro = [f".subckt vco_macro {' '.join(ports)}",
             "XCORE {indp} {indn} {vtune} {band0} {band1} {iref} {iss_en} {iss_1_en} VBB {vdd} "
             "{vss} vco_core".format(**port),
             "XBUF {indp} {indn} {iref} VBB {iss_en} {outp} {outn} {vdd} {vss} "
             "vco_buffer".format(**port),
             ".ends vco_macro"]
    text = [f".subckt vco_core {' '.join(CORE_PORTS)}", *core, ".ends vco_core",
            f".subckt vco_buffer {' '.join(BUFFER_PORTS)}", *buffer, ".ends vco_buffer", *macro]

    # the rest of the file (the inductor) as it was
    kept, inside = [], False
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "vco_macro":
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            kept.append(line)
    return "\n".join(kept + text) + "\n"


def move_pair_gate(netlist_text, drain, gate_net):
    """The netlist text with the gate of vco_core's pair device on drain moved onto gate_net."""
    device = read_core(netlist_text).pair_device(drain)
    return move_gate(netlist_text, "vco_core", device.name, gate_net)


def move_gate(netlist_text, cell, device, gate_net):
    """The netlist text with the gate of one device of a subcircuit moved onto gate_net."""
    lines = netlist_text.splitlines()
    inside = False
    changed = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == device:
            follower = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
            if follower.startswith("+"):
                raise NetlistError(f"{device} continues on the next line")
            words[2] = gate_net
            lines[index] = " ".join(words)
            changed += 1
    if changed != 1:
        raise NetlistError(f"{device} found {changed} times in {cell}")
    return "\n".join(lines) + "\n"


def varactor_gates(core):
    """The two inner nets on the varactor devices' gates, TANKP side first."""
    gates = {}
    for element in core.blocks["varactor"]:
        if element.kind == "mim":
            nets = [net.lower() for net in element.nets]
            for tank in TANK:
                if tank in nets:
                    other = nets[1 - nets.index(tank)]
                    if other not in core.boundary:
                        gates.setdefault(tank, set()).add(element.nets[1 - nets.index(tank)])
    devices = {element.nets[1] for element in core.blocks["varactor"] if element.kind == "mos"}
    found = []
    for tank in TANK:
        nets = gates.get(tank, set()) & devices
        if len(nets) != 1:
            raise NetlistError(f"no single varactor gate coupled to {tank.upper()}: {sorted(nets)}")
        found.append(nets.pop())
    return found
