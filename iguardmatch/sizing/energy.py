"""Energy per decision"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import comparator
from . import corners, crosscheck, devicedata, kit, predict, runs

TEMPLATE = "energy_cycle.sp.j2"
CORNER = "ff_hot"
PERIOD = 2e-9                   # s, the 500 MHz clock
EDGE = 20e-12                   # s, clock rise and fall on the bench
LOAD = 5e-15                    # F on each output
PATTERNS = (1e-3, 100e-3)       # V either side of INN, alternating every cycle
HANDOVER_STEPS = 200
ROOT_STEPS = 60
ROOT_TOLERANCE = 1e-7           # V
AVERAGE_POINTS = 13
THRESHOLD_CURRENT = 1e-7        # A times L/W, the constant-current threshold
SWEPT_VDS = 0.1                 # V, the lowest vds of the tables

# Output imbalance left at the reset release per volt of input. The sketches put the
# preamplifier gain at the decision near 2 and the gain in front of the reset devices near 2.3
# (iguardmatch architecture, Sizing). The dwell goes with its logarithm, so a factor of 2 here
# moves the 1 mV figure at ff_hot by about 2.5 fJ.
LATCH_GAIN = 5.0

# Blocks of the breakdown, in the order they are printed
BLOCKS = ("static", "clock inverter", "equaliser pulse", "first stage", "latch", "clock pin")


class EnergyError(ValueError):
    """An energy prediction or run with an input that has no meaning, or a run that could not be read."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EnergyError(f"{name} = {value!r} must be a finite number")


def _positive(name, value):
    _finite(name, value)
    if not value > 0:
        raise EnergyError(f"{name} = {value!r} must be greater than 0")


def _not_negative(name, value):
    _finite(name, value)
    if value < 0:
        raise EnergyError(f"{name} = {value!r} must not be negative")


# Energy of each kind of term, J
def static_energy(current, vdd, period):
    """E = I_static VDD T"""
    _not_negative("static current", current)
    _positive("vdd", vdd)
    _positive("period", period)
    return current * vdd * period


def switched_energy(capacitance, swing, vdd):
    """E = C dV VDD, for a node charged from VDD by dV once a cycle"""
    _not_negative("capacitance", capacitance)
    _not_negative("swing", swing)
    _positive("vdd", vdd)
    return capacitance * swing * vdd


def charge_energy(charge, vdd):
    """E = Q VDD, for charge drawn from VDD and dumped to VSS"""
    _not_negative("charge", charge)
    _positive("vdd", vdd)
    return charge * vdd


def dwell_time(tau, swing, imbalance):
    """t = tau ln(swing / imbalance), the time the latch takes to resolve, never below 0"""
    _positive("tau", tau)
    _positive("swing", swing)
    _positive("imbalance", imbalance)
    return max(0.0, tau * math.log(swing / imbalance))


def worse(energies):
    """The pattern with the larger energy, as (overdrive, energy); energies maps overdrive to energy"""
    if not energies:
        raise EnergyError("no input pattern to choose from")
    for overdrive, energy in energies.items():
        _positive("overdrive", overdrive)
        _finite(f"energy at {overdrive * 1e3:g} mV", energy)
    return max(energies.items(), key=lambda item: item[1])


