"""Kickback at INN under full-scale steps at INP"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import comparator
from . import corners, crosscheck, devicedata, runs

TEMPLATE = "kickback_step.sp.j2"
RESISTANCE = 10e3
CAPACITANCE = 200e-15
PERIOD = 2e-9
OVERDRIVE = 1e-3
INP_EDGE = 20e-12
PATTERN = ("low", "low", "low", "above", "high", "high", "high", "below") * 2
SKIP = 2
LEVELS = ("low", "above", "high", "below")
THRESHOLDS = (0.3, 0.9)
STEP = 2e-12

# Points of the cross-check
CHECK_CORNER = "ff_hot"
CHECK_THRESHOLDS = (0.3, 0.6, 0.9)
CHECK_STAGES = ("split_tail", "plain")

# A device below this current (A) at an operating point is off
OFF_CURRENT = 1e-9
# Below this share of IBIAS at the threshold the INN device is starved, and the prediction flagged
STARVED_SHARE = 0.1
# 2 phiF of the body-effect law, V
SURFACE_POTENTIAL = 0.8

# Nets of the cell. The model holds each bias net (the split-tail stage's coupling gate and
# PMOS bias, and the plain stage's sense load and fold nodes) at its operating point of the
# INP level
PORTS = ("inp", "inn", "clk", "ibias", "outp", "outn", "vdd")
BIAS_NETS = ("ibias", "g", "pb", "pd", "fp", "fn")
FIXED_NETS = ("vdd", "vss", "inp", "inn") + BIAS_NETS
EQUALISER_GATES = ("eq", "eqb")
CLOCK = "clk"
# EQB = NAND(CLKB, C2), and C2 falls slowly after CLKB rises
DELAY_NET = "c2"
DELAY_INPUT = "clkb"



class KickbackError(RuntimeError):
    """A kickback prediction or run could not be set up, or its point is outside the formula."""


# Table data of one device kind at one finger width and length
class Device:
    """Current, capacitances and gate charge per micron of width on the tables' grid.

    A length between two swept lengths is interpolated, the capacitances linearly in L and
    the current linearly in 1/L. Below the first vds the current follows a parabola through
    zero that meets the tables' current and output conductance there, and below vgs 0 it
    falls by a subthreshold slope. The gate charge is the tables' gate capacitance integrated
    from vgs 0, and outside the grid it goes on with the edge capacitances (below vgs 0 with
    the overlap alone).
    """

    KEYS = ("id_per_um", "gds_per_um", "cg_per_um", "cd_per_um", "cgd_per_um", "cdg_per_um")
    SLOPE = 0.06

    def __init__(self, table, l_um, w_um=1.0):
        lengths = table.lengths
        tolerance = devicedata.GRID_TOLERANCE
        if not lengths[0] - tolerance <= l_um <= lengths[-1] + tolerance:
            raise KickbackError(f"{table.path}: L = {l_um:g} um is outside the swept lengths "
                                f"{lengths[0]:g} to {lengths[-1]:g} um")
        self.table = table
        self.vgs = list(devicedata.grid(devicedata.VGS_SWEEP))
        self.vds = list(devicedata.grid(devicedata.VDS_SWEEP))
        self.vgs_step, self.vds_step = devicedata.VGS_SWEEP[2], devicedata.VDS_SWEEP[2]

        self.grid = self._sweep(l_um, w_um)
        self.overlap = self.value("cgd_per_um", self.vgs[-1], self.vds[-1])
        self.charge_grid = self._integrate()

    def _sweep(self, length, width):
        grid = {key: [] for key in self.KEYS}
        for vds in self.vds:
            rows = [self.table.between(length, vds, vgs, w_um=width) for vgs in self.vgs]
            for key in self.KEYS:
                grid[key].append([row[key] for row in rows])
        return grid

    def _integrate(self):
        """Gate charge from vgs 0 and the first vds: along vds at vgs 0, then along vgs"""
        cg, cgd = self.grid["cg_per_um"], self.grid["cgd_per_um"]
        base = [0.0]
        for i in range(1, len(self.vds)):
            base.append(base[-1] - 0.5 * (cgd[i][0] + cgd[i - 1][0]) * (self.vds[i] - self.vds[i - 1]))
        charge = []
        for i in range(len(self.vds)):
            row = [base[i]]
            for j in range(1, len(self.vgs)):
                row.append(row[-1] + 0.5 * (cg[i][j] + cg[i][j - 1]) * (self.vgs[j] - self.vgs[j - 1]))
            charge.append(row)
        return charge

    def _place(self, vgs, vds):
        """Grid cell and fractions of a bias; both axes are evenly spaced"""
        gs = min(max(vgs, self.vgs[0]), self.vgs[-1])
        ds = min(max(vds, self.vds[0]), self.vds[-1])
        x = (ds - self.vds[0]) / self.vds_step
        y = (gs - self.vgs[0]) / self.vgs_step
        i = min(int(x), len(self.vds) - 2)
        j = min(int(y), len(self.vgs) - 2)
        return i, j, x - i, y - j

    @staticmethod
    def _weigh(grid, place):
        i, j, fi, fj = place
        return ((1 - fi) * ((1 - fj) * grid[i][j] + fj * grid[i][j + 1])
                + fi * ((1 - fj) * grid[i + 1][j] + fj * grid[i + 1][j + 1]))

    def value(self, key, vgs, vds):
        return self._weigh(self.grid[key], self._place(vgs, vds))

    def values(self, keys, vgs, vds):
        place = self._place(vgs, vds)
        return [self._weigh(self.grid[key], place) for key in keys]

    def current(self, vgs, vds):
        if vds <= 0:
            return 0.0
        if vds < self.vds[0]:
            edge = self.vds[0]
            current = self.current(vgs, edge)
            slope = self.value("gds_per_um", vgs, edge)
            if vgs < self.vgs[0]:
                slope *= self._subthreshold(vgs)
            linear = max(2 * current / edge - slope, current / edge)
            square = (current - linear * edge) / edge ** 2
            return linear * vds + square * vds ** 2
        found = self.value("id_per_um", vgs, vds)
        if vgs < self.vgs[0]:
            found *= self._subthreshold(vgs)
        return found

    def _subthreshold(self, vgs):
        return math.exp(max(vgs - self.vgs[0], -40 * self.SLOPE) / self.SLOPE)

    def charge(self, vgs, vds):
        gs = min(max(vgs, self.vgs[0]), self.vgs[-1])
        ds = min(max(vds, self.vds[0]), self.vds[-1])
        place = self._place(gs, ds)
        found = self._weigh(self.charge_grid, place)
        if vgs != gs:
            found += (self.overlap if vgs < gs else self._weigh(self.grid["cg_per_um"], place)) * (vgs - gs)
        if vds != ds:
            found -= self._weigh(self.grid["cgd_per_um"], place) * (vds - ds)
        return found

    def oxide(self):
        """Gate capacitance in strong inversion without the two overlaps"""
        return self.value("cg_per_um", self.vgs[-1], self.vds[0]) - 2 * self.overlap


_DEVICES = {}


def device_data(tables, device, l_um=None):
    """Device data of an instance at its finger width and its length (or l_um) within the
    tables, kept once a table, width and length

    A finger narrower or wider than the swept widths is read at the nearest of them.
    """
    table = tables(device.model)
    length = device.l_um if l_um is None else l_um
    width = table.held_width(device.finger_um)
    key = (str(table.path), device.model, round(length, 6), round(width, 6))
    if key not in _DEVICES:
        _DEVICES[key] = Device(table, length, width)
    return _DEVICES[key]


def within_tables(tables, device):
    lengths = tables(device.model).lengths
    return lengths[0] - devicedata.GRID_TOLERANCE <= device.l_um <= lengths[-1] + devicedata.GRID_TOLERANCE


def clamped(tables, device):
    """Device data at the nearest swept length, and the factor that scales its current to the device's"""
    lengths = tables(device.model).lengths
    length = min(max(device.l_um, lengths[0]), lengths[-1])
    return device_data(tables, device, length), length / device.l_um


