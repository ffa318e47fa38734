"""Recovery and delay of the comparator"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import comparator
from . import corners, crosscheck, devicedata, predict, runs

TEMPLATE = "recovery.sp.j2"
PERIOD = 2e-9
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
OUTPUT_LOAD = 5e-15             # bench load on each output, F
THRESHOLD_CURRENT = 100e-9      # constant-current threshold, A for W/L = 1
SLEW_STEPS = 50
PULSE_STEPS = 20
TAIL_ITERATIONS = 30
BISECTIONS = 40

# Points of the cross-checks
RECOVERY_CORNER, RECOVERY_VCM = "tt", 0.6
DELAY_CORNER, DELAY_VCM = "ss_cold", 0.9

# Equaliser copies, V from the preamplifier's DC output level
LADDER = (0.2, 0.16, 0.12, 0.08, 0.04, 0.0, -0.04, -0.08, -0.12, -0.16, -0.2)

BIAS_FIGURES = ("output_level", "source_level", "tail_level", "load_current", "pair_current",
                "signal", "full_scale", "full_output", "off_pair_current", "equaliser_on",
                "equaliser_off", "fall_kick", "stage_gate_level",
                *(f"conductance_time_{index}" for index in range(len(LADDER))))
STREAM_FIGURES = ("first_plus", "settled_plus", "first_minus", "settled_minus", "residue_plus",
                  "residue_minus", "correct", "settled_correct")


class DynamicsError(ValueError):
    """A recovery or delay prediction or run that has no meaning at the point asked for."""


def channel_conductance(point):
    """Conductance per um at vds -> 0, from the lowest swept vds (square law in triode)"""
    return 2 * point["id_per_um"] / devicedata.VDS_SWEEP[0] - point["gds_per_um"]


def saturated(point, vds):
    """Whether vds exceeds the saturation voltage 2 / (gm/ID)"""
    return vds > 2 / point["gm_id"]


def microns(size):
    """Total width and length of a design size, um"""
    return size.w / 1000, size.l / 1000


def finger(table, size):
    """Width of one finger of a design size as the tables are read at it, um"""
    return table.held_width(size.finger / 1000)


# Formulas
def kick(step, coupling, capacitance):
    """dV = step Cdg / C, the share of an input step that reaches the output node"""
    _positive(coupling=coupling, capacitance=capacitance)
    return step * coupling / capacitance


def equalised(start, conductance_time, capacitance):
    """V exp(-2 G / C): a switch of conductance-time G across two nodes of C each"""
    _positive(conductance_time=conductance_time, capacitance=capacitance)
    return start * math.exp(-2 * conductance_time / capacitance)


def slew(start, current, capacitance, time, steps=SLEW_STEPS):
    """Node voltage after time, charged by current(v) into capacitance (midpoint steps)"""
    _positive(capacitance=capacitance, time=time)
    if steps < 1:
        raise DynamicsError(f"steps = {steps} must be at least 1")
    voltage, dt = start, time / steps
    for _ in range(steps):
        middle = voltage + current(voltage) * dt / (2 * capacitance)
        voltage += current(middle) * dt / capacitance
    return voltage


def limited(value, limit):
    """value, or limit with value's sign where limit is the smaller in size"""
    return value if abs(value) <= abs(limit) else math.copysign(abs(limit), value)


def integration_time(capacitance, swing, current):
    """t = C dV / I, a node discharged by a constant current"""
    _positive(capacitance=capacitance, swing=swing, current=current)
    return capacitance * swing / current


def stage_imbalance(gm_id, signal, swing):
    """dV = (gm/ID) v dV_fall: the first-stage nodes' difference when they have fallen dV_fall"""
    _positive(gm_id=gm_id, swing=swing)
    return gm_id * abs(signal) * swing


def regeneration_time(tau, swing, imbalance):
    """t = tau ln(swing / dV0)"""
    _positive(tau=tau, swing=swing, imbalance=imbalance)
    if imbalance >= swing:
        raise DynamicsError(f"the first stage alone makes {imbalance:.3g} V of the {swing:.3g} V swing, "
                            f"so there is nothing left to regenerate")
    return tau * math.log(swing / imbalance)


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise DynamicsError(f"{name} = {value!r} must be a positive number")


