"""Offset split by device group"""

import argparse
import hashlib
import math
import statistics
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import comparator, netlist, spicerun
from . import corners, crosscheck, kit, runs

# Matched pairs; the first device of each is shifted and stands for both
PAIRS = (("XMP1", "XMP2"), ("XML1", "XML2"), ("XMBL1", "XMBL2"), ("XMT1", "XMT2"),
         ("XMQ1", "XMQ2"), ("XMF1", "XMF2"), ("XMM1", "XMM2"), ("XMA1", "XMA2"), ("XMD1", "XMD2"),
         ("XMK1", "XMK2"), ("XMI1", "XMI2"), ("XMRS1", "XMRS2"), ("XMXP1", "XMXP2"),
         ("XMXN1", "XMXN2"), ("XMPR1", "XMPR2"))
PARTNER = {first: second for first, second in PAIRS}
SECOND = {second for _, second in PAIRS}

# Gate shift and the offset deck's resolution (20 mV bracket, 8 bisections)
DELTA = 5e-3
STEP = 20e-3 / 2 ** 8
DELTA_RANGE = (1e-3, 20e-3)

# The two half-slopes may differ by this fraction of their mean, beside the
# quantisation of three offsets (2 steps); a slope is resolved from 4 steps
LINEARITY = 0.2
RESOLVED = 4

# Groups with this share of the predicted variance get a Monte Carlo check
SHARE = 0.2
SAMPLES = 20
FIRST_SEED = 1
JOBS = 2

# Clock period of the offset and operating-point decks
TCLK = 2e-9

# Under this drain current a device's gm/ID is not read, and its current factor
# is left out of the split
CURRENT_FLOOR = 1e-12

STORED = "# written by python3 -m iguardmatch.sizing.offset_split --write; do not edit"


class SplitError(RuntimeError):
    """An offset split could not be set up, run or read."""


@dataclass(frozen=True)
class Unit:
    group: str
    shifted: str
    devices: tuple


@dataclass(frozen=True)
class Sensitivity:
    """Offsets in V of the nominal run and of the runs with the gate shifted by +delta and -delta"""

    unit: Unit
    delta: float
    nominal: float
    plus: float
    minus: float

    @property
    def slope(self):
        return (self.plus - self.minus) / (2 * self.delta)

    @property
    def halves(self):
        return self.plus - self.nominal, self.nominal - self.minus

    @property
    def resolved(self):
        return abs(self.plus - self.minus) >= RESOLVED * STEP

    @property
    def linear(self):
        up, down = self.halves
        return abs(up - down) <= LINEARITY * (abs(up) + abs(down)) / 2 + 2 * STEP


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_um: float         # one finger
    l_um: float
    m: int
    gm_id: float = None     # at the decision; None under the current floor


@dataclass(frozen=True)
class Split:
    corner: str
    vcm: float
    stage: str
    sensitivities: tuple
    devices: dict
    variances: dict     # group -> V^2

    @property
    def sigma(self):
        return math.sqrt(sum(self.variances.values()))

    def group_sigma(self, group):
        if group not in self.variances:
            raise SplitError(f"the split holds no group {group}")
        return math.sqrt(self.variances[group])

    @property
    def shares(self):
        return shares(self.variances)

    def checked(self, share=SHARE):
        """Groups holding at least share of the variance, largest first"""
        found = self.shares
        return [group for group in sorted(found, key=found.get, reverse=True)
                if found[group] >= share]

    @property
    def flagged(self):
        return [s for s in self.sensitivities if not s.linear]

    @property
    def off(self):
        return sorted(name for name, device in self.devices.items() if device.gm_id is None)


