"""Helpers of the matched-row tests"""

from iguardmatch.layout.rows import Gate, Row


def device_lines(devices):
    return [(d["name"], d["d"], d["g"], d["s"], d["b"], d["m"]) for d in devices]


def held_dummies(p):
    """Dummy gates with a signal net on either side."""
    count = 0
    for r in p.layout_rows():
        for k, gate in enumerate(r.gates):
            if not gate.device and {r.regions[k], r.regions[k + 1]} != {p.rail}:
                count += 1
    return count


def row(gates, regions):
    """A row from symbols: "|" an end dummy, "." a dummy between units, a letter a device."""
    marks = {"|": Gate("", end=True), ".": Gate("")}
    return Row(tuple(marks.get(s, Gate(s)) for s in gates), tuple(regions))


def symbols(row):
    return "".join(g.device or ("|" if g.end else ".") for g in row.gates)