# Figures of the bias run
@dataclass(frozen=True)
class Bias:
    """Preamplifier bias at the threshold and at the top of the range, and one held cycle"""

    vdd: float
    vcm: float
    period: float
    output_level: float         # AN with the inputs at the threshold, V
    source_level: float         # the input pair's source, V
    tail_level: float           # first-stage tail while CLK is low, V
    bleed_gate_level: float     # gate of the bleeds, V (0 for the plain stage)
    load_current: float         # diode load, A
    pair_current: float         # input device, A
    signal: float               # AN - AP settled for -overdrive, V
    full_scale: float           # AN - AP settled with INP at VDD, V
    full_output: float          # AN with INP at VDD, V
    off_pair_current: float     # INN-side input device with INP at VDD, A
    conductance_times: tuple    # both switches' conductance over the pulse at each LADDER level, F
    equaliser_on: float         # EQ rising through VDD/2 after CLK falls, s
    equaliser_off: float        # EQ falling through VDD/2 after CLK falls, s
    fall_kick: float            # rise of AN from CLK falling to the equaliser turning on, V
    stage_gate_level: float     # AN just after CLK rises, V

    @classmethod
    def from_figures(cls, figures, corner, vcm, period):
        missing = [name for name in BIAS_FIGURES if name not in figures]
        if missing:
            raise DynamicsError(f"the bias run printed no {', '.join(missing)}")
        ladder = tuple(figures[f"conductance_time_{index}"] for index in range(len(LADDER)))
        return cls(corner.vdd, vcm, period, figures["output_level"], figures["source_level"],
                   figures["tail_level"], figures.get("bleed_gate_level", 0.0), figures["load_current"],
                   figures["pair_current"], figures["signal"], figures["full_scale"],
                   figures["full_output"], figures["off_pair_current"], ladder,
                   figures["equaliser_on"], figures["equaliser_off"], figures["fall_kick"],
                   figures["stage_gate_level"])

    def conductance_time(self, level):
        """Equaliser conductance-time at a common level, interpolated in its logarithm"""
        levels = [self.output_level + offset for offset in LADDER]
        pairs = sorted(zip(levels, self.conductance_times))
        if not pairs[0][0] <= level <= pairs[-1][0]:
            raise DynamicsError(f"the equaliser's common level {level:.3f} V is outside the copies' "
                                f"{pairs[0][0]:.3f} to {pairs[-1][0]:.3f} V")
        for (low, low_g), (high, high_g) in zip(pairs, pairs[1:]):
            if low <= level <= high:
                _positive(conductance_time=low_g)
                _positive(conductance_time=high_g)
                fraction = (level - low) / (high - low)
                return math.exp(math.log(low_g) + fraction * (math.log(high_g) - math.log(low_g)))


def deck_values(design, mode):
    split = design.input_stage == "split_tail"
    return dict(mode=mode, switch_n=design.sizes["equaliser_n"], switch_p=design.sizes["equaliser_p"],
                source="s1" if split else "tp", load_model=design.sizes["load"].model,
                pair_model=design.sizes["pair"].model,
                bleed_model=design.sizes["bleed"].model if split else "", ladder=LADDER)


def bias(design, point, folder, period=PERIOD):
    """Run the bias deck: three ops and two cycles with the inputs held"""
    figures = runs.run(design, point, folder, TEMPLATE, expect=BIAS_FIGURES,
                       params={"tclk": period}, **deck_values(design, "bias"))
    return Bias.from_figures(figures, point.corner, point.vcm, period)


# Preamplifier output node
@dataclass(frozen=True)
class Node:
    capacitance: float          # F
    conductance: float          # S
    tau: float                  # s
    coupling: float             # input device's drain-gate capacitance, F
    load_gm: float              # S
    pair_saturated: bool


