"""Capacitance between nets of a cell in a SPICE netlist: the kit's MIM units and plain capacitors."""

import dataclasses
import re

from .waves import MeasureError

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


@dataclasses.dataclass
class Capacitance:
    units: int = 0           # MIM instances, each counted m times
    area_um2: float = 0.0    # MIM area with the corner's edge bias, (w + dw) (l + dw) per unit
    plain_f: float = 0.0     # plain capacitors, such as an extraction's

    def farads(self, mim_ca_ff_um2):
        return self.area_um2 * mim_ca_ff_um2 * 1e-15 + self.plain_f


def number(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def cell_lines(text, cell):
    """The element lines of one subcircuit, continuation lines joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text.replace("\r", ""))
    lines, inside, found = [], False, False
    for line in joined.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", line).strip()
        if not line or line[0] == "*":
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if found:
                raise MeasureError(f"the netlist defines {cell} twice")
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise MeasureError(f"the netlist has no subcircuit {cell}")
    return lines


def between(text, cell, first, second, dw_um=0.0):
    """Capacitance between two nets of a cell, in either orientation."""
    nets = {first.lower(), second.lower()}
    if len(nets) != 2:
        raise MeasureError(f"{first} and {second} are one net")
    found = Capacitance()
    for line in cell_lines(text, cell):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x" and any(word.lower() == MIM for word in words):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 3 or positional[-1].lower() != MIM:
                raise MeasureError(f"{cell}: can't read the MIM instance '{line[:80]}'")
            if {net.lower() for net in positional[:2]} != nets:
                continue
            settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            for key in ("w", "l"):
                if key not in settings:
                    raise MeasureError(f"{cell}: MIM instance {words[0]} has no {key}")
            w = number(settings["w"], f"{cell} {words[0]} w")
            length = number(settings["l"], f"{cell} {words[0]} l")
            count = number(settings.get("m", "1"), f"{cell} {words[0]} m")
            if count < 1 or count != int(count) or w <= 0 or length <= 0:
                raise MeasureError(f"{cell}: MIM instance {words[0]} has w={w}, l={length}, m={count}")
            found.units += int(count)
            found.area_um2 += count * (w + dw_um) * (length + dw_um)
        elif kind == "c":
            if len(words) < 4:
                raise MeasureError(f"{cell}: can't read the capacitor '{line[:80]}'")
            if {net.lower() for net in words[1:3]} == nets:
                found.plain_f += number(words[3], f"{cell} {words[0]}")
    return found


def on_net(text, cell, net, dw_um=0.0):
    """Every MIM unit and plain capacitor of a cell with a terminal on the net."""
    others = set()
    for line in cell_lines(text, cell):
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and positional and positional[-1].lower() == MIM:
            terminals = positional[:2]
        elif words[0][0].lower() == "c":
            terminals = words[1:3]
        else:
            continue
        lowered = [terminal.lower() for terminal in terminals]
        if net.lower() in lowered and lowered[0] != lowered[1]:
            others.add(lowered[1] if lowered[0] == net.lower() else lowered[0])
    total = Capacitance()
    for other in sorted(others):
        part = between(text, cell, net, other, dw_um)
        total.units += part.units
        total.area_um2 += part.area_um2
        total.plain_f += part.plain_f
    return total