def body_term(source):
    """sqrt(2 phiF + vsb) - sqrt(2 phiF), to which the rise of a threshold is taken as proportional"""
    return math.sqrt(SURFACE_POTENTIAL + max(source, 0.0)) - math.sqrt(SURFACE_POTENTIAL)


# Schematic of the cell
@dataclass(frozen=True)
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w_um: float         # whole width of the instance
    l_um: float
    finger_um: float    # width of one of its m copies

    @property
    def polarity(self):
        return -1 if self.model.endswith("pmos") else 1


@dataclass
class Schematic:
    """The cell's devices sorted by their part in the kickback model."""

    nodes: tuple            # AN, AP, then the input devices' source nodes
    devices: list           # devices with a channel terminal on a model node
    clocked: list           # double-tail gates on AN and AP
    switches: list          # equaliser switches between AN and AP
    inn_device: Instance
    inp_device: Instance
    inn_gates: list         # every device with its gate on INN
    every: list


def instances(text):
    """Instances of the kit's 1.2 V devices in a netlist; w is the whole width of the m copies."""
    return [Instance(d.name, d.drain.lower(), d.gate.lower(), d.source.lower(), d.model, d.w_um, d.l_um,
                     d.finger_um)
            for d in comparator.parse_devices(text)]


def schematic(design):
    every = instances(comparator.netlist(design))
    inn = [d for d in every if d.gate == "inn" and "ap" in (d.drain, d.source)]
    inp = [d for d in every if d.gate == "inp" and "an" in (d.drain, d.source)]
    if len(inn) != 1 or len(inp) != 1:
        raise KickbackError(f"{design.name}: expected one input device on each side, found "
                            f"{len(inp)} on INP and {len(inn)} on INN")
    nodes = ("an", "ap") + tuple(dict.fromkeys(d.source for d in (inp[0], inn[0])))

    # Sort the devices by what they touch
    devices, clocked, switches = [], [], []
    for device in every:
        channel = {device.drain, device.source} & set(nodes)
        if channel and device.gate in EQUALISER_GATES:
            switches.append(device)
        elif channel:
            devices.append(device)
        elif device.gate in ("an", "ap"):
            clocked.append(device)
    for device in devices:
        outside = {device.drain, device.gate, device.source} - set(nodes) - set(FIXED_NETS)
        if outside:
            raise KickbackError(f"{design.name}: {device.name} reaches {', '.join(sorted(outside))}, "
                                f"which the kickback model does not hold")
    if sorted(d.gate for d in clocked) != ["an", "ap"] or len({d.source for d in clocked}) != 1:
        raise KickbackError(f"{design.name}: expected one double-tail gate on each preamplifier "
                            f"output, on one tail")
    return Schematic(nodes, devices, clocked, switches, inn[0], inp[0],
                     [d for d in every if d.gate == "inn"], every)