def output_node(tables, design, bias):
    """Capacitance, conductance and settling time constant of AN at the threshold"""
    sizes = design.sizes
    vdd, level = bias.vdd, bias.output_level
    nmos, pmos = tables(NMOS), tables(PMOS)

    # Diode load at its own bias
    load_w, load_l = microns(sizes["load"])
    load = pmos.between(load_l, vdd - level, vdd - level, finger(pmos, sizes["load"]))
    load_c = load_w * (load["cg_per_um"] + load["cd_per_um"] - load["cgd_per_um"] - load["cdg_per_um"])
    load_gm = load_w * load["gm_id"] * load["id_per_um"]

    # Input device drain, its gate held by the source
    pair_w, pair_l = microns(sizes["pair"])
    vds, vgs = level - bias.source_level, bias.vcm - bias.source_level
    if vds < devicedata.VDS_SWEEP[0]:
        raise DynamicsError(f"the input device has {vds * 1e3:.0f} mV across it at the threshold, so it "
                            f"is in triode and its output node is not a diode-loaded node")
    pair = nmos.between(pair_l, vds, vgs, finger(nmos, sizes["pair"]))
    capacitance = load_c + pair_w * pair["cd_per_um"]
    conductance = load_gm + load_w * load["gds_per_um"] + pair_w * pair["gds_per_um"]

    # Bleed drain
    if "bleed" in sizes:
        bleed_w, bleed_l = microns(sizes["bleed"])
        bleed = pmos.between(bleed_l, vdd - level, vdd - bias.bleed_gate_level,
                             finger(pmos, sizes["bleed"]))
        capacitance += bleed_w * bleed["cd_per_um"]
        conductance += bleed_w * bleed["gds_per_um"]

    # First-stage gate, off while CLK is low
    stage_w, stage_l = microns(sizes["stage_pair"])
    stage = nmos.between(stage_l, vdd - bias.tail_level, max(level - bias.tail_level, 0.0),
                         finger(nmos, sizes["stage_pair"]))
    capacitance += stage_w * stage["cg_per_um"]

    # Equaliser switch drains, off
    for key, table, reverse in (("equaliser_n", nmos, level), ("equaliser_p", pmos, vdd - level)):
        switch_w, switch_l = microns(sizes[key])
        switch = table.between(switch_l, max(reverse, devicedata.VDS_SWEEP[0]), 0.0, finger(table, sizes[key]))
        capacitance += switch_w * switch["cd_per_um"]

    tau = predict.settling_tau(capacitance, load_gm, conductance - load_gm)
    return Node(capacitance, conductance, tau, pair_w * pair["cdg_per_um"], load_gm, saturated(pair, vds))


# Recovery after the step from the top
@dataclass(frozen=True)
class RecoveryPrediction:
    node: Node
    full_scale: float           # AN - AP when CLK falls, V
    kick: float                 # added by the input step, V
    start: float                # when the equaliser turns on, V
    common_level: float         # of AN and AP during the pulse, V
    conductance_time: float     # of the equaliser at that level, F
    equalised: float            # what the pulse leaves, V
    residue: float              # at the CLK rising edge, V
    settle_time: float          # from the equaliser turning on to the edge, s


def load_current(tables, design, bias):
    """Current of one diode load against its DC current, as a function of its node"""
    vdd = bias.vdd
    width, length = microns(design.sizes["load"])
    pmos = tables(PMOS)
    load_finger = finger(pmos, design.sizes["load"])
    floor = devicedata.VDS_SWEEP[0]

    def current(voltage):
        drive = min(max(vdd - voltage, 0.0), vdd)
        return width * pmos.between(length, max(drive, floor), drive, load_finger)["id_per_um"]

    return current


def off_side_output(tables, design, bias, node):
    """AP when CLK falls after the top of the range: its load turns off and the node charges

    The node starts from the DC output level, where the CLK rising edge leaves both outputs,
    and is charged over the CLK-high half by the bleed and the load against the INN-side
    device, which carries less than at the threshold.
    """
    load = load_current(tables, design, bias)
    bleed = bias.pair_current - bias.load_current
    return slew(bias.output_level, lambda v: bleed + load(v) - bias.off_pair_current,
                node.capacitance, bias.period / 2)


def pulse_level(tables, design, bias, node, start, steps=PULSE_STEPS):
    """Mean common level of AN and AP over the equaliser pulse

    It starts where the step and the first-stage pair's turn-off leave it, and the loads pull
    it back toward the DC level with their large-signal current.
    """
    load = load_current(tables, design, bias)
    settled = load(bias.output_level)

    def current(voltage):
        return load(voltage) - settled

    level = slew(start, current, node.capacitance, bias.equaliser_on)
    width = (bias.equaliser_off - bias.equaliser_on) / steps
    total = 0.0
    for _ in range(steps):
        following = slew(level, current, node.capacitance, width, steps=2)
        total += (level + following) / 2
        level = following
    return total / steps


def predict_recovery(tables, design, bias):
    """Residue of AN - AP at the CLK rising edge after INP steps from VDD to the threshold

    residue = (full scale + kick) exp(-2 G / C) exp(-(T/2 - t_on) / tau), where the loads act
    from the equaliser turning on (t_on) to the edge.
    """
    half = bias.period / 2
    if not 0 < bias.equaliser_on < bias.equaliser_off < half:
        raise DynamicsError(f"the equaliser pulse ({bias.equaliser_on * 1e12:.0f} to "
                            f"{bias.equaliser_off * 1e12:.0f} ps after CLK falls) does not lie inside "
                            f"the {half * 1e12:.0f} ps reset phase")
    node = output_node(tables, design, bias)
    if not node.pair_saturated:
        raise DynamicsError("the input device is in triode at the threshold, so its output "
                            "node is not a diode-loaded node")

    # Starting difference: the off side's charge plus the input step's kick
    off_side = off_side_output(tables, design, bias, node)
    full_scale = limited(bias.full_output - off_side, bias.full_scale)
    step_kick = kick(bias.vcm - bias.vdd, node.coupling, node.capacitance)
    start = full_scale + step_kick

    # Equaliser at the common level it sees, then the loads until the edge
    common = pulse_level(tables, design, bias, node,
                         (bias.full_output + step_kick + off_side) / 2 + bias.fall_kick)
    conductance_time = bias.conductance_time(common)
    after_pulse = equalised(start, conductance_time, node.capacitance)
    settle_time = half - bias.equaliser_on
    residue = predict.residue(after_pulse, node.tau, settle_time)
    if abs(residue) >= abs(full_scale):
        raise DynamicsError(f"the predicted residue ({residue * 1e3:.3g} mV) is not smaller than the "
                            f"full-scale difference ({full_scale * 1e3:.3g} mV)")
    return RecoveryPrediction(node, full_scale, step_kick, start, common, conductance_time,
                              after_pulse, residue, settle_time)


# Delay of a settled 1 mV decision
@dataclass(frozen=True)
class DelayPrediction:
    input_level: float          # first-stage gates during the decision, V
    tail: float                 # first-stage tail, V
    release: float              # reset threshold, where the latch takes over, V
    current: float              # each first-stage node's discharge current, A
    capacitance: float          # each first-stage node, F
    integration: float          # s
    imbalance: float            # first-stage difference at the release, V
    latch_low: float            # outputs while the reset devices still hold them, V
    latch_tail: float           # V
    tau: float                  # regeneration, s
    regeneration: float         # s
    delay: float                # s


def reset_threshold(tables, design, vdd):
    """Constant-current threshold of the reset devices: 100 nA W/L at vds = VDD/2"""
    _, length = microns(design.sizes["reset"])
    nmos = tables(NMOS)
    return nmos.at_density(length, vdd / 2, THRESHOLD_CURRENT / length,
                           w_um=finger(nmos, design.sizes["reset"]))["vgs"]


def triode_drop(tables, size, device, current, gate_drive, iterations=TAIL_ITERATIONS):
    """Voltage across a switch device in triode carrying current(drop)"""
    width, length = microns(size)
    table = tables(device)
    conductance = width * channel_conductance(table.between(length, devicedata.VDS_SWEEP[0], gate_drive,
                                                            finger(table, size)))
    drop = 0.0
    for _ in range(iterations):
        new = current(drop) / conductance
        if abs(new - drop) < 1e-7:
            return new
        drop = new
    raise DynamicsError(f"the drop across the {device} switch did not settle in {iterations} steps")


def latch_bias(tables, design, vdd, gate):
    """Latch tail and the outputs' level while the reset devices, gates at gate, hold them low"""
    nmos, pmos = tables(NMOS), tables(PMOS)
    reset_w, reset_l = microns(design.sizes["reset"])
    latch_w, latch_l = microns(design.sizes["latch_p"])
    reset_finger, latch_finger = finger(nmos, design.sizes["reset"]), finger(pmos, design.sizes["latch_p"])
    floor = devicedata.VDS_SWEEP[0]

    def pull_up(tail_level, output):
        drive = tail_level - output
        return latch_w * pmos.between(latch_l, max(drive, floor), max(drive, 0.0), latch_finger)["id_per_um"]

    def pull_down(output):
        return reset_w * nmos.between(reset_l, output, gate, reset_finger)["id_per_um"]

    # Outputs where the reset and the cross-coupled PMOS carry the same current
    tail_level = vdd
    for _ in range(TAIL_ITERATIONS):
        low, high = floor, tail_level / 2
        if pull_down(low) >= pull_up(tail_level, low):
            raise DynamicsError(f"the reset devices hold the outputs below {floor:g} V, the lowest "
                                f"swept vds, so the latch cannot be evaluated there")
        if pull_down(high) <= pull_up(tail_level, high):
            raise DynamicsError("the reset devices cannot hold the outputs below half the latch supply")
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            low, high = (middle, high) if pull_down(middle) < pull_up(tail_level, middle) else (low, middle)
        output = (low + high) / 2
        drop = triode_drop(tables, design.sizes["latch_tail"], PMOS,
                           lambda _: 2 * pull_up(tail_level, output), vdd)
        if abs(vdd - drop - tail_level) < 1e-5:
            return vdd - drop, output
        tail_level = vdd - drop
    raise DynamicsError(f"the latch tail did not settle in {TAIL_ITERATIONS} steps")


