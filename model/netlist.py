import re

# The extracted core is flat, with each block's inner nets prefixed (xdet_gate); the
# schematic keeps the hierarchy (xdet.gate).
BLOCKS = {"detector": "xdet", "replica": "xrep", "preamp": "xpre", "latch": "xsa"}


class NetlistError(ValueError):
    pass


class Device:
    def __init__(self, line, subcircuit):
        tokens = line.split()
        if len(tokens) < 6:
            raise NetlistError(f"device line too short: {line}")
        self.line = line
        self.subcircuit = subcircuit
        self.drain, self.gate, self.source, self.body = tokens[1:5]
        self.model = tokens[5]
        self.parameters = {}
        for token in tokens[6:]:
            if "=" in token:
                key, value = token.split("=", 1)
                self.parameters[key.lower()] = value
        self.tail = " ".join(tokens[5:])

    def size(self, key, default=None):
        if key not in self.parameters:
            if default is None:
                raise NetlistError(f"device has no {key}: {self.line}")
            return default
        return spice_number(self.parameters[key])

    @property
    def area(self):
        # square metres, all fingers and copies
        return self.size("w") * self.size("l") * self.size("m", 1.0)

    def terminals(self):
        return {self.drain, self.source}


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2), 1.0)


class Core:
    """The MOS devices of the core, found by their nets."""

    def __init__(self, text):
        self.hierarchical = re.search(r"^\.subckt\s+detector\b", text, re.M | re.I) is not None
        if not re.search(r"^\.subckt\s+core\b", text, re.M | re.I):
            raise NetlistError("no core subcircuit in the netlist")
        self.devices = []
        subcircuit = None
        lines = joined(text)
        for line in lines:
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                subcircuit = lowered.split()[1]
            elif lowered.startswith(".ends"):
                subcircuit = None
            elif lowered.startswith("x") and subcircuit and re.search(r"\bsg13_lv_[np]mos\b", lowered):
                self.devices.append(Device(line, subcircuit))

    def probe(self, block, net):
        prefix = BLOCKS[block]
        return f"xcore.{prefix}.{net}" if self.hierarchical else f"xcore.{prefix}_{net}"

    def net(self, block, net):
        # a block's inner net, as its devices name it
        return net if self.hierarchical else f"{BLOCKS[block]}_{net}"

    def _scope(self, block):
        if self.hierarchical:
            cell = {"detector": "detector", "replica": "detector", "preamp": "preamp",
                    "latch": "strongarm"}[block]
            return [device for device in self.devices if device.subcircuit == cell]
        return [device for device in self.devices if device.subcircuit == "core"]

    def find(self, block, gate, terminals=None, kind="nmos"):
        found = [device for device in self._scope(block)
                 if device.gate == gate and device.model.endswith(kind)
                 and device.drain != device.source
                 and (terminals is None or device.terminals() == set(terminals))]
        if not found:
            raise NetlistError(f"no {kind} of the {block} with its gate on {gate}")
        return found

    def rf_transistor(self):
        block = "detector"
        return self.find(block, self.net(block, "gate"),
                         (self.net(block, "drainn"), self.net(block, "source")))

    def sides(self):
        """Groups of fingers that mismatch as one device, by stage."""
        groups = {}
        for block in ("detector", "replica"):
            gate = self.net(block, "gate")
            source = self.net(block, "source")
            vref = "vref" if self.hierarchical else "vbdet"
            groups[f"{block}_rf"] = ("pair", self.find(block, gate, (self.net(block, "drainn"), source)))
            groups[f"{block}_dc"] = ("pair", self.find(block, vref, (self.net(block, "drainp"), source)))
        if self.hierarchical:
            loads = {"detector_loadp": ("detector", "outp"), "detector_loadn": ("detector", "outn"),
                     "replica_loadp": ("replica", "outp"), "replica_loadn": ("replica", "outn")}
        else:
            loads = {"detector_loadp": ("detector", "dp"), "detector_loadn": ("detector", "dn"),
                     "replica_loadp": ("replica", "rp"), "replica_loadn": ("replica", "rn")}
        for name, (block, out) in loads.items():
            found = [device for device in self.find(block, out, kind="pmos") if out in device.terminals()]
            if not found:
                raise NetlistError(f"no diode load on {out}")
            groups[name] = ("load", found)
        for net in ("dp", "dn", "rp", "rn"):
            groups[f"preamp_{net}"] = ("preamp", self.find("preamp", net))
        latch_in = ("inp", "inn") if self.hierarchical else ("ap", "an")
        for net in latch_in:
            groups[f"latch_{net}"] = ("latch", self.find("latch", net))
        for net in ("outp", "outn"):
            gate = self.net("latch", net)
            outputs = {self.net("latch", "outp"), self.net("latch", "outn")}
            for kind in ("nmos", "pmos"):
                found = [device for device in self.find("latch", gate, kind=kind) if device.drain in outputs
                         or device.source in outputs]
                if not found:
                    raise NetlistError(f"no cross-coupled {kind} on {gate}")
                groups[f"latch_cross_{kind}_{net}"] = ("latch", found)
        return groups


def joined(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines
