# ==============================================================================
# binning.py        Kit FET subcircuits cut to the bin each device uses
# ==============================================================================
"""The kit's FET subcircuits each hold 48 binned model cards whose sheet
resistance depends on the instance's width, so ngspice copies every card for
every instance: the pair counter's 10,000 transistors took 6.4 GB and a
minute and a half of set-up. A copy of each subcircuit that keeps only the
card of one bin gives the same device with one card an instance."""

import re
from pathlib import Path

from agoring.ngspice import SimulationError

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
INCLUDE  = re.compile(r"^\s*\.include\s+(\S+)", re.I | re.M)
SCALE    = re.compile(r"^\s*\.options?\s+scale\s*=\s*(\S+)", re.I | re.M)
SUBCKT   = re.compile(r"^\.subckt\s+(\S+)\s", re.I)
BOUNDS   = ("lmin", "lmax", "wmin", "wmax")
SHEET    = "swx_nrds"

# A size on a bin's edge belongs to the bin above it, as in ngspice; the slack
# keeps a size written as 0.42 at scale 1u, 4.1999999999999995e-07 in floating
# point, on the edge.
EDGE_SLACK = 1e-9


def number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", word.strip().lower())
    if not match:
        raise SimulationError(f"unreadable SPICE number {word!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)

# ------------------------------------------------------------------------------
# Kit models
# ------------------------------------------------------------------------------


class BinnedDevice:
    """One kit FET subcircuit: its lines, and each model card's line span
    and bounds in metres."""

    def __init__(self, name, lines):
        self.name = name
        self.lines = lines
        self.cards = []
        index = 0
        while index < len(lines):
            if lines[index].lower().startswith(".model"):
                end = index + 1
                text = lines[index]
                while end < len(lines) and (lines[end].startswith(("+", "*"))
                                            or not lines[end].strip()):
                    if lines[end].startswith("+"):
                        text += " " + lines[end][1:]
                    end += 1
                bounds = {}
                for key in BOUNDS:
                    found = re.search(rf"\b{key}\s*=\s*(\S+)", text, re.I)
                    if found is None:
                        break
                    bounds[key] = number(found[1])
                if len(bounds) == len(BOUNDS):
                    self.cards.append((text.split()[1], index, end, bounds))
                index = end
            else:
                index += 1

    def card_for(self, width, length):
        """The one card whose bin holds a device of width by length metres."""
        def inside(low, value, high):
            return low * (1 - EDGE_SLACK) <= value < high * (1 - EDGE_SLACK)

        found = [card for card in self.cards
                 if inside(card[3]["lmin"], length, card[3]["lmax"])
                 and inside(card[3]["wmin"], width, card[3]["wmax"])]
        if len(found) != 1:
            raise SimulationError(f"{self.name} has {len(found)} bins for "
                                  f"w={width * 1e6:.4g} um l={length * 1e6:.4g} um")
        return found[0]

    def cut(self, card):
        """The subcircuit with one card, under a name of its own."""
        model, begin, end, _ = card
        name = f"{self.name}__{model.replace('.', '_bin')}"
        lines = self._without_cards()
        index = next(position for position, line in enumerate(lines) if line is None)
        lines[index:index + 1] = self.lines[begin:end]
        lines[0] = SUBCKT.sub(f".subckt {name} ", lines[0], count=1)
        return name, "\n".join(lines), ""

    def shared_cut(self, card, width):
        """The subcircuit of one card and one width, whose card stands
        outside it so that every instance of that size shares it. Only a
        card whose one instance-dependent value is the diffusion sheet
        resistance qualifies; None otherwise."""
        model, begin, end, _ = card
        card_text = "\n".join(self.lines[begin:end])
        used = set(re.findall(r"\b\w+\b", " ".join(re.findall(r"{([^}]*)}", card_text))))
        if used & (set(self.parameters) - {SHEET}) or SHEET not in self.parameters:
            return None
        expression = self.parameters[SHEET]
        if set(re.findall(r"[a-z_]\w*", expression, re.I)) - {"w", "nf"}:
            return None
        sheet = eval(expression, {"__builtins__": {}}, {"w": width, "nf": 1.0})
        label = f"{width:.6g}".replace(".", "p")
        name = f"{self.name}__{model.replace('.', '_bin')}_w{label}"
        base = model.rsplit(".", 1)[0]
        shared = self.lines[begin:end]
        shared = [line.replace("{" + SHEET + "}", f"{sheet:.10g}") for line in shared]
        shared[0] = re.sub(rf"^(\.model\s+){re.escape(model)}\b", rf"\g<1>{name}_card.1",
                           shared[0], flags=re.I)
        lines = [line for line in self._without_cards() if line is not None]
        lines = [re.sub(rf"\s{re.escape(base)}\s", f" {name}_card ", line, count=1)
                 if line.lower().startswith("m") else line for line in lines]
        lines[0] = SUBCKT.sub(f".subckt {name} ", lines[0], count=1)
        return name, "\n".join(lines), "\n".join(shared)

    def _without_cards(self):
        """The subcircuit's lines, its cards replaced by one None."""
        lines = []
        index = 0
        placed = False
        while index < len(self.lines):
            starts = [entry for entry in self.cards if entry[1] == index]
            if starts:
                if not placed:
                    lines.append(None)
                    placed = True
                index = starts[0][2]
                continue
            lines.append(self.lines[index])
            index += 1
        return lines

    @property
    def parameters(self):
        """The subcircuit's own parameters and their expressions."""
        text = " ".join(line[1:] if line.startswith("+") else line for line in self.lines
                        if line.startswith(("+", ".param", ".PARAM")))
        text = re.sub(r"^\s*\.param", " ", text, flags=re.I)
        text = re.sub(r"\s\.param\s", " ", text, flags=re.I)
        return {key: value.strip("{}") for key, value in
                re.findall(r"(\w+)\s*=\s*({[^}]*}|\S+)", text)
                if not key.lower().startswith(("delvto", "mult"))}


def included_files(path, seen=None):
    """A file and every file that it includes, depth first, each once."""
    seen = [] if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return seen
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    seen.append(path)
    for include in INCLUDE.findall(path.read_text(errors="replace")):
        included_files(path.parent / include.strip("\"'"), seen)
    return seen


def kit_models(header):
    """Binned FET subcircuits and the scale option of the files that a
    sign-off header includes."""
    devices = {}
    scales = set()
    for path in included_files(header):
        text = path.read_text(errors="replace")
        scales.update(number(value) for value in SCALE.findall(text))
        if ".model" not in text.lower():
            continue
        lines = text.splitlines()
        start = None
        for index, line in enumerate(lines):
            if start is None and SUBCKT.match(line):
                start = index
            elif start is not None and line.lower().startswith(".ends"):
                name = SUBCKT.match(lines[start])[1]
                device = BinnedDevice(name, lines[start:index + 1])
                if device.cards:
                    devices[name] = device
                start = None
    if not devices:
        raise SimulationError(f"{header} includes no binned FET model")
    if len(scales) != 1:
        raise SimulationError(f"{header} sets the scale option to {sorted(scales)}")
    return devices, scales.pop()


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------


def prebin(text, devices, scale):
    """The netlist with each call of a binned kit FET sent to the cut of its
    own bin, and the cut subcircuits with their shared cards; returns both
    texts and the count of devices moved."""
    cuts = {}
    made = {}
    moved = 0
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in devices:
            lines.append(line)
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise SimulationError(f"{words[0]} of {words[5]} gives no width or length")
        if number(sizes.get("nf", "1")) != 1:
            raise SimulationError(f"{words[0]} of {words[5]} has fingers, which this cut "
                                  "does not bin")
        device = devices[words[5]]
        width = number(sizes["w"])
        card = device.card_for(width * scale, number(sizes["l"]) * scale)
        key = (device.name, card[0], width)
        if key not in made:
            made[key] = device.shared_cut(card, width) or device.cut(card)
        name, body, shared = made[key]
        cuts[name] = (body, shared)
        words[5] = name
        lines.append(" ".join(words))
        moved += 1
    parts = [shared for _, shared in cuts.values() if shared]
    parts += [cuts[name][0] for name in sorted(cuts)]
    return "\n".join(lines) + "\n", "\n".join(parts) + "\n", moved


def prebinned_library(header, library, target):
    """Writes target: the cut subcircuits, then the library with its FETs on
    them. Returns the count of devices moved."""
    devices, scale = kit_models(header)
    text, cuts, moved = prebin(Path(library).read_text(errors="replace"), devices, scale)
    if not moved:
        raise SimulationError(f"{library} calls no binned kit FET")
    Path(target).write_text(f"* {Path(library).name} on the kit's FETs cut to one bin, "
                            "written by agoring/binning.py\n" + cuts + text)
    return moved

# ------------------------------------------------------------------------------
# Mismatch drawn outside ngspice
# ------------------------------------------------------------------------------
# ngspice draws each AGAUSS of the kit's FET subcircuits once an instance, in
# the order the instances stand in the deck, so a deck that holds only some
# of a netlist's cells gives each device another draw. In this copy each
# draw is a parameter of its FET subcircuit, passed down from its cell, so
# that a device keeps its draw in every deck that holds it.
AGAUSS   = re.compile(r"AGAUSS\(0,\s*1(?:\.0)?,\s*1\)", re.I)
DRAW     = "mm"
CELL_KEY = "mm_{device}_{index}"


def explicit_mismatch(text):
    """The library with every AGAUSS(0,1,1) of a subcircuit made a parameter
    of it, and each cell's calls passing their own; returns the text and,
    for each cell, the parameter names in order."""
    lines = text.splitlines()
    draws = {}
    subckt = None
    header = None
    for number, line in enumerate(lines):
        found = SUBCKT.match(line)
        if found:
            subckt, header = found[1], number
            continue
        if line.lower().startswith(".ends"):
            subckt = None
            continue
        if subckt is None or line.startswith("*"):
            continue

        def name(match):
            draws.setdefault(subckt, [header, 0])
            draws[subckt][1] += 1
            return f"{DRAW}{draws[subckt][1]}"
        lines[number] = AGAUSS.sub(name, line)
    for subckt, (header, count) in draws.items():
        lines[header] += "".join(f" {DRAW}{index}=0" for index in range(1, count + 1))

    counts = {subckt: count for subckt, (_, count) in draws.items()}
    keys = {}
    subckt = None
    for number, line in enumerate(lines):
        found = SUBCKT.match(line)
        if found:
            subckt, header = found[1], number
            keys[subckt] = []
            continue
        if line.lower().startswith(".ends"):
            subckt = None
            continue
        words = line.split()
        if subckt is None or len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        count = counts.get(words[5], 0)
        if not count or subckt in counts:
            continue
        names = [CELL_KEY.format(device=words[0].lower(), index=index)
                 for index in range(1, count + 1)]
        lines[number] += "".join(f" {DRAW}{index}={{{key}}}"
                                 for index, key in enumerate(names, start=1))
        lines[header] += "".join(f" {key}=0" for key in names)
        keys[subckt] += names
    return "\n".join(lines) + "\n", {cell: names for cell, names in keys.items() if names}