def predict_delay(tables, design, bias, signal=None):
    """Delay of a decision with signal at the first stage, by default the settled output for
    -overdrive; after full scale, pass that output plus the predicted residue"""
    sizes = design.sizes
    vdd = bias.vdd
    signal = bias.signal if signal is None else signal
    if signal == 0:
        raise DynamicsError("no signal reaches the first stage")
    if signal * bias.signal < 0:
        raise DynamicsError(f"the first stage sees {signal * 1e3:.3g} mV against a settled "
                            f"{bias.signal * 1e3:.3g} mV, so the decision is wrong and has no delay")
    nmos, pmos = tables(NMOS), tables(PMOS)
    stage_w, stage_l = microns(sizes["stage_pair"])
    stage_finger = finger(nmos, sizes["stage_pair"])
    release = reset_threshold(tables, design, vdd)
    middle = (vdd + release) / 2

    # First-stage current, its gates where the held cycle left them after CLK rose
    level = bias.stage_gate_level

    def side_current(tail):
        point = nmos.between(stage_l, middle - tail, max(level - tail, 0.0), stage_finger)
        return stage_w * point["id_per_um"]

    tail = triode_drop(tables, sizes["stage_tail"], NMOS, lambda drop: 2 * side_current(drop), vdd)
    stage = nmos.between(stage_l, middle - tail, level - tail, stage_finger)
    if not saturated(stage, middle - tail):
        raise DynamicsError("the first-stage pair is in triode halfway down its fall")
    current = stage_w * stage["id_per_um"]

    # First-stage node: pair drain, precharge drain, reset gate
    latch_tail, low = latch_bias(tables, design, vdd, middle)
    precharge_w, precharge_l = microns(sizes["precharge"])
    reset_w, reset_l = microns(sizes["reset"])
    reset_finger = finger(nmos, sizes["reset"])
    capacitance = (stage_w * stage["cd_per_um"]
                   + precharge_w * pmos.between(precharge_l, vdd - middle, 0.0,
                                                finger(pmos, sizes["precharge"]))["cd_per_um"]
                   + reset_w * nmos.between(reset_l, low, middle, reset_finger)["cg_per_um"])
    integration = integration_time(capacitance, vdd - release, current)

    # Regeneration with both outputs low, where only the PMOS pair has gain
    latch_n_w, latch_n_l = microns(sizes["latch_n"])
    latch_p_w, latch_p_l = microns(sizes["latch_p"])
    nmos_point = nmos.between(latch_n_l, low, low, finger(nmos, sizes["latch_n"]))
    pmos_point = pmos.between(latch_p_l, latch_tail - low, latch_tail - low, finger(pmos, sizes["latch_p"]))
    reset_drain = reset_w * nmos.between(reset_l, low, middle, reset_finger)["cd_per_um"]
    shape = crosscheck.LatchPoint(wn=latch_n_w, wp=latch_p_w, l=latch_n_l, load=OUTPUT_LOAD + reset_drain)
    tau = predict.regeneration_tau(crosscheck.latch_load(shape, nmos_point, pmos_point),
                                   latch_n_w * nmos_point["gm_id"] * nmos_point["id_per_um"],
                                   latch_p_w * pmos_point["gm_id"] * pmos_point["id_per_um"],
                                   latch_n_w * nmos_point["gds_per_um"], latch_p_w * pmos_point["gds_per_um"])
    imbalance = stage_imbalance(stage["gm_id"], signal, vdd - release)
    regeneration = regeneration_time(tau, vdd / 2, imbalance)
    return DelayPrediction(level, tail, release, current, capacitance, integration, imbalance, low,
                           latch_tail, tau, regeneration, integration + regeneration)


# Simulation of the streaming pattern
@dataclass(frozen=True)
class Recovery:
    """Preamplifier output at the CLK rising edges of the 1 mV cycles, V, and the decisions

    The first cycle follows the opposite full scale, the third has had the same input for
    two cycles; the residue is their difference.
    """

    first_plus: float
    settled_plus: float
    first_minus: float
    settled_minus: float
    correct: bool
    settled_correct: bool
    delay_plus: float = None            # s, after full scale, when both decisions were right
    delay_minus: float = None
    settled_delay_plus: float = None
    settled_delay_minus: float = None

    @property
    def residue_plus(self):
        return self.first_plus - self.settled_plus

    @property
    def residue_minus(self):
        """After INP steps down from VDD"""
        return self.first_minus - self.settled_minus

    @property
    def delay(self):
        """Slower of the two decisions after full scale"""
        return slower(self.delay_plus, self.delay_minus)

    @property
    def settled_delay(self):
        return slower(self.settled_delay_plus, self.settled_delay_minus)

    @classmethod
    def from_figures(cls, figures, step):
        missing = [name for name in STREAM_FIGURES if name not in figures]
        if missing:
            raise DynamicsError(f"the recovery run printed no {', '.join(missing)}")
        for name in ("residue_plus", "residue_minus"):
            if abs(figures[name]) >= step:
                raise DynamicsError(f"{name} = {figures[name] * 1e3:.4g} mV is not smaller than the "
                                    f"{step * 1e3:.4g} mV input step")

        def seconds(name, wanted):
            if not wanted:
                return None
            if name not in figures:
                raise DynamicsError(f"the recovery run printed no {name}")
            return figures[name] * 1e-12

        correct, settled = figures["correct"] == 1, figures["settled_correct"] == 1
        return cls(figures["first_plus"], figures["settled_plus"], figures["first_minus"],
                   figures["settled_minus"], correct, settled,
                   seconds("delay_plus_ps", correct), seconds("delay_minus_ps", correct),
                   seconds("settled_delay_plus_ps", settled), seconds("settled_delay_minus_ps", settled))


