"""Capacitance balance of two nets"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# SPICE scale factors
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")

# Diffusion parameters of the drain (first) and source (third) terminal
DRAIN = ("ad", "pd")
SOURCE = ("as", "ps")


class BalanceError(RuntimeError):
    """The netlist could not be read or lacks what the measurement needs."""


@dataclass
class Net:
    capacitance: float = 0.0
    area: float = 0.0
    perimeter: float = 0.0
    capacitors: int = 0


@dataclass
class Balance:
    cell: str
    name_a: str
    name_b: str
    net_a: Net
    net_b: Net
    mutual: float

    @property
    def difference(self):
        return self.net_a.capacitance - self.net_b.capacitance

    def figures(self):
        """Name and value of every printed figure, in aF, um2 and um."""
        figures = {
            f"{self.name_a}_af": self.net_a.capacitance * 1e18,
            f"{self.name_b}_af": self.net_b.capacitance * 1e18,
            "difference_af": self.difference * 1e18,
            "mutual_af": self.mutual * 1e18,
        }
        for name, net in ((self.name_a, self.net_a), (self.name_b, self.net_b)):
            figures[f"{name}_diffusion_area_um2"] = net.area * 1e12
            figures[f"{name}_diffusion_perimeter_um"] = net.perimeter * 1e6
        return figures


def value(text):
    """Read a SPICE number with an optional scale factor; None if it does not parse."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    number, suffix = float(match.group(1)), match.group(2).lower()
    if not suffix:
        return number
    if suffix not in SCALES:
        return None
    return number * SCALES[suffix]


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def subcircuit(path, cell):
    """Lines of one subcircuit with their line numbers, continuations joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BalanceError(f"no netlist at {path}") from None
    except (OSError, UnicodeDecodeError) as err:
        raise BalanceError(f"cannot read {path}: {err}") from None

    # Join continuation lines to the line they extend
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    # Keep the body between .subckt CELL and its .ends
    body, inside, found = [], False, False
    for number, line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if found:
                raise BalanceError(f"{path}:{number}: cell {cell} is defined twice")
            inside = found = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append((number, line))
    if not found:
        raise BalanceError(f"{path}: no cell {cell}")
    if inside:
        raise BalanceError(f"{path}: cell {cell} has no .ends, the netlist is cut short")
    return body


def capacitor(path, number, fields):
    if len(fields) != 4 or value(fields[3]) is None:
        raise BalanceError(f"{path}:{number}: capacitor line does not parse: {' '.join(fields)}")
    return fields[1], fields[2], value(fields[3])


def device(path, number, fields):
    """Terminals and diffusion parameters of one device line."""
    nodes = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    if len(nodes) != 5 or any("=" in field for field in fields[1:6]):
        raise BalanceError(f"{path}:{number}: device line does not parse: {' '.join(fields)}")
    diffusion = {}
    for key in DRAIN + SOURCE:
        figure = value(parameters.get(key, ""))
        if figure is None:
            raise BalanceError(f"{path}:{number}: device {fields[0]} has no readable {key}")
        diffusion[key] = figure
    return nodes[:4], diffusion


def measure(path, cell, name_a, name_b):
    """Capacitance and diffusion of nets name_a and name_b of one cell."""
    if name_a == name_b:
        raise BalanceError(f"both nets are {name_a}, give two different nets")
    body = subcircuit(path, cell)
    nets = {name_a: Net(), name_b: Net()}
    seen = set()
    mutual = 0.0
    capacitors = 0

    for number, line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()

        # Capacitors
        if kind == "C":
            first, second, farads = capacitor(path, number, fields)
            capacitors += 1
            seen.update((first, second))
            for name, other in ((name_a, name_b), (name_b, name_a)):
                if on_net(first, name):
                    near, far = first, second
                elif on_net(second, name):
                    near, far = second, first
                else:
                    continue
                if on_net(far, name):
                    continue
                if on_net(far, other):
                    if name == name_a:
                        mutual += farads
                    continue
                nets[name].capacitance += farads
                nets[name].capacitors += 1

        # Devices
        elif kind == "X":
            terminals, diffusion = device(path, number, fields)
            seen.update(terminals)
            for name in nets:
                for terminal, (area, perimeter) in ((terminals[0], DRAIN), (terminals[2], SOURCE)):
                    if on_net(terminal, name):
                        nets[name].area += diffusion[area]
                        nets[name].perimeter += diffusion[perimeter]

        # Note the nodes of resistors
        elif kind == "R" and len(fields) >= 3:
            seen.update(fields[1:3])
        else:
            raise BalanceError(f"{path}:{number}: line does not parse: {line.strip()}")

    # Refuse a result that would rest on missing data
    for name in nets:
        if not any(on_net(node, name) for node in seen):
            raise BalanceError(f"{path}: net {name} has no piece in cell {cell}")
    if not capacitors:
        raise BalanceError(f"{path}: cell {cell} holds no capacitor, extract it with C")
    for name, net in nets.items():
        if not net.capacitors:
            raise BalanceError(f"{path}: net {name} has no capacitance to another net in cell {cell}")
    return Balance(cell, name_a, name_b, nets[name_a], nets[name_b], mutual)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.balance",
                                     description="capacitance balance of two nets in an extracted cell")
    parser.add_argument("netlist")
    parser.add_argument("cell")
    parser.add_argument("net_a")
    parser.add_argument("net_b")
    args = parser.parse_args(argv)
    try:
        balance = measure(args.netlist, args.cell, args.net_a, args.net_b)
    except BalanceError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, figure in balance.figures().items():
        print(f"{name} = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