@dataclass(frozen=True)
class Samples:
    """Offsets of mismatch samples; a sample whose run printed no offset is a failure"""

    offsets: tuple      # (seed, offset V, confirmed)
    failures: tuple     # (seed, reason)

    def values(self):
        if self.failures:
            seeds = ", ".join(str(seed) for seed, _ in self.failures)
            raise SplitError(f"{len(self.failures)} of {len(self.offsets) + len(self.failures)} "
                             f"samples have no offset (seeds {seeds}): {self.failures[0][1]}")
        return [offset for _, offset, _ in self.offsets]

    @property
    def unconfirmed(self):
        return [seed for seed, _, confirmed in self.offsets if not confirmed]

    def sigma(self):
        values = self.values()
        return crosscheck.sample_sigma(values, len(values))

    def mean(self):
        return statistics.fmean(self.values())


# Groups and devices of a design
def check_groups(groups):
    unknown = [group for group in groups if group not in comparator.GROUPS]
    if unknown:
        raise SplitError(f"no mismatch group {', '.join(unknown)}; the groups are "
                         f"{', '.join(comparator.GROUPS)}")
    return tuple(groups)


def instances(design):
    """Instance, model, finger width, length and finger count of every device in the netlist"""
    return {d.name: Device(d.name, d.model, d.finger_um, d.l_um, d.fingers)
            for d in comparator.parse_devices(comparator.netlist(design))}


def units(design, groups=None):
    """Shift units of the groups that the design's input stage has"""
    chosen = check_groups(groups if groups is not None else comparator.GROUPS)
    present = instances(design)
    found = []
    for group in chosen:
        for name in comparator.GROUPS[group]:
            if name not in present or name in SECOND and _first_of(name) in present:
                continue
            partner = PARTNER.get(name)
            devices = (name, partner) if partner in present else (name,)
            found.append(Unit(group, name, devices))
    return found


def _first_of(second):
    return next(first for first, other in PAIRS if other == second)


# Sensitivities at the decision
def shifted_point(point, name, volts):
    return runs.Point(point.corner, point.vcm, point.seed, point.groups,
                      point.shifts + ((name, volts),))


def run_offsets(design, points, folder, jobs=JOBS, log=print):
    """Offset (V) and confirmation of each point, or the error that its run ended with"""
    folder = Path(folder)

    def one(point):
        try:
            offset_mv, confirmed = runs.offset(design, point, folder / point.tag())
        except (runs.RunError, spicerun.SpiceError) as err:
            log(f"  {point.tag()}: no offset ({err})")
            return err
        log(f"  {point.tag()}: {offset_mv:+.3f} mV{'' if confirmed else ' (not confirmed)'}")
        return offset_mv * 1e-3, confirmed

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, points))


def measure(design, point, folder, groups=None, delta=DELTA, jobs=JOBS, log=print):
    """Nominal offset (V) and the sensitivity of every shift unit of the groups"""
    if not DELTA_RANGE[0] <= delta <= DELTA_RANGE[1]:
        raise SplitError(f"delta = {delta * 1e3:g} mV is outside {DELTA_RANGE[0] * 1e3:g} "
                         f"to {DELTA_RANGE[1] * 1e3:g} mV")
    chosen = units(design, groups)
    points = [point]
    for unit in chosen:
        points += [shifted_point(point, unit.shifted, delta), shifted_point(point, unit.shifted, -delta)]
    log(f"offset split: {len(points)} offset runs at {point.tag()}, {design.input_stage}, "
        f"gate shift {delta * 1e3:g} mV")
    results = run_offsets(design, points, folder, jobs, log)

    # Any run without an offset voids the split
    failed = [(p, r) for p, r in zip(points, results) if isinstance(r, Exception)]
    if failed:
        raise SplitError(f"{len(failed)} of {len(points)} runs printed no offset, first "
                         f"{failed[0][0].tag()}: {failed[0][1]}")
    nominal = results[0][0]
    found = [Sensitivity(unit, delta, nominal, results[1 + 2 * i][0], results[2 + 2 * i][0])
             for i, unit in enumerate(chosen)]
    return nominal, found


# Operating point at the decision. gm/ID is read when the first-stage nodes have
# fallen half way in the second evaluation, because with CLK low the latch and
# the first stage carry no current and their DC point says nothing of the decision.
def read_operating(figures, devices):
    """gm/ID of each device from the figures of the operating-point deck"""
    expect = ["decision_ps"] + [f"{q}_{name.lower()}" for name in devices for q in ("gm", "ids")]
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SplitError(f"the operating-point run printed no {', '.join(missing[:4])}")
    bad = [name for name in expect if not math.isfinite(figures[name])]
    if bad:
        raise SplitError(f"the operating-point run printed {bad[0]} = {figures[bad[0]]}")
    if not 0 < figures["decision_ps"] < TCLK / 2 * 1e12:
        raise SplitError(f"the first-stage nodes did not fall half way inside the evaluation "
                         f"(decision_ps = {figures['decision_ps']:g})")
    found = {}
    for name, device in devices.items():
        gm, current = abs(figures[f"gm_{name.lower()}"]), abs(figures[f"ids_{name.lower()}"])
        gm_id = gm / current if current >= CURRENT_FLOOR else None
        found[name] = Device(device.name, device.model, device.w_um, device.l_um, device.m, gm_id)
    return found


def operating_point(design, point, folder, vin, log=print):
    """Every device with its gm/ID when the first-stage nodes have fallen half way"""
    devices = instances(design)
    log(f"offset split: operating point at {point.tag()}, INP {vin * 1e3:+.3f} mV from INN")
    try:
        figures = runs.run(design, point, folder, "operating.sp.j2", expect=("decision_ps",),
                           params={"vin": f"{vin:.9g}"},
                           devices=[(d.name, d.model) for d in devices.values()])
    except runs.RunError as err:
        raise SplitError(f"operating point at {point.tag()}: {err}") from None
    return read_operating(figures, devices)


# Prediction
def mismatches(pdk_root=None):
    return {device: kit.read_mismatch(device, pdk_root) for device in kit.DEVICES}


def device_variance(mismatch, device, slope):
    """slope^2 (sigma(Vth)^2 + (sigma(beta)/beta / (gm/ID))^2), V^2 at the input"""
    vth = mismatch.vth_sigma(device.w_um, device.l_um, device.m)
    beta = mismatch.beta_sigma(device.w_um, device.l_um, device.m)
    referred = beta / device.gm_id if device.gm_id is not None else 0.0
    return slope ** 2 * (vth ** 2 + referred ** 2)


def shares(variances):
    """Each group's fraction of the summed variance"""
    for group, value in variances.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise SplitError(f"variance of {group} is {value!r}, not a number of at least 0")
    total = sum(variances.values())
    if not total > 0:
        raise SplitError("the groups hold no variance")
    return {group: value / total for group, value in variances.items()}


def split(point, stage, sensitivities, devices, coefficients):
    """Each group's variance at the input from its slopes and the kit's mismatch"""
    variances = {}
    for sensitivity in sensitivities:
        group = sensitivity.unit.group
        check_groups([group])
        total = variances.get(group, 0.0)
        for name in sensitivity.unit.devices:
            if name not in devices:
                raise SplitError(f"no operating point for {name}")
            device = devices[name]
            if device.model not in coefficients:
                raise SplitError(f"no mismatch coefficients for {device.model}")
            total += device_variance(coefficients[device.model], device, sensitivity.slope)
        variances[group] = total
    return Split(point.corner.name, point.vcm, stage, tuple(sensitivities), dict(devices), variances)


def predict_split(design, point, folder, groups=None, delta=DELTA, jobs=JOBS, log=print,
                  pdk_root=None):
    """Offset sigma of each group at a point, with the slopes measured at the decision"""
    if point.seed is not None or point.shifts:
        raise SplitError("the split is predicted about the nominal run, without seed or shifts")
    folder = Path(folder)
    coefficients = mismatches(pdk_root)
    nominal, sensitivities = measure(design, point, folder / "shifts", groups, delta, jobs, log)
    devices = operating_point(design, point, folder / "operating", nominal, log)
    return split(point, design.input_stage, sensitivities, devices, coefficients)