# Operating points of the comparator
def level_voltage(level, vcm, vdd):
    return {"low": 0.0, "above": vcm + OVERDRIVE, "high": vdd, "below": vcm - OVERDRIVE}[level]


def operating_points(design, point, folder):
    """Node voltages, currents and thresholds with CLK low at each INP level, and the
    double-tail gates' thresholds with CLK high."""
    parts = schematic(design)
    nodes = list(parts.nodes) + [net for net in BIAS_NETS
                                 if any(net in (d.gate, d.drain, d.source) for d in parts.devices)]
    nodes += sorted({d.source for d in parts.clocked})
    listed = parts.devices + parts.clocked
    try:
        figures = runs.run(design, point, folder, TEMPLATE, operating_points=True,
                           nodes=[(node, f"v({node})" if node in PORTS else f"v(xdut.{node})")
                                  for node in nodes],
                           instances=[(d.name, d.model) for d in listed],
                           clocked=[(d.name, d.model) for d in parts.clocked])
    except runs.RunError as err:
        raise KickbackError(str(err)) from None
    return read_levels(figures, nodes, [d.name for d in listed], [d.name for d in parts.clocked])


def read_levels(figures, nodes, names, clocked):
    """Each level's v_NODE, id_NAME and vth_NAME, and clocked_vth_NAME under "clocked"."""
    wanted = {"clocked": [f"clocked_vth_{name.lower()}" for name in clocked]}
    for level in LEVELS:
        wanted[level] = ([f"{level}_v_{node}" for node in nodes]
                         + [f"{level}_{kind}_{name.lower()}" for name in names for kind in ("id", "vth")])
    missing = [key for keys in wanted.values() for key in keys if key not in figures]
    if missing:
        raise KickbackError(f"the operating-point run printed no {', '.join(missing[:3])}")
    levels = {"clocked": {key: figures[key] for key in wanted["clocked"]}}
    for level in LEVELS:
        levels[level] = {key[len(level) + 1:]: figures[key] for key in wanted[level]}
    return levels


# Timing of the clocked stages from the tables
def net_capacitance(parts, tables, net, vdd):
    """Gates and diffusions on a net at half the supply"""
    found = 0.0
    for device in parts.every:
        data, _ = clamped(tables, device)
        if device.gate == net:
            found += device.w_um * data.value("cg_per_um", vdd / 2, vdd / 2)
        if net in (device.drain, device.source):
            found += device.w_um * data.value("cd_per_um", vdd / 2, vdd / 2)
    return found


def pulse_width(parts, tables, vdd, steps=40):
    """How long the equaliser stays on: C2 discharged by its pull-down from the supply to
    the level at which the NAND's devices on C2 carry equal currents."""
    pull = [d for d in parts.every if d.drain == DELAY_NET and d.gate == DELAY_INPUT and d.polarity > 0]
    gates = {polarity: [d for d in parts.every if d.gate == DELAY_NET and d.polarity == polarity]
             for polarity in (1, -1)}
    if len(pull) != 1 or not gates[1] or not gates[-1]:
        raise KickbackError(f"expected one pull-down of {DELAY_NET} driven by {DELAY_INPUT} and "
                            f"NMOS and PMOS gates on {DELAY_NET}")

    def current(device, vgs, vds):
        data, scale = clamped(tables, device)
        return device.w_um * data.current(vgs, vds) * scale

    # Level of C2 at which the NAND switches
    low, high = 0.0, vdd
    for _ in range(40):
        middle = (low + high) / 2
        down = sum(current(d, middle, vdd / 2) for d in gates[1])
        up = sum(current(d, vdd - middle, vdd / 2) for d in gates[-1])
        low, high = (middle, high) if down < up else (low, middle)
    switch = (low + high) / 2

    # Discharge of C2 down to it
    capacitance = net_capacitance(parts, tables, DELAY_NET, vdd)
    span = (vdd - switch) / steps
    return sum(capacitance * span / current(pull[0], vdd, vdd - (index + 0.5) * span)
               for index in range(steps))