def root(excess, low, high, what, steps=ROOT_STEPS):
    """The voltage between low and high where excess changes sign, by false position"""
    f_low, f_high = excess(low), excess(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise EnergyError(f"{what}: no solution between {low:.4g} and {high:.4g} V")
    previous, side = None, 0
    for _ in range(steps):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = excess(middle)
        if previous is not None and abs(middle - previous) < ROOT_TOLERANCE or f_middle == 0:
            return middle
        previous = middle

        # Keep the bracket, halving the stale end so that it moves (Illinois)
        if (f_middle > 0) == (f_high > 0):
            high, f_high = middle, f_middle
            if side < 0:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side > 0:
                f_high /= 2
            side = 1
    raise EnergyError(f"{what}: did not settle in {steps} steps")


def trapezoid_mean(values):
    """Mean of a function sampled at evenly spaced points, ends included"""
    return (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)


# Device data at any length
class Devices:
    """Capacitances and currents of the design's devices at one corner, from the tables"""

    def __init__(self, design, tables, vdd):
        self.design = design
        self.tables = tables
        self.vdd = vdd
        self.notes = []

    def size(self, key):
        try:
            return self.design.sizes[key]
        except KeyError:
            raise EnergyError(f"{self.design.name} has no size {key!r}") from None

    def width(self, key):
        return self.size(key).w / 1000

    def columns(self, key, vds, vgs):
        """Every column per micron of width at one bias; vds below the sweep scales the current"""
        size = self.size(key)
        table = self.tables(size.model)
        length = size.l / 1000
        low_vds = max(vds, SWEPT_VDS)
        found = self._at_length(table, key, length, low_vds, vgs)
        if vds < SWEPT_VDS:
            # Scale the current down to zero at vds = 0 because the channel is in triode there
            found = dict(found, id_per_um=found["id_per_um"] * max(vds, 0.0) / SWEPT_VDS)
        return found

    def _at_length(self, table, key, length, vds, vgs):
        width = table.held_width(self.size(key).finger / 1000)
        lengths = table.lengths
        exact = [swept for swept in lengths if abs(swept - length) <= devicedata.GRID_TOLERANCE]
        if exact:
            return table.point(exact[0], vds, vgs, w_um=width)
        if length < lengths[0]:
            raise EnergyError(f"{key}: L = {length:g} um is shorter than the shortest swept "
                              f"length, {lengths[0]:g} um")
        if length > lengths[-1]:
            short, long = lengths[-2], lengths[-1]
            note = (f"{key}: L = {length:g} um is beyond the swept {long:g} um; capacitances "
                    f"are extrapolated linearly in L and the current as 1/L")
        else:
            short = max(swept for swept in lengths if swept < length)
            long = min(swept for swept in lengths if swept > length)
            note = (f"{key}: L = {length:g} um lies between the swept {short:g} and {long:g} um; "
                    f"capacitances are interpolated in L and the current in 1/L")
        if note not in self.notes:
            self.notes.append(note)

        # Capacitances are linear in L; the current goes as 1/L from the nearer length
        below, above = table.point(short, vds, vgs, w_um=width), table.point(long, vds, vgs, w_um=width)
        fraction = (length - short) / (long - short)
        found = {name: below[name] + fraction * (above[name] - below[name]) for name in below}
        nearer, nearer_length = (above, long) if fraction > 0.5 else (below, short)
        found["id_per_um"] = nearer["id_per_um"] * nearer_length / length
        found["gm_id"] = nearer["gm_id"]
        return found

    def mean(self, key, column, span, vds=None, vgs=None):
        """Mean of a column per micron over vds or vgs, the other held; span is (low, high) in V"""
        low, high = span
        values = []
        for index in range(AVERAGE_POINTS):
            value = low + (high - low) * index / (AVERAGE_POINTS - 1)
            point = self.columns(key, value, vgs) if vds is None else self.columns(key, vds, value)
            values.append(point[column])
        return trapezoid_mean(values)

    # Capacitances of one device, F
    def gate(self, key, span=None, vds=None):
        span = span or (0.0, self.vdd)
        vds = self.vdd / 2 if vds is None else vds
        return self.width(key) * self.mean(key, "cg_per_um", span, vds=vds)

    def gate_drain(self, key, vgs=None):
        vgs = self.vdd / 2 if vgs is None else vgs
        return self.width(key) * self.mean(key, "cgd_per_um", (SWEPT_VDS, self.vdd), vgs=vgs)

    def drain(self, key, vgs=0.0):
        return self.width(key) * self.mean(key, "cd_per_um", (SWEPT_VDS, self.vdd), vgs=vgs)

    def drain_gate(self, key, vgs=None):
        vgs = self.vdd / 2 if vgs is None else vgs
        return self.width(key) * self.mean(key, "cdg_per_um", (SWEPT_VDS, self.vdd), vgs=vgs)

    def junction(self, key):
        """Source or drain junction of an off device: the drain capacitance less its overlap"""
        return self.drain(key) - self.gate_drain(key, vgs=0.0)

    # Currents of one device, A
    def current(self, key, vds, vgs):
        return self.width(key) * self.columns(key, vds, vgs)["id_per_um"]

    def drive(self, key, top=None):
        """Mean current of a device fully on while its drain swings from top (the supply) down"""
        top = self.vdd if top is None else top
        return self.width(key) * self.mean(key, "id_per_um", (SWEPT_VDS, top), vgs=self.vdd)

    def threshold(self, key):
        """Gate voltage at THRESHOLD_CURRENT W/L with half the supply on the drain"""
        density = THRESHOLD_CURRENT / (self.size(key).l / 1000)
        return root(lambda vgs: self.columns(key, self.vdd / 2, vgs)["id_per_um"] - density,
                    0.0, self.vdd, f"{key} threshold")


def crowbar_charge(devices, nmos, pmos, ramp, nmos_share=1.0):
    """Charge through an inverter whose input ramps over the supply in ramp seconds

    Q = ramp / VDD * integral of min(I_n(v), I_p(VDD - v)) dv, both drains at half the supply.
    nmos_share scales the NMOS current, 0.5 for two devices in series.
    """
    _not_negative("ramp", ramp)
    vdd = devices.vdd
    values = []
    for index in range(AVERAGE_POINTS):
        v = vdd * index / (AVERAGE_POINTS - 1)
        values.append(min(nmos_share * devices.current(nmos, vdd / 2, v),
                          devices.current(pmos, vdd / 2, vdd - v)))
    return ramp * trapezoid_mean(values)


# The latch while the reset devices still hold the outputs
def latch_tail_level(devices, output):
    """LT where the latch tail carries what both PMOS of the pair take, with both outputs at output"""
    vdd = devices.vdd
    if output >= vdd:
        return vdd
    return root(lambda level: devices.current("latch_tail", vdd - level, vdd)
                - 2 * devices.current("latch_p", level - output, level - output),
                output, vdd, "latch tail level")


def pull_up(devices, output):
    """Current of one side's PMOS with both outputs at output, and the LT level"""
    level = latch_tail_level(devices, output)
    return devices.current("latch_p", level - output, level - output), level


@dataclass(frozen=True)
class Handover:
    charge: float           # C through the reset devices and the latch NMOS, one side
    reset_charge: float     # C through the reset device alone, one side
    output: float           # V on both outputs at the release
    time: float             # s from the clock edge to the release


def handover(devices, output_capacitance, start, slope, fall, tail_on, release, steps=HANDOVER_STEPS):
    """Charge the latch tail passes to VSS while the reset devices still hold the outputs

    The first-stage node holds start until fall and then falls at slope V/s. From tail_on on,
    the pair's PMOS charge both outputs (taken equal) against the reset device, whose gate is
    the first-stage node, and the latch NMOS. The output follows C dV/dt = I_p - I_reset - I_n,
    and the charge through the reset device and the NMOS is summed until the first-stage node
    reaches release, the reset device's threshold.
    """
    _positive("output capacitance", output_capacitance)
    _positive("slope", slope)
    _not_negative("fall", fall)
    _not_negative("tail_on", tail_on)
    if not isinstance(steps, int) or steps < 1:
        raise EnergyError(f"steps = {steps!r} must be a whole number of at least 1")
    if not release < start:
        raise EnergyError(f"the reset device releases at {release:.3g} V, not below the "
                          f"first-stage start of {start:.3g} V")
    vdd = devices.vdd
    end = fall + (start - release) / slope
    step = end / steps
    output = charge = reset_charge = 0.0
    for index in range(steps):
        time = (index + 0.5) * step
        # Hold the gate at VDD while DIN is kicked above it, where the tables end
        gate = min(start - slope * max(time - fall, 0.0), vdd)
        reset = devices.current("reset", output, gate)
        latch = devices.current("latch_n", output, output)
        supply = pull_up(devices, output)[0] if time >= tail_on else 0.0
        output = min(max(output + (supply - reset - latch) * step / output_capacitance, 0.0), vdd)
        charge += (reset + latch) * step
        reset_charge += reset * step
    return Handover(charge, reset_charge, output, end)


@dataclass(frozen=True)
class Metastable:
    output: float           # V on both outputs
    tail: float             # V on LT
    current: float          # A through one side
    tau: float              # s, regeneration time constant


def metastable(devices):
    """Latch with the reset devices off: both outputs where the PMOS and the NMOS carry the same"""
    output = root(lambda v: pull_up(devices, v)[0] - devices.current("latch_n", v, v),
                  0.0, devices.vdd, "latch metastable point")
    current, tail = pull_up(devices, output)

    # Time constant from the tables at that point
    nmos = devices.columns("latch_n", output, output)
    pmos = devices.columns("latch_p", tail - output, tail - output)
    width_n, width_p = devices.width("latch_n"), devices.width("latch_p")
    load = (LOAD
            + width_n * (nmos["cd_per_um"] + nmos["cdg_per_um"] + nmos["cg_per_um"] + nmos["cgd_per_um"])
            + width_p * (pmos["cd_per_um"] + pmos["cdg_per_um"] + pmos["cg_per_um"] + pmos["cgd_per_um"])
            + devices.drain("reset"))
    tau = predict.regeneration_tau(load, width_n * nmos["gm_id"] * nmos["id_per_um"],
                                   width_p * pmos["gm_id"] * pmos["id_per_um"],
                                   width_n * nmos["gds_per_um"], width_p * pmos["gds_per_um"])
    return Metastable(output, tail, current, tau)


def first_stage_current(devices, preamp_out):
    """Current of one side of the first stage while it discharges, its drain at half the supply"""
    vdd = devices.vdd
    _positive("preamplifier output", preamp_out)
    level = root(lambda v: devices.current("stage_tail", v, vdd)
                 - 2 * devices.current("stage_pair", vdd / 2 - v, preamp_out - v),
                 0.0, min(preamp_out, vdd / 2), "first-stage tail level")
    return devices.current("stage_pair", vdd / 2 - level, preamp_out - level)


# Operating point of the reset phase
@dataclass(frozen=True)
class OperatingPoint:
    static_current: float   # A from VDD, IBIAS source included
    preamp_out: float       # V, mean of AN and AP
    tail: float             # V on TAIL
    latch_tail: float       # V on LT

    @classmethod
    def from_figures(cls, figures, where):
        missing = [name for name in ("static_ua", "an_v", "ap_v", "tail_v", "lt_v") if name not in figures]
        if missing:
            raise EnergyError(f"{where}: the operating point printed no {', '.join(missing)}")
        return cls(figures["static_ua"] * 1e-6, (figures["an_v"] + figures["ap_v"]) / 2,
                   figures["tail_v"], figures["lt_v"])


# The prediction
@dataclass(frozen=True)
class Term:
    block: str
    name: str
    energy: float           # J


@dataclass(frozen=True)
class Prediction:
    overdrive: float
    terms: tuple
    notes: tuple

    @property
    def total(self):
        return sum(term.energy for term in self.terms)

    @property
    def energy_fj(self):
        return self.total * 1e15

    def blocks(self):
        """Energy of each block, J, in BLOCKS order"""
        return {block: sum(t.energy for t in self.terms if t.block == block) for block in BLOCKS}


def predict_energy(design, corner, tables, operating, overdrive, period=PERIOD, edge=EDGE,
                   latch_gain=LATCH_GAIN):
    """Energy of one decision at corner with INP overdrive either side of INN, as a Prediction

    E = I_static VDD T + sum of C dV VDD over the nodes charged once a cycle + Q VDD of the
    charge dumped to VSS. The node capacitances are table means over each swing, with the
    gate-drain charge added where the neighbour moves the other way while the node is held
    from VDD. The dumped charge is the crowbar of the slowly driven gates, the hand-over (see
    handover()) and the metastable dwell, both sides of the latch conducting I_m for
    tau ln(V_m / (LATCH_GAIN overdrive)). The clock pin is its gate capacitance times VDD^2.
    """
    _positive("overdrive", overdrive)
    _positive("period", period)
    _positive("edge", edge)
    _positive("latch gain", latch_gain)
    vdd = corner.vdd
    _positive("vdd", vdd)
    devices = Devices(design, tables, vdd)
    terms = []

    def add(block, name, energy):
        terms.append(Term(block, name, energy))

    # Take the static current of the bias, the preamplifier and the IBIAS source
    add("static", "static current", static_energy(operating.static_current, vdd, period))

    # Charge CLKB, against LT and C2 falling while it is high
    lt_swing = vdd - operating.latch_tail
    clkb = (devices.drain("clock_p") + devices.drain_gate("clock_p")
            + devices.drain("clock_n") + devices.drain_gate("clock_n")
            + devices.gate("latch_tail") + devices.gate_drain("latch_tail") * lt_swing / vdd
            + devices.gate("delay_p") + devices.gate_drain("delay_p")
            + devices.gate("delay_n") + devices.gate_drain("delay_n")
            + devices.gate("nand_p") + devices.gate("nand_n"))
    add("clock inverter", "CLKB node", switched_energy(clkb, vdd, vdd))
    clkb_ramp = clkb * vdd / devices.drive("clock_n")
    add("clock inverter", "crowbar",
        2 * charge_energy(crowbar_charge(devices, "clock_n", "clock_p", edge), vdd))

    # Charge C2, against CLKB falling as it rises
    c2 = (devices.drain("delay_p") + devices.drain_gate("delay_p")
          + devices.drain("delay_n") + devices.drain_gate("delay_n")
          + devices.gate("nand_p") + devices.gate("nand_n"))
    add("equaliser pulse", "C2 node", switched_energy(c2, vdd, vdd))

    # Charge EQB, against CLKB falling while EQB is high and EQ falling as it rises
    eqb = (devices.drain("nand_p") + devices.drain_gate("nand_p") + devices.drain("nand_p")
           + devices.drain("nand_n") + devices.drain_gate("nand_n")
           + devices.gate("driver_p") + devices.gate_drain("driver_p")
           + devices.gate("driver_n") + devices.gate_drain("driver_n")
           + devices.gate("equaliser_p", span=(0.0, operating.preamp_out)))
    add("equaliser pulse", "EQB node", switched_energy(eqb, vdd, vdd))

    # Charge EQ and the NAND's inner node
    eq = (devices.drain("driver_p") + devices.drain_gate("driver_p")
          + devices.drain("driver_n") + devices.drain_gate("driver_n")
          + devices.gate("equaliser_n", span=(0.0, max(vdd - operating.preamp_out, SWEPT_VDS))))
    add("equaliser pulse", "EQ node", switched_energy(eq, vdd, vdd))
    inner = 2 * devices.junction("nand_n")
    add("equaliser pulse", "NAND inner node",
        switched_energy(inner, vdd - devices.threshold("nand_n"), vdd))

    # Add the crowbar of the NAND on the slow fall of C2, and of the driver on EQB following it
    c2_ramp = c2 * vdd / devices.drive("delay_n")
    add("equaliser pulse", "crowbar",
        charge_energy(crowbar_charge(devices, "nand_n", "nand_p", c2_ramp, nmos_share=0.5)
                      + crowbar_charge(devices, "driver_n", "driver_p", c2_ramp), vdd))

    # Precharge DIN and DIP from the bottom, and TAIL through the pair to its resting level
    first = (devices.drain("precharge") + devices.drain_gate("precharge")
             + devices.drain("stage_pair")
             + devices.gate("reset") + devices.gate_drain("reset") / 2)
    add("first stage", "DIN and DIP", switched_energy(2 * first, vdd, vdd))
    pair_span = (max(operating.preamp_out - operating.tail, 0.0), operating.preamp_out)
    source = (devices.gate("stage_pair", span=pair_span)
              - devices.gate_drain("stage_pair") + devices.junction("stage_pair"))
    tail = devices.drain("stage_tail") + devices.drain_gate("stage_tail") + 2 * source
    add("first stage", "TAIL node", switched_energy(tail, operating.tail, vdd))

    # Charge LT, the rising output with the PMOS that pulls it up, and the falling output
    point = metastable(devices)
    lt = devices.drain("latch_tail", vgs=vdd) + 2 * devices.junction("latch_p")
    add("latch", "LT node", switched_energy(lt, lt_swing, vdd))
    rising = (LOAD + devices.junction("latch_p") + devices.drain("latch_n") + devices.drain("reset")
              + devices.gate("latch_n") + devices.gate_drain("latch_n") * point.output / vdd
              + devices.gate_drain("latch_p", vgs=0.0) * (1 + point.output / vdd)
              + devices.gate("latch_p", vds=SWEPT_VDS))
    add("latch", "rising output", switched_energy(rising, vdd, vdd))

    # Leave out the PMOS gates of the falling output because LT rises with both outputs
    both = (LOAD + devices.junction("latch_p") + devices.drain("latch_n", vgs=vdd / 2)
            + devices.drain("reset", vgs=vdd / 2) + devices.gate("latch_n"))
    add("latch", "falling output", switched_energy(both, point.output, vdd))

    # Run the hand-over: DIN falls once the stage tail has emptied TAIL, and the latch tail
    # turns on half a CLKB fall after the clock edge
    side = first_stage_current(devices, operating.preamp_out)
    start = vdd + devices.gate_drain("precharge") * vdd / first
    fall = edge / 2 + tail * operating.tail / devices.drive("stage_tail", max(operating.tail, SWEPT_VDS))
    tail_on = edge / 2 + clkb_ramp / 2
    fight = handover(devices, both, start, side / first, fall, tail_on, devices.threshold("reset"))
    add("latch", "hand-over", charge_energy(2 * fight.charge, vdd))

    # Add the dwell, both sides conducting until the latch resolves what the release left
    dwell = dwell_time(point.tau, point.output, latch_gain * overdrive)
    add("latch", "metastable", charge_energy(2 * point.current * dwell, vdd))

    # Charge the gates on CLK; no drain moves much within the edge
    pin = (devices.gate("clock_p") + devices.gate("clock_n") + devices.gate("stage_tail")
           + 2 * devices.gate("precharge"))
    add("clock pin", "CLK gates", switched_energy(pin, vdd, vdd))
    return Prediction(overdrive, tuple(terms), tuple(devices.notes))


def predict_worse(design, corner, tables, operating, patterns=PATTERNS, **options):
    """The prediction of the worse input pattern"""
    predictions = {overdrive: predict_energy(design, corner, tables, operating, overdrive, **options)
                   for overdrive in patterns}
    overdrive, _ = worse({o: p.total for o, p in predictions.items()})
    return predictions[overdrive]


# Simulation
@dataclass(frozen=True)
class Pattern:
    overdrive: float
    vdd_fj: float
    clock_fj: float
    energy_fj: float
    wrong: int              # decisions of the counted cycles that went the wrong way


@dataclass(frozen=True)
class Simulation:
    patterns: tuple
    energy_fj: float        # the worse pattern, as the deck printed it
    operating: OperatingPoint

    @property
    def worse(self):
        overdrive, _ = worse({p.overdrive: p.energy_fj for p in self.patterns})
        return next(p for p in self.patterns if p.overdrive == overdrive)


def tag(overdrive):
    return f"{overdrive * 1000:g}mv"


def operating_point(design, point, folder):
    """The reset-phase operating point: static current and resting levels"""
    figures = runs.run(design, point, folder, TEMPLATE, expect=("static_ua",), transient=False,
                       patterns=PATTERNS)
    return OperatingPoint.from_figures(figures, point.tag())


def read_patterns(figures, patterns, where):
    """Each pattern's figures, and the deck's choice checked against worse()"""
    found = []
    for overdrive in patterns:
        names = [f"{name}_{tag(overdrive)}" for name in ("vdd_fj", "clock_fj", "energy_fj", "wrong")]
        missing = [name for name in names if name not in figures]
        if missing:
            raise EnergyError(f"{where}: the deck printed no {', '.join(missing)}")
        found.append(Pattern(overdrive, *(figures[name] for name in names[:3]), int(figures[names[3]])))
    if "energy_fj" not in figures:
        raise EnergyError(f"{where}: the deck printed no energy_fj")
    chosen = worse({p.overdrive: p.energy_fj for p in found})[1]
    if abs(chosen - figures["energy_fj"]) > 1e-3 * abs(chosen):
        raise EnergyError(f"{where}: the deck chose {figures['energy_fj']:g} fJ where the worse "
                          f"pattern gives {chosen:g} fJ")
    return tuple(found)


def simulate(design, point, folder, patterns=PATTERNS):
    """Energy per decision of each pattern, mean of the counted cycles, from ngspice"""
    for overdrive in patterns:
        _positive("overdrive", overdrive)
    expect = ["energy_fj", "static_ua"] + [f"energy_fj_{tag(o)}" for o in patterns]
    figures = runs.run(design, point, folder, TEMPLATE, expect=expect, transient=True,
                       patterns=tuple(patterns))
    where = point.tag()
    return Simulation(read_patterns(figures, patterns, where), figures["energy_fj"],
                      OperatingPoint.from_figures(figures, where))


def energy_fj(design, point, folder):
    """Energy per decision in fJ of the worse pattern, as the energy row counts it"""
    return simulate(design, point, folder).energy_fj


# The cross-check
def cross_check(design, here, tables_folder, folder):
    """Prediction of the worse pattern against the simulated cycle, with both at hand"""
    folder = Path(folder)
    point = runs.Point(here)

    # Read both tables before any run, so that a missing one stops at once
    tables = crosscheck.table_source(tables_folder, here.name)
    for device in kit.DEVICES:
        tables(device)
    operating = operating_point(design, point, folder / "operating")
    prediction = predict_worse(design, here, tables, operating)
    simulation = simulate(design, point, folder / "cycle")
    result = crosscheck.Comparison("energy", prediction.energy_fj, simulation.energy_fj, "fJ",
                                   f"{design.name} at {here.name}, {tag(prediction.overdrive)}")
    return result, prediction, simulation


def report(prediction, simulation=None, log=print):
    """Print the breakdown by block and term, and the simulated patterns"""
    log(f"predicted energy at {prediction.overdrive * 1e3:g} mV: {prediction.energy_fj:.1f} fJ")
    for block, total in prediction.blocks().items():
        log(f"  {block:16} {total * 1e15:7.1f} fJ")
        terms = [term for term in prediction.terms if term.block == block]
        if len(terms) > 1:
            for term in terms:
                log(f"    {term.name:20} {term.energy * 1e15:7.1f} fJ")
    for note in prediction.notes:
        log(f"  note: {note}")
    if simulation is not None:
        for pattern in simulation.patterns:
            log(f"simulated at {pattern.overdrive * 1e3:g} mV: {pattern.energy_fj:.1f} fJ "
                f"(supply {pattern.vdd_fj:.1f}, clock pin {pattern.clock_fj:.1f}, "
                f"{pattern.wrong} wrong decisions)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.energy",
                                     description="predict the energy per decision and compare it "
                                                 "with a simulated cycle")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--tables", default="build/devicedata")
    parser.add_argument("--out", default="build/energy")
    args = parser.parse_args(argv)
    try:
        design = comparator.load(args.design)
        here = corners.named(args.corner)
        result, prediction, simulation = cross_check(design, here, args.tables,
                                                     Path(args.out) / here.name)
    except (EnergyError, comparator.DesignError, runs.RunError, devicedata.DeviceDataError,
            corners.CornerError, predict.PredictionError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    report(prediction, simulation)
    print(f"energy: prediction {result.prediction:.1f} fJ, simulation {result.simulation:.1f} fJ, "
          f"ratio {result.ratio:.3f}, tolerance {result.tolerance:.0%}, "
          f"{'agrees' if result.agrees else 'DISAGREES'}")
    return 0 if result.agrees else 1


if __name__ == "__main__":
    sys.exit(main())