# Monte Carlo runs
def sample_offsets(design, point, folder, count, first_seed=FIRST_SEED, groups=(), jobs=JOBS,
                   log=print):
    """Offsets of count mismatch samples with fixed seeds; groups () is the whole comparator

    The point's own seed and groups are replaced, and its gate shifts are kept.
    """
    if not (isinstance(count, int) and count >= 2):
        raise SplitError(f"count = {count!r} must be a whole number of at least 2")
    check_groups(groups)
    seeds = range(first_seed, first_seed + count)
    points = [runs.Point(point.corner, point.vcm, seed, tuple(groups), point.shifts)
              for seed in seeds]
    log(f"offset samples: {count} at {point.corner.name}, {point.vcm * 1e3:.0f} mV, "
        f"{design.input_stage}, mismatch in {', '.join(groups) or 'every group'}")
    results = run_offsets(design, points, folder, jobs, log)
    offsets = tuple((seed, r[0], r[1]) for seed, r in zip(seeds, results)
                    if not isinstance(r, Exception))
    failures = tuple((seed, str(r)) for seed, r in zip(seeds, results) if isinstance(r, Exception))
    return Samples(offsets, failures)


def cross_check(design, prediction, group, folder, count=SAMPLES, first_seed=FIRST_SEED, jobs=JOBS,
                log=print):
    """Prediction of one group against the sigma of samples with mismatch in that group alone"""
    check_groups([group])
    point = runs.Point(corners.named(prediction.corner), prediction.vcm)
    samples = sample_offsets(design, point, folder, count, first_seed, (group,), jobs, log)
    return crosscheck.Comparison("offset_split", prediction.group_sigma(group), samples.sigma(), "V",
                                 group), samples


# Stored slopes
def fingerprint(design):
    """Digest of the netlist without its comments and of the offset deck's template"""
    lines = [line for line in comparator.netlist(design).splitlines() if not line.startswith("*")]
    template = (netlist.TEMPLATES / "offset.sp.j2").read_text()
    return hashlib.sha256("\n".join(lines + [template]).encode()).hexdigest()