def slower(first, second):
    """The larger of two delays, or None when either decision gave none"""
    if first is None or second is None:
        return None
    return max(first, second)


def recovery(design, point, folder, period=PERIOD):
    """Run the streaming deck; its residue_minus is the figure after the step from the top"""
    figures = runs.run(design, point, folder, TEMPLATE, expect=STREAM_FIGURES,
                       params={"tclk": period}, **deck_values(design, "stream"))
    return Recovery.from_figures(figures, max(point.corner.vdd - point.vcm, point.vcm))


def residue(design, point, folder, period=PERIOD):
    """Residue in V at the CLK rising edge after INP steps down from VDD, and whether both
    decisions after full scale were right"""
    run = recovery(design, point, folder, period)
    return run.residue_minus, run.correct


# Cross-checks
@dataclass(frozen=True)
class Check:
    comparison: crosscheck.Comparison
    bias: Bias
    prediction: object
    simulated: Recovery


def check_recovery(tables_folder, design, folder, corner_name=RECOVERY_CORNER, vcm=RECOVERY_VCM, log=print):
    """Predicted against simulated residue after the step from the top"""
    point = runs.Point(corners.named(corner_name), vcm)
    tables = crosscheck.table_source(tables_folder, corner_name)

    # Read both tables before ngspice runs, so that a missing one stops the check at once
    tables(NMOS), tables(PMOS)
    log(f"recovery: bias run at {point.tag()}")
    found = bias(design, point, Path(folder) / "bias")
    prediction = predict_recovery(tables, design, found)
    log(f"recovery: streaming run at {point.tag()}")
    simulated = recovery(design, point, Path(folder) / "stream")
    comparison = crosscheck.Comparison("recovery", prediction.residue, simulated.residue_minus, "V",
                                       f"{corner_name} {vcm:g} V")
    return Check(comparison, found, prediction, simulated)


def check_delay(tables_folder, design, folder, corner_name=DELAY_CORNER, vcm=DELAY_VCM, log=print):
    """Predicted against simulated delay of a settled 1 mV decision, slower sign"""
    point = runs.Point(corners.named(corner_name), vcm)
    tables = crosscheck.table_source(tables_folder, corner_name)

    # Read both tables before ngspice runs, so that a missing one stops the check at once
    tables(NMOS), tables(PMOS)
    log(f"delay: bias run at {point.tag()}")
    found = bias(design, point, Path(folder) / "bias")
    prediction = predict_delay(tables, design, found)
    log(f"delay: streaming run at {point.tag()}")
    simulated = recovery(design, point, Path(folder) / "stream")
    if simulated.settled_delay is None:
        raise DynamicsError(f"{point.tag()}: a settled 1 mV decision was wrong, so it has no delay")
    comparison = crosscheck.Comparison("delay", prediction.delay, simulated.settled_delay, "s",
                                       f"{corner_name} {vcm:g} V, settled")
    return Check(comparison, found, prediction, simulated)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.dynamics",
                                     description="compare the recovery and delay predictions with ngspice")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--tables", default="build/devicedata")
    parser.add_argument("--out", default="build/dynamics")
    args = parser.parse_args(argv)
    try:
        design = comparator.load(args.design)
        results = [check_recovery(args.tables, design, Path(args.out) / "recovery").comparison,
                   check_delay(args.tables, design, Path(args.out) / "delay").comparison]
    except (DynamicsError, comparator.DesignError, devicedata.DeviceDataError, corners.CornerError,
            runs.RunError, predict.PredictionError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    # Print the table
    print(f"{'check':32} {'prediction':>12} {'simulation':>12} {'ratio':>7} {'tolerance':>9}  verdict")
    for result in results:
        name = f"{result.name} ({result.label})"
        print(f"{name:32} {result.prediction:12.4g} {result.simulation:12.4g} {result.ratio:7.3f} "
              f"{result.tolerance:9.0%}  {'agrees' if result.agrees else 'DISAGREES'}")
    return 0 if all(result.agrees for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