def edge_times(parts, tables, vdd, voltage, steps=40):
    """How long the double-tail gates take to turn on and off: each first-stage node taken
    from the supply to a tenth of it through its gate at the balanced output level (CLK
    rising), and from ground to nine tenths of the supply by its precharge device (CLK falling)."""
    rise = fall = 0.0
    for gate in parts.clocked:
        node = gate.drain
        precharge = [d for d in parts.every if d.drain == node and d.gate == CLOCK and d.polarity < 0]
        if len(precharge) != 1:
            raise KickbackError(f"expected one precharge device on {node}, found {len(precharge)}")
        capacitance = net_capacitance(parts, tables, node, vdd)
        down, down_scale = clamped(tables, gate)
        up, up_scale = clamped(tables, precharge[0])
        span = 0.9 * vdd / steps
        falling = rising = 0.0
        for index in range(steps):
            level = vdd - (index + 0.5) * span
            falling += capacitance * span / (gate.w_um * down_scale * down.current(voltage[gate.gate], level))
            rising += capacitance * span / (precharge[0].w_um * up_scale * up.current(vdd, level))
        rise, fall = max(rise, falling), max(fall, rising)
    return rise, fall


# Devices of the model
class Element:
    """A device on the model's nodes, with its shift in vgs at each level.

    The tables hold the body at the source, so each device is shifted in vgs until the
    tables give its current of the operating-point run at that level. A device longer than
    the tables (the long tail mirrors) is a current source at its operating-point current.
    """

    def __init__(self, instance, tables):
        self.instance = instance
        self.data = device_data(tables, instance) if within_tables(tables, instance) else None
        self.shift = {}
        self.fixed = {}

    def terminals(self, voltage):
        """vgs and vds as magnitudes from the device's source end, and -1 if the netlist's
        drain and source have swapped roles"""
        p = self.instance.polarity
        drain, gate, source = (voltage[self.instance.drain], voltage[self.instance.gate],
                               voltage[self.instance.source])
        sign = 1
        if p * (drain - source) < 0:
            drain, source, sign = source, drain, -1
        return p * (gate - source), p * (drain - source), sign

    def calibrate(self, level, voltage, current):
        """Find the shift at which the tables give the operating-point current; False if the
        device is off there."""
        if self.data is None:
            self.fixed[level] = abs(current)
            return True
        vgs, vds, _ = self.terminals(voltage)
        if abs(current) < OFF_CURRENT or vds <= 0:
            return False
        target = abs(current) / self.instance.w_um
        low, high = -0.8, 0.8
        if not self.data.current(vgs + low, vds) < target < self.data.current(vgs + high, vds):
            raise KickbackError(f"{self.instance.name}: {abs(current):.3g} A at vgs {vgs:.3f} V and vds "
                                f"{vds:.3f} V is not within 0.8 V of shift in the tables")
        for _ in range(50):
            middle = (low + high) / 2
            low, high = (middle, high) if self.data.current(vgs + middle, vds) < target else (low, middle)
        self.shift[level] = (low + high) / 2
        return True

    def current(self, level, voltage):
        """Current from drain to source (NMOS) or source to drain (PMOS) as the netlist names them"""
        if self.data is None:
            return self.fixed[level]
        vgs, vds, sign = self.terminals(voltage)
        return sign * self.instance.w_um * self.data.current(vgs + self.shift[level], vds)

    def capacitance(self, node, voltage, level):
        """Capacitance that the device adds to one of its channel nodes at a bias"""
        if self.data is None:
            return 0.0
        instance = self.instance
        vgs, vds, sign = self.terminals(voltage)
        gate, drain, gate_drain, drain_gate = self.data.values(
            ("cg_per_um", "cd_per_um", "cgd_per_um", "cdg_per_um"), vgs + self.shift[level], vds)
        if instance.gate == node:
            return instance.w_um * (gate + drain - gate_drain - drain_gate)
        if (node == instance.drain) == (sign > 0):
            return instance.w_um * drain
        # Source end: the gate's share that is not the drain's, and the junction
        return instance.w_um * (gate - gate_drain + max(drain - gate_drain, 0.0))


@dataclass
class Trace:
    """The model's node voltages and the INN device's gate charge at each step"""

    times: list = field(default_factory=list)
    voltages: dict = field(default_factory=dict)
    charge: list = field(default_factory=list)


