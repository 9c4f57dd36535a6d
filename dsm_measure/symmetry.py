"""Side-to-side comparison of the first integrator's extracted wiring capacitance (python3 -m dsm_measure.symmetry FILE).

Each net of a mirror pair is compared with its mirror in its capacitance to VDD, to VSS, to the
other half (the sum over the opposite half's nets) and to every shared net. A figure matches when
it is within 10 % or 2 fF of its mirror, whichever is larger.
"""

import dataclasses
import sys
from collections import defaultdict

from .capacitors import cell_lines, number
from .waves import MeasureError

# the P half holds Cs1P and Ci1P (tsp, bsp, gn, OUTP); each N-half net is its mirror
P_HALF = ("INP", "bsp", "tsp", "gn", "OUTP", "C2P", "C1PA", "C1PB", "FOLDP", "TOPP")
N_HALF = ("INN", "bsn", "tsn", "gp", "OUTN", "C2N", "C1NA", "C1NB", "FOLDN", "TOPN")
PAIRS = (("gp", "gn"), ("INP", "INN"), ("tsp", "tsn"), ("OUTP", "OUTN"), ("bsp", "bsn"),
         ("C2P", "C2N"), ("C1PA", "C1NA"), ("C1PB", "C1NB"))
# The DAC puts VREFP on bsp and VREFN on bsn for the same D, so the references swap with the halves.
SWAPPED = {"VREFP": "VREFN", "VREFN": "VREFP"}
SUPPLIES = ("VDD", "VSS")
RELATIVE = 0.10
ABSOLUTE_F = 2e-15
# shared nets under this on both sides are checked but left out of the printed table
SHOWN_F = 0.5e-15


@dataclasses.dataclass
class Row:
    pair: str
    quantity: str
    first_f: float
    second_f: float

    @property
    def key(self):
        return (self.pair, self.quantity)

    @property
    def matched(self):
        return within(self.first_f, self.second_f)


def within(first, second):
    return abs(first - second) <= max(ABSOLUTE_F, RELATIVE * max(abs(first), abs(second)))


class Wiring:
    """The plain capacitors of one subcircuit, summed for each pair of nets."""

    def __init__(self, text, cell="integ1"):
        self.farads = defaultdict(float)
        self.names = {}
        count = 0
        for line in cell_lines(text, cell):
            words = line.split()
            if words[0][0].lower() != "c":
                continue
            if len(words) < 4 or "=" in words[3]:
                raise MeasureError(f"{cell}: can't read the capacitor '{line[:80]}'")
            first, second = words[1], words[2]
            value = number(words[3], f"{cell} {words[0]}")
            count += 1
            for net in (first, second):
                self.names.setdefault(net.lower(), net)
            if first.lower() != second.lower():
                self.farads[frozenset((first.lower(), second.lower()))] += value
        if not count:
            raise MeasureError(f"{cell}: no wiring capacitors")
        self.nets = set(self.names.values())

    def resolve(self, name):
        """A net by its name, or by the last part of a name with an instance prefix (xcmfb_c2p)."""
        if name.lower() in self.names:
            return self.names[name.lower()]
        found = [net for low, net in self.names.items() if low.endswith("_" + name.lower())]
        if len(found) != 1:
            what = "no net" if not found else f"{len(found)} nets ({', '.join(sorted(found))})"
            raise MeasureError(f"{what} named {name} in the extraction")
        return found[0]

    def between(self, first, second):
        return self.farads.get(frozenset((first.lower(), second.lower())), 0.0)


def figures(wiring, pairs=PAIRS, p_half=P_HALF, n_half=N_HALF):
    """Rows of every pair: VDD, VSS, the other half, then every shared net."""
    p_nets = [wiring.resolve(net) for net in p_half]
    n_nets = [wiring.resolve(net) for net in n_half]
    supplies = [wiring.resolve(net) for net in SUPPLIES]
    halves = {net.lower() for net in p_nets + n_nets}
    shared = {net for net in wiring.nets if net.lower() not in halves and net not in supplies}
    # a reference whose mirror has no capacitor at all still gets both rows
    shared |= {SWAPPED[net] for net in shared if net in SWAPPED and SWAPPED[net].lower() not in wiring.names}
    shared = sorted(shared, key=str.lower)

    def other(net):
        if net not in p_nets + n_nets:
            raise MeasureError(f"{net} is in neither half")
        opposite = n_nets if net in p_nets else p_nets
        return sum(wiring.between(net, far) for far in opposite)

    rows = []
    for first_name, second_name in pairs:
        first, second = wiring.resolve(first_name), wiring.resolve(second_name)
        label = f"{first_name}/{second_name}"
        for supply in supplies:
            rows.append(Row(label, supply, wiring.between(first, supply), wiring.between(second, supply)))
        rows.append(Row(label, "other half", other(first), other(second)))
        for net in shared:
            mirror = SWAPPED.get(net, net)
            if mirror.lower() in wiring.names:
                mirror = wiring.names[mirror.lower()]
            quantity = net if mirror == net else f"{net}/{mirror}"
            rows.append(Row(label, quantity, wiring.between(first, net), wiring.between(second, mirror)))
    return rows


def check(rows, known):
    """Misses not listed, listed misses, and listed entries that no longer miss."""
    missed = [row for row in rows if not row.matched]
    unlisted = [row for row in missed if row.key not in known]
    listed = [row for row in missed if row.key in known]
    stale = sorted(set(known) - {row.key for row in missed})
    return unlisted, listed, stale


def table(rows, known=None):
    known = known or {}
    lines = [f"{'pair':12} {'to':14} {'first fF':>9} {'second fF':>9}  verdict"]
    for row in rows:
        shown = row.quantity in SUPPLIES or row.quantity == "other half"
        if not shown and max(row.first_f, row.second_f) < SHOWN_F and row.matched:
            continue
        verdict = "match" if row.matched else f"known miss: {known[row.key]}" if row.key in known else "MISS"
        lines.append(f"{row.pair:12} {row.quantity:14} {row.first_f * 1e15:9.2f} {row.second_f * 1e15:9.2f}  {verdict}")
    return "\n".join(lines)


def main(path):
    with open(path) as handle:
        rows = figures(Wiring(handle.read()))
    print(table(rows))
    unlisted, _, _ = check(rows, {})
    return 1 if unlisted else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m dsm_measure.symmetry EXTRACTED.spice")
    try:
        sys.exit(main(sys.argv[1]))
    except (OSError, MeasureError) as error:
        sys.exit(f"dsm_measure.symmetry: error: {error}")