def write_sensitivities(path, design, point, sensitivities):
    lines = [STORED, f'design = "{design.name}"', f'stage = "{design.input_stage}"',
             f'corner = "{point.corner.name}"', f"vcm = {point.vcm!r}",
             f'fingerprint = "{fingerprint(design)}"']
    for s in sensitivities:
        devices = ", ".join(f'"{name}"' for name in s.unit.devices)
        lines += ["", "[[sensitivity]]", f'group = "{s.unit.group}"', f'shifted = "{s.unit.shifted}"',
                  f"devices = [{devices}]"]
        lines += [f"{key}_mv = {value * 1e3:.6g}" for key, value in
                  (("delta", s.delta), ("nominal", s.nominal), ("plus", s.plus), ("minus", s.minus))]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def read_sensitivities(path, design, point):
    """Slopes stored by write_sensitivities; they must belong to this netlist, stage and point"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SplitError(f"{path}: no stored slopes") from None
    except tomllib.TOMLDecodeError as err:
        raise SplitError(f"{path}: not TOML: {err}") from None
    expected = {"stage": design.input_stage, "corner": point.corner.name, "vcm": point.vcm,
                "fingerprint": fingerprint(design)}
    for key, value in expected.items():
        if data.get(key) != value:
            raise SplitError(f"{path}: {key} is {data.get(key)!r}, not {value!r}; measure the "
                             f"slopes again with --write")

    # Read each slope's offsets
    found = []
    for number, entry in enumerate(data.get("sensitivity", []), 1):
        try:
            unit = Unit(entry["group"], entry["shifted"], tuple(entry["devices"]))
            values = [float(entry[f"{key}_mv"]) * 1e-3 for key in ("delta", "nominal", "plus", "minus")]
        except (KeyError, TypeError, ValueError) as err:
            raise SplitError(f"{path}: slope {number} is incomplete or not a number ({err})") from None
        if not all(math.isfinite(value) for value in values):
            raise SplitError(f"{path}: slope {number} holds a value that is not finite")
        found.append(Sensitivity(unit, *values))
    wanted = units(design)
    if [s.unit for s in found] != wanted:
        raise SplitError(f"{path}: the stored units are not the design's {len(wanted)} shift units")
    return found


# Command line
def print_split(result, out=print):
    out(f"offset split at {result.corner}, {result.vcm * 1e3:.0f} mV, {result.stage}: "
        f"{result.sigma * 1e3:.2f} mV")
    out(f"{'group':12} {'sigma mV':>9} {'share':>7}")
    for group in sorted(result.variances, key=result.variances.get, reverse=True):
        out(f"{group:12} {result.group_sigma(group) * 1e3:9.3f} {result.shares[group]:7.1%}")
    out(f"{'device':8} {'group':12} {'slope':>8} {'+delta mV':>10} {'-delta mV':>10} {'gm/ID':>6}  note")
    for s in result.sensitivities:
        up, down = s.halves
        gm_id = result.devices[s.unit.shifted].gm_id
        notes = ([] if s.linear else ["not linear"]) + ([] if s.resolved else ["under 4 steps"])
        out(f"{s.unit.shifted:8} {s.unit.group:12} {s.slope:8.4f} {up * 1e3:10.3f} {down * 1e3:10.3f} "
            f"{gm_id if gm_id is not None else float('nan'):6.2f}  {', '.join(notes)}")
    if result.off:
        out(f"current factor left out (under {CURRENT_FLOOR:g} A at the decision): "
            f"{', '.join(result.off)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.offset_split",
                                     description="predict the comparator's offset sigma group by group")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--stage", choices=tuple(comparator.STAGES), help="input stage (default: the design's)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vcm", type=float, default=0.6, help="threshold in V (default 0.6)")
    parser.add_argument("--delta", type=float, default=DELTA * 1e3, help="gate shift in mV")
    parser.add_argument("--out", default="build/offset_split")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--write", help="store the measured slopes in this file")
    parser.add_argument("--samples", type=int, default=0,
                        help="also run this many samples of the whole comparator")
    parser.add_argument("--seed", type=int, default=FIRST_SEED, help="first seed of the samples")
    parser.add_argument("--no-split", action="store_true", help="run only the samples")
    parser.add_argument("--check", action="store_true",
                        help="run the one-group Monte Carlo of every group above a fifth of the variance")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples must be 0 or at least 2")
    if args.no_split and not args.samples:
        parser.error("--no-split needs --samples")
    if args.check and args.no_split:
        parser.error("--check needs the split")
    try:
        design = comparator.load(args.design)
        if args.stage:
            design = design.with_stage(args.stage)
        point = runs.Point(corners.named(args.corner), args.vcm)
        folder = Path(args.out) / f"{design.input_stage}_{point.tag()}"
        if not args.no_split:
            result = predict_split(design, point, folder, delta=args.delta * 1e-3, jobs=args.jobs)
            print_split(result)
        if args.write and not args.no_split:
            write_sensitivities(args.write, design, point, result.sensitivities)
            print(f"wrote {args.write}")
        failed = 0
        for group in result.checked() if args.check else ():
            comparison, _ = cross_check(design, result, group, folder / f"check_{group}",
                                        jobs=args.jobs)
            failed += not comparison.agrees
            print(f"{group}: prediction {comparison.prediction * 1e3:.3f} mV, Monte Carlo "
                  f"{comparison.simulation * 1e3:.3f} mV, ratio {comparison.ratio:.3f}, "
                  f"{'agrees' if comparison.agrees else 'DISAGREES'}")
        if args.samples:
            samples = sample_offsets(design, point, folder / "samples", args.samples, args.seed,
                                     jobs=args.jobs)
            print(f"{args.samples} samples of the whole comparator: mean "
                  f"{samples.mean() * 1e3:+.3f} mV, sigma {samples.sigma() * 1e3:.3f} mV, "
                  f"{len(samples.unconfirmed)} not confirmed")
    except (SplitError, comparator.DesignError, kit.KitError, corners.CornerError,
            crosscheck.CrossCheckError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