class Preamplifier:
    """The preamplifier's outputs (AN, AP) and source nodes through the streaming pattern.

    Between edges each node moves with the net current of its devices into its
    capacitance, both from the tables. INP moves in INP_EDGE at CLK falling and pushes
    charge through the INP device's gate: the drain takes the tables' cdg and the source
    the rest of the channel's share (the depletion charge goes to the body). At CLK rising
    the double-tail gates turn on and draw their gate charge from AN and AP; at CLK falling
    they give it back as the first-stage tail rises to one threshold below the level that
    AN and AP then share. Both take the time that the first-stage nodes take to swing
    through the gates or the precharge devices. The equaliser joins AN and AP from CLK
    falling for the time C2 takes to reach the NAND's switching level, and takes the charge
    of its channels from them meanwhile.
    """

    def __init__(self, design, corner, vcm, tables, levels):
        self.design = design
        self.corner = corner
        self.vcm = vcm
        self.vdd = corner.vdd
        self.levels = levels
        self.parts = parts = schematic(design)
        self.elements = [Element(device, tables) for device in parts.devices]
        self.inn = next(e for e in self.elements if e.instance is parts.inn_device)
        self.inp = next(e for e in self.elements if e.instance is parts.inp_device)
        if self.inn.data is None or self.inp.data is None:
            raise KickbackError(f"{design.name}: an input device is longer than the tables")
        self.clocked = {d.gate: (d, device_data(tables, d)) for d in parts.clocked}
        self.switches = [(d, device_data(tables, d)) for d in parts.switches]
        self.pulse = pulse_width(parts, tables, self.vdd) if self.switches else 0.0

        # Shift each device to its current at every level
        for level in LEVELS:
            voltage = self.voltages(level)
            for element in self.elements:
                if not element.calibrate(level, voltage, levels[level][f"id_{element.instance.name.lower()}"]):
                    element.shift[level] = None

        # The INN device must conduct with INP at the threshold
        name = self.inn.instance.name.lower()
        self.inn_current = abs(levels["above"][f"id_{name}"])
        if self.inn.shift.get("above") is None:
            raise KickbackError(f"{design.name} at {corner.name}, threshold {vcm:g} V: the INN device "
                                f"{self.inn.instance.name} carries {self.inn_current:.3g} A with INP at "
                                f"the threshold, so it is off and its gate charge does not follow the formula")
        self.starved = self.inn_current < STARVED_SHARE * design.ibias

        # A device that is off at a level keeps its shift at the threshold, or the mean of its others
        for element in self.elements:
            found = [value for value in element.shift.values() if value is not None]
            fallback = element.shift.get("above")
            if fallback is None:
                fallback = sum(found) / len(found) if found else 0.0
            for level in LEVELS:
                if element.data is not None and element.shift.get(level) is None:
                    element.shift[level] = fallback

        # Body effect of the INN device, fitted to its threshold over the levels
        source = self.inn.instance.source
        points = [(body_term(levels[level][f"v_{source}"]), levels[level][f"vth_{name}"]) for level in LEVELS]
        mean_x = sum(x for x, _ in points) / len(points)
        mean_y = sum(y for _, y in points) / len(points)
        spread = sum((x - mean_x) ** 2 for x, _ in points)
        slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread if spread > 1e-9 else 0.0
        self.inn_body = max(slope, 0.0)
        self.inn_offset = self.inn.shift["above"] + self.inn_body * body_term(levels["above"][f"v_{source}"])
        grounded = mean_y - self.inn_body * mean_x
        cutoff = vcm - grounded
        for _ in range(30):
            cutoff = vcm - grounded - self.inn_body * body_term(cutoff)
        self.inn_cutoff = cutoff

        # Body effect of the double-tail gates, from their thresholds with the tail up and at ground
        self.body = {}
        for node, (device, _) in self.clocked.items():
            grounded = levels["clocked"][f"clocked_vth_{device.name.lower()}"]
            raised = levels["above"][f"vth_{device.name.lower()}"]
            self.body[node] = (grounded, raised - grounded, body_term(levels["above"][f"v_{device.source}"]))

        # Capacitance of each node at the balanced point; the input devices' share follows their bias
        voltage = self.voltages("above")
        self.moving = (self.inp, self.inn)
        self.capacitance = {node: 0.0 for node in parts.nodes}
        for element in self.elements:
            if element not in self.moving:
                for node in {element.instance.drain, element.instance.source} & set(parts.nodes):
                    self.capacitance[node] += element.capacitance(node, voltage, "above")
        for device, data in self.switches:
            for node in {device.drain, device.source} & set(parts.nodes):
                self.capacitance[node] += device.w_um * data.value("cd_per_um", 0.0, data.vds[0])
        self.rise_time, self.fall_time = edge_times(parts, tables, self.vdd, voltage)

        # INN: the reference capacitor and every gate on INN
        self.inn_capacitance = CAPACITANCE
        for device in parts.inn_gates:
            data = device_data(tables, device) if within_tables(tables, device) \
                else clamped(tables, device)[0]
            element = next((e for e in self.elements if e.instance is device), None)
            shift = element.shift["above"] if element else 0.0
            low = voltage.get(device.source, 0.0)
            self.inn_capacitance += device.w_um * data.value(
                "cg_per_um", vcm - low + shift, abs(voltage.get(device.drain, self.vdd) - low))

    def fixed(self, level):
        values = {"vdd": self.vdd, "vss": 0.0, "inp": level_voltage(level, self.vcm, self.vdd),
                  "inn": self.vcm}
        values.update({net: self.levels[level][f"v_{net}"] for net in BIAS_NETS
                       if f"v_{net}" in self.levels[level]})
        return values

    def voltages(self, level):
        voltage = self.fixed(level)
        voltage.update({node: self.levels[level][f"v_{node}"] for node in self.parts.nodes})
        return voltage

    def node_capacitance(self, node, voltage, level):
        found = self.capacitance[node]
        for element in self.moving:
            if node in (element.instance.drain, element.instance.source):
                found += element.capacitance(node, voltage, level)
        return found

    # INN device
    def inn_charge(self, voltage):
        """Gate charge of the INN device.

        The tables hold the body at the source, so the rise of the threshold with the source
        node is taken off vgs and the depletion charge that it stands for is added, until the
        device reaches its threshold; below it the depletion charge follows the gate alone.
        """
        device, data = self.inn.instance, self.inn.data
        vgs, vds, _ = self.inn.terminals(voltage)
        rise = self.inn_body * body_term(min(voltage[device.source], self.inn_cutoff))
        return device.w_um * (data.charge(vgs - rise + self.inn_offset, vds) + data.oxide() * rise)

    # Double-tail gates
    def raised(self, node, tail):
        _, rise, term = self.body[node]
        return rise * body_term(tail) / term if term > 0 else 0.0

    def gate(self, node, tail, value):
        """Charge and capacitance of the double-tail gate on node: on with tail None, else off
        above its tail, read with vgs lowered by the rise of its threshold and with the
        depletion charge that this rise stands for."""
        device, data = self.clocked[node]
        if tail is None:
            return (device.w_um * data.charge(value, 0.0),
                    device.w_um * data.value("cg_per_um", value, data.vds[0]))
        rise = self.raised(node, tail)
        return (device.w_um * (data.charge(value - tail - rise, self.vdd - tail) + data.oxide() * rise),
                device.w_um * data.value("cg_per_um", value - tail - rise, self.vdd - tail))

    def tail_at(self, middle):
        """Tail at which a double-tail gate at middle sits at its threshold"""
        grounded = self.body["an"][0]
        tail = middle - grounded
        for _ in range(20):
            tail = middle - grounded - self.raised("an", max(tail, 0.0))
        return tail

    def settle(self, node, before, charge_after, charge_before, capacitance):
        """Voltage above before at which the node's capacitor takes up the gate's change of charge"""
        low, high = before, before + self.vdd
        for _ in range(60):
            middle = (low + high) / 2
            excess = capacitance * (middle - before) + charge_after(middle) - charge_before
            low, high = (low, middle) if excess > 0 else (middle, high)
        return (low + high) / 2

    def tail_after(self, voltage, level):
        """First-stage tail once the double-tail gates are off: one threshold below the level
        that AN and AP share after they take the gates' charge back"""
        before = {node: voltage[node] for node in ("an", "ap")}
        held = {node: self.gate(node, None, before[node])[0] for node in before}
        middle = max(before.values())
        for _ in range(12):
            tail = self.tail_at(middle)
            after = [self.settle(node, before[node], lambda v, n=node, t=tail: self.gate(n, t, v)[0],
                                 held[node], self.node_capacitance(node, voltage, level)) for node in before]
            middle = sum(after) / 2
        return self.tail_at(middle)

    # Equaliser
    def share(self, voltage, tail, level):
        weights = {node: self.node_capacitance(node, voltage, level) + self.gate(node, tail, voltage[node])[1]
                   for node in ("an", "ap")}
        shared = sum(weights[n] * voltage[n] for n in weights) / sum(weights.values())
        voltage.update({node: shared for node in weights})

    def injection(self, level):
        """Charge that the equaliser's channels take from AN and AP together as they turn on"""
        charge = 0.0
        for device, data in self.switches:
            if device.polarity > 0:
                before, after = -level, self.vdd - level
            else:
                before, after = level - self.vdd, level
            charge += device.polarity * device.w_um * (data.charge(after, 0.0) - data.charge(before, 0.0))
        return charge

    # INP
    def feedthrough(self, level, voltage, change, pushed):
        """Charge that a move of INP pushes through the INP device's gate into its drain and source"""
        element, data = self.inp, self.inp.data
        vgs, vds, sign = element.terminals(voltage)
        vgs += element.shift[level]
        drain_part = data.value("cdg_per_um", vgs, vds)
        channel = max(data.value("cg_per_um", vgs, vds) - data.value("cg_per_um", 0.0, vds), 0.0)
        width = element.instance.w_um
        drain, source = element.instance.drain, element.instance.source
        if sign < 0:
            drain, source = source, drain
        pushed[drain] += width * drain_part * change
        pushed[source] += width * (data.overlap + max(channel - (drain_part - data.overlap), 0.0)) * change

    def run(self, step=STEP, pattern=PATTERN, period=PERIOD):
        nodes = self.parts.nodes
        level = pattern[0]
        voltage = self.voltages(level)
        half = round(period / 2 / step)
        total = half * 2 * len(pattern)
        state = self.tail_at(max(voltage["an"], voltage["ap"]))
        change = ramp = injected = None
        shared_until = 0
        trace = Trace(voltages={node: [] for node in nodes})
        for index in range(total + 1):
            if index and index % half == 0:
                cycle, phase = divmod(index // half, 2)
                if phase == 0:
                    # CLK falling: INP moves to the cycle's level, the double-tail gates turn off
                    level = pattern[min(cycle, len(pattern) - 1)]
                    steps = max(1, round(INP_EDGE / step))
                    ramp = (index, steps, (level_voltage(level, self.vcm, self.vdd) - voltage["inp"]) / steps)
                    voltage.update({net: value for net, value in self.fixed(level).items() if net != "inp"})
                    tail = self.tail_after(voltage, level)
                    middle = tail + self.body["an"][0] + self.raised("an", tail)
                    change = (index, max(1, round(self.fall_time / step)), None, tail)
                    shared_until = index + round(self.pulse / step)
                    if self.switches:
                        injected = (index, shared_until, change[1], self.injection(middle))
                else:
                    # CLK rising: the double-tail gates turn on
                    change = (index, max(1, round(self.rise_time / step)), state, None)
            if index:
                self.advance(index, step, level, voltage, change, ramp, injected, state)
                if change is not None and index - change[0] + 1 >= change[1]:
                    state, change = change[3], None
                if index < shared_until:
                    self.share(voltage, state if change is None else change[3], level)
            trace.times.append(index * step)
            for node in nodes:
                trace.voltages[node].append(voltage[node])
            trace.charge.append(self.inn_charge(voltage))
        return trace

    def advance(self, index, step, level, voltage, change, ramp, injected, state):
        """One step of every node"""
        nodes = self.parts.nodes
        pushed = {node: 0.0 for node in nodes}

        # Charge pushed in by INP and by the equaliser's channels
        if ramp is not None and index - ramp[0] < ramp[1]:
            voltage["inp"] += ramp[2]
            self.feedthrough(level, voltage, ramp[2], pushed)
        if injected is not None:
            begun, ended, length, charge = injected
            if begun < index <= begun + length:
                share = charge / 2 / length
            elif ended < index <= ended + length:
                share = -charge / 2 / length
            else:
                share = 0.0
            pushed["an"] += share
            pushed["ap"] += share

        # Device currents
        currents = {node: 0.0 for node in nodes}
        for element in self.elements:
            flow = element.current(level, voltage)
            instance = element.instance
            into, out_of = ((instance.source, instance.drain) if instance.polarity > 0
                            else (instance.drain, instance.source))
            if into in currents:
                currents[into] += flow
            if out_of in currents:
                currents[out_of] -= flow

        # Double-tail gates, turning or steady, and the new voltages
        for node in nodes:
            capacitance, moved = self.node_capacitance(node, voltage, level), 0.0
            if node in self.clocked:
                if change is not None:
                    begun, length, start, end = change
                    fraction = (index - begun) / length
                    q_start, c_start = self.gate(node, start, voltage[node])
                    q_end, c_end = self.gate(node, end, voltage[node])
                    moved = (q_end - q_start) / length
                    capacitance += (1 - fraction) * c_start + fraction * c_end
                else:
                    capacitance += self.gate(node, state, voltage[node])[1]
            voltage[node] += (step * currents[node] + pushed[node] - moved) / capacitance


# Response of the reference network
def network_response(packets, resistance=RESISTANCE, capacitance=CAPACITANCE):
    """Voltage of the node just after each charge packet (time, coulombs), in time order.

    Between packets the node decays towards its source with tau = R C, and a packet lifts
    it by charge / C at once.
    """
    tau = resistance * capacitance
    if not (math.isfinite(tau) and tau > 0):
        raise KickbackError(f"the network needs a positive resistance and capacitance, not "
                            f"{resistance!r} and {capacitance!r}")
    found, value, last = [], 0.0, None
    for time, charge in packets:
        if last is not None:
            if time < last:
                raise KickbackError(f"charge packets out of time order at {time:.4g} s")
            value *= math.exp(-(time - last) / tau)
        value += charge / capacitance
        found.append((time, value))
        last = time
    return found


def peaks(response, start=0.0, resistance=RESISTANCE, capacitance=CAPACITANCE):
    """Greatest rise and fall of the node from its source at or after start, in volts.

    Between packets the node only decays, so the peaks lie just after a packet or at start.
    """
    values = [value for time, value in response if time >= start]
    before = [(time, value) for time, value in response if time < start]
    if before:
        time, value = before[-1]
        values.append(value * math.exp(-(start - time) / (resistance * capacitance)))
    if not values:
        return 0.0, 0.0
    return max(max(values), 0.0), max(-min(values), 0.0)


# Prediction
@dataclass(frozen=True)
class Prediction:
    kickback_mv: float
    up_mv: float
    down_mv: float
    step_charge: float          # C the INN gate gives up from INP at 0 V to full scale, DC to DC
    inn_capacitance: float      # F, the reference capacitor and the gates on INN
    starved: bool               # the INN device carries under STARVED_SHARE of IBIAS at the threshold


def check_threshold(vcm):
    low, high = THRESHOLDS
    if isinstance(vcm, bool) or not isinstance(vcm, (int, float)) or not (low - 1e-9 <= vcm <= high + 1e-9):
        raise KickbackError(f"threshold {vcm!r} V is outside {low:g} to {high:g} V, where the "
                            f"kickback prediction is not checked")


def predict(design, corner, vcm, tables, levels, step=STEP):
    """Peak kick at INN through the streaming pattern, in mV, from the comparator's DC
    operating points (operating_points) and the tables (a lookup by device, as
    crosscheck.table_source gives).

    The charge into INN is what the INN device's gate gives up as its source and drain
    move: the channel and overlap charge of the tables, shifted in vgs to the operating
    point's current and corrected for the body effect. The source node's excursion comes
    from the INP device's current and feedthrough in either input stage (TP of the plain
    stage, S1 and S2 with the coupling device of the split-tail stage), and the drain's from
    the preamplifier outputs (the Preamplifier model): the double-tail gates' charge at the
    clock edges, the equaliser, the loads, bleeds and pair. The charge is taken in packets
    of one step and the network's response to them is exact. Assumptions:

    - INN moves a few mV, so the model holds it at the threshold; INP is stiff.
    - Each device's shift in vgs is found at every INP level with CLK low, so a device's
      current follows the tables between the levels' operating points. Tails longer than
      the tables are current sources at their operating-point current.
    - The double-tail gates are on (tail and drain at ground) through evaluation and at
      their threshold over a tail one threshold below AN and AP through reset; their
      threshold with the tail up comes from the operating point and follows the square-root
      body law between the tail at ground and there.
    - The equaliser is an ideal short from CLK falling for the time C2 takes to fall to the
      NAND's switching level, and its channels' charge is taken from AN and AP while it is on.
    - The clocked edges take the first-stage nodes' swing time through the double-tail
      gates and the precharge devices; INP moves in INP_EDGE, as in the deck.
    - Node capacitances are those of the balanced point, but the input devices' share
      follows their bias.
    - Threshold inside THRESHOLDS and the INN device on with INP at the threshold; under
      STARVED_SHARE of IBIAS the result is flagged as starved.
    """
    check_threshold(vcm)
    try:
        model = Preamplifier(design, corner, vcm, tables, levels)
        trace = model.run(step=step)
    except devicedata.DeviceDataError as err:
        raise KickbackError(f"kickback prediction of {design.name} at {corner.name}: {err}") from None

    # Packets into INN: what the INN device's gate gives up at each step
    packets = [(time, before - after)
               for time, before, after in zip(trace.times[1:], trace.charge, trace.charge[1:])]
    response = network_response(packets, RESISTANCE, model.inn_capacitance)
    up, down = peaks(response, SKIP * PERIOD, RESISTANCE, model.inn_capacitance)
    step_charge = model.inn_charge(model.voltages("low")) - model.inn_charge(model.voltages("high"))
    return Prediction(max(up, down) * 1e3, up * 1e3, down * 1e3, step_charge, model.inn_capacitance,
                      model.starved)


# Simulation
def simulate_peaks(design, point, folder):
    """kickback_mv, kickback_up_mv and kickback_down_mv of the deck at a point"""
    names = ("kickback_mv", "kickback_up_mv", "kickback_down_mv")
    try:
        figures = runs.run(design, point, folder, TEMPLATE, expect=names)
    except runs.RunError as err:
        raise KickbackError(str(err)) from None
    return {name: figures[name] for name in names}


def simulate(design, point, folder):
    """Peak deviation of INN from the threshold in mV, with INP stepping full scale"""
    return simulate_peaks(design, point, folder)["kickback_mv"]


# Cross-check
def check_points(design, corner_name=CHECK_CORNER, thresholds=CHECK_THRESHOLDS, stages=CHECK_STAGES):
    """(label, design, point) of every cross-check run"""
    here = corners.named(corner_name)
    return [(f"{stage} {vcm:g} V", design.with_stage(stage), runs.Point(here, vcm))
            for stage in stages for vcm in thresholds]


def compare(design, tables_folder, folder, points=None, jobs=2, log=print):
    """Prediction against one transient at each point; returns crosscheck.Comparison rows."""
    points = points if points is not None else check_points(design)
    folder = Path(folder)

    # Read every table before the transients, so that a missing one stops at once
    for name in sorted({point.corner.name for _, _, point in points}):
        lookup = crosscheck.table_source(tables_folder, name)
        for model in sorted({d.model for _, cell, _ in points for d in schematic(cell).every}):
            try:
                lookup(model)
            except devicedata.DeviceDataError as err:
                raise KickbackError(f"kickback cross-check at {name}: {err}") from None

    def simulated(entry):
        label, cell, point = entry
        return simulate(cell, point, folder / f"{cell.input_stage}_{point.tag()}" / "transient")

    # The transients run side by side, the predictions one after another
    log(f"kickback: {len(points)} transients")
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        simulations = list(pool.map(simulated, points))
    results = []
    for (label, cell, point), simulation in zip(points, simulations):
        levels = operating_points(cell, point, folder / f"{cell.input_stage}_{point.tag()}" / "levels")
        tables = crosscheck.table_source(tables_folder, point.corner.name)
        prediction = predict(cell, point.corner, point.vcm, tables, levels)
        log(f"kickback {label}: predicted {prediction.kickback_mv:.2f} mV, simulated {simulation:.2f} mV")
        results.append(crosscheck.Comparison("kickback", prediction.kickback_mv, simulation, "mV", label))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.kickback",
                                     description="compare the kickback prediction with the step deck")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--tables", default="build/devicedata")
    parser.add_argument("--out", default="build/kickback")
    parser.add_argument("--jobs", type=int, default=2, help="transients at a time (default 2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        results = compare(comparator.load(args.design), args.tables, args.out, jobs=args.jobs)
    except (KickbackError, comparator.DesignError, devicedata.DeviceDataError, corners.CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    # Print the table
    print(f"{'point':24} {'prediction':>11} {'simulation':>11} {'ratio':>7} {'tolerance':>9}  verdict")
    for result in results:
        print(f"{result.label:24} {result.prediction:9.2f}mV {result.simulation:9.2f}mV {result.ratio:7.3f} "
              f"{result.tolerance:9.0%}  {'agrees' if result.agrees else 'DISAGREES'}")
    return 0 if all(result.agrees for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
