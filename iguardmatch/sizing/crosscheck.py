"""Cross-checks of the predictions against ngspice"""

import argparse
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import netlist, spicerun
from . import corners, devicedata, kit, predict

SEED = 1
SAMPLES = 100
CORNER = "tt"
BISECTIONS = 40
DIODE_ITERATIONS = 20

# Agreement asked of each prediction, as a fraction of the simulated figure
TOLERANCES = {"pair_offset": 0.20, "mirror_ratio": 0.20, "regeneration": 0.30, "settling": 0.20,
              "kickback": 0.30, "offset_split": 0.30, "recovery": 0.30, "delay": 0.20,
              "energy": 0.15}


class CrossCheckError(RuntimeError):
    """A cross-check could not set up its point, run its deck or read its figures."""


@dataclass(frozen=True)
class Comparison:
    name: str
    prediction: float
    simulation: float
    unit: str
    label: str = ""

    @property
    def ratio(self):
        return self.prediction / self.simulation

    @property
    def tolerance(self):
        return TOLERANCES[self.name]

    @property
    def agrees(self):
        return abs(self.ratio - 1) <= self.tolerance


# Points of the cross-checks
@dataclass(frozen=True)
class PairPoint:
    device: str = "sg13_lv_nmos"
    w: float = 4.0
    l: float = 0.5
    density: float = 2.5e-6
    vds: float = 0.6


# A second pair at the shortest length, where the length term is largest
SHORT_PMOS_PAIR = PairPoint(device="sg13_lv_pmos", w=1.0, l=0.13, density=5e-6)


@dataclass(frozen=True)
class MirrorPoint:
    device: str = "sg13_lv_nmos"
    w: float = 2.0
    l: float = 1.0
    ratio: int = 2
    iref: float = 5e-6


# A 1:1 PMOS mirror, read from 200 samples
PMOS_MIRROR = MirrorPoint(device="sg13_lv_pmos", w=1.0, l=0.5, ratio=1, iref=2e-6)
PMOS_MIRROR_SAMPLES = 200


@dataclass(frozen=True)
class LatchPoint:
    wn: float = 1.0
    wp: float = 2.0
    l: float = 0.3
    load: float = 20e-15
    imbalances: tuple = (1e-4, 1e-3, 1e-2)
    swing: float = 0.6
    step: float = 0.1e-12
    stop: float = 2e-9


@dataclass(frozen=True)
class SettlingPoint:
    device: str = "sg13_lv_pmos"
    w: float = 1.0
    l: float = 0.3
    current: float = 2.5e-6
    load: float = 10e-15
    step_fraction: float = 0.02
    start: float = 0.2e-9
    rise: float = 1e-12
    step: float = 0.5e-12
    stop: float = 3e-9


# Time constants at the slow and the fast corner
SLOW_LATCH_CORNER = "ss_cold"
FAST_NMOS_SETTLING = SettlingPoint(device="sg13_lv_nmos", w=2.0, l=0.5, current=5e-6, load=15e-15)
FAST_SETTLING_CORNER = "ff_hot"


# Statistics and fits
def sample_sigma(values, count):
    """Standard deviation (n - 1) of exactly count finite samples"""
    values = list(values)
    if len(values) != count:
        raise CrossCheckError(f"expected {count} samples, got {len(values)}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise CrossCheckError("a sample is not a finite number")
    if count < 2:
        raise CrossCheckError("a sigma needs at least 2 samples")
    return statistics.stdev(values)


def collect(figures, prefix, count):
    """Figures prefix_0 .. prefix_(count-1), each printed once"""
    missing = [f"{prefix}_{i}" for i in range(count) if f"{prefix}_{i}" not in figures]
    if missing:
        raise CrossCheckError(f"figures not printed: {', '.join(missing[:4])}")
    return [figures[f"{prefix}_{i}"] for i in range(count)]


def regeneration_slope(imbalances, times):
    """Time constant from resolution times against ln(imbalance): minus the least-squares slope"""
    if len(imbalances) != len(times) or len(times) < 3:
        raise CrossCheckError("a slope needs at least three imbalances, each with its time")
    if any(not (v > 0) for v in imbalances) or len(set(imbalances)) != len(imbalances):
        raise CrossCheckError("imbalances must be distinct and positive")
    xs = [math.log(v) for v in imbalances]
    mean_x, mean_y = statistics.fmean(xs), statistics.fmean(times)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, times))
             / sum((x - mean_x) ** 2 for x in xs))
    if not slope < 0:
        raise CrossCheckError(f"resolution time does not fall as the imbalance grows (slope {slope:.3g} s)")
    return -slope


def settling_constant(start, crossing, fraction):
    """Time constant from the time a step response takes to reach a fraction of its final change"""
    if not 0 < fraction < 1:
        raise CrossCheckError(f"fraction {fraction} must lie between 0 and 1")
    elapsed = crossing - start
    if not elapsed > 0:
        raise CrossCheckError(f"the response crossed {fraction:.3f} of its change before the step")
    return elapsed / -math.log(1 - fraction)


# Operating points from the tables
def diode_point(table, l, density, w_um=1.0, iterations=DIODE_ITERATIONS):
    """Point of a diode-connected device (vds = vgs) at a current density, one finger of w_um"""
    width = table.held_width(w_um)
    vds = 0.6
    for _ in range(iterations):
        point = table.at_density(l, vds, density, w_um=width)
        if abs(point["vgs"] - vds) < 1e-4:
            return point
        vds = point["vgs"]
    raise CrossCheckError(f"diode point of {table.device} at {density:.3g} A/um did not settle "
                          f"in {iterations} steps")


def metastable_point(table_n, table_p, wn, wp, l, vdd, bisections=BISECTIONS):
    """Input voltage at which the NMOS and PMOS of an inverter carry the same current"""
    low, high = 0.1 + 1e-6, vdd - 0.1 - 1e-6
    finger_n, finger_p = table_n.held_width(wn), table_p.held_width(wp)

    def nmos(vm):
        return table_n.point(l, vm, vm, w_um=finger_n)

    def pmos(vm):
        return table_p.point(l, vdd - vm, vdd - vm, w_um=finger_p)

    def excess(vm):
        return wn * nmos(vm)["id_per_um"] - wp * pmos(vm)["id_per_um"]

    if not excess(low) < 0 < excess(high):
        raise CrossCheckError("the inverter has no metastable point inside the tables")
    for _ in range(bisections):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    vm = (low + high) / 2
    return vm, nmos(vm), pmos(vm)


# Predictions at the points
def pair_bias(tables, point):
    table = tables(point.device)
    return table.at_density(point.l, point.vds, point.density, w_um=table.held_width(point.w))


def predict_pair_offset(tables, point, mismatch):
    bias = pair_bias(tables, point)
    return predict.pair_offset_sigma(mismatch, point.w, point.l, bias["gm_id"])


def predict_mirror_ratio(tables, point, mismatch):
    bias = diode_point(tables(point.device), point.l, point.iref / point.w, point.w)
    return predict.mirror_ratio_sigma(mismatch, (point.w, point.l, 1), (point.w, point.l, point.ratio),
                                      bias["gm_id"])


def latch_load(point, nmos, pmos):
    """Differential load of a node: its capacitor, its drains, the other inverter's gates

    The other node swings the opposite way, so the gate-drain terms add to the node's own.
    """
    return (point.load
            + point.wn * (nmos["cd_per_um"] + nmos["cdg_per_um"] + nmos["cg_per_um"] + nmos["cgd_per_um"])
            + point.wp * (pmos["cd_per_um"] + pmos["cdg_per_um"] + pmos["cg_per_um"] + pmos["cgd_per_um"]))


def latch_points(tables, point, vdd):
    """NMOS and PMOS points of the latch at its metastable voltage"""
    _, nmos, pmos = metastable_point(tables("sg13_lv_nmos"), tables("sg13_lv_pmos"), point.wn, point.wp,
                                     point.l, vdd)
    return nmos, pmos


def predict_regeneration(point, nmos, pmos):
    gm_n = nmos["gm_id"] * nmos["id_per_um"] * point.wn
    gm_p = pmos["gm_id"] * pmos["id_per_um"] * point.wp
    return predict.regeneration_tau(latch_load(point, nmos, pmos), gm_n, gm_p, point.wn * nmos["gds_per_um"],
                                    point.wp * pmos["gds_per_um"])


def diode_node(point, load):
    """Node capacitance: the capacitor and the diode's gate and drain, which move together"""
    return point.load + point.w * (load["cg_per_um"] + load["cd_per_um"] - load["cgd_per_um"]
                                   - load["cdg_per_um"])


def predict_settling(tables, point):
    load = diode_point(tables(point.device), point.l, point.current / point.w, point.w)
    return predict.settling_tau(diode_node(point, load), load["gm_id"] * point.current,
                                point.w * load["gds_per_um"])


# Simulations at the points
def run(template, folder, expect=(), **values):
    try:
        folder = spicerun.kit_folder(folder)
        deck = folder / template.replace(".j2", "")
        deck.write_text(netlist.render(template, **values))
        return spicerun.run(deck, folder, expect=expect, kit=True)
    except spicerun.SpiceError as err:
        raise CrossCheckError(str(err)) from None


def simulate_pair_offset(tables, point, corner, folder, samples=SAMPLES, seed=SEED):
    bias = pair_bias(tables, point)
    names = [f"offset_{i}" for i in range(samples)]
    figures = run("crosscheck_pair.sp.j2", folder, expect=names, process=corner.process, temp=corner.temp,
                  seed=seed, samples=samples, device=point.device, w=point.w, l=point.l,
                  vds=point.vds, vgs=round(bias["vgs"], 6),
                  polarity=-1 if point.device.endswith("pmos") else 1)
    return sample_sigma(collect(figures, "offset", samples), samples)


def simulate_mirror_ratio(point, corner, folder, samples=SAMPLES, seed=SEED):
    names = [f"error_{i}" for i in range(samples)]
    figures = run("crosscheck_mirror.sp.j2", folder, expect=names, process=corner.process, temp=corner.temp,
                  vdd=corner.vdd, seed=seed, samples=samples, device=point.device, w=point.w, l=point.l,
                  iref=point.iref, ratio=point.ratio, polarity=-1 if point.device.endswith("pmos") else 1)
    return sample_sigma(collect(figures, "error", samples), samples)


def simulate_regeneration(point, corner, folder):
    common = dict(process=corner.process, temp=corner.temp, vdd=corner.vdd, wn=point.wn, wp=point.wp,
                  l=point.l, load=point.load, imbalances=point.imbalances)
    metastable = run("crosscheck_latch.sp.j2", Path(folder) / "metastable", expect=["metastable"],
                     metastable=None, **common)["metastable"]
    names = [f"resolve_{i}" for i in range(len(point.imbalances))]
    figures = run("crosscheck_latch.sp.j2", Path(folder) / "regeneration", expect=names,
                  metastable=metastable, swing=point.swing, step=point.step, stop=point.stop, **common)
    return regeneration_slope(point.imbalances, collect(figures, "resolve", len(point.imbalances)))


def simulate_settling(point, corner, folder):
    fraction = 1 - math.exp(-1)
    polarity = -1 if point.device.endswith("pmos") else 1
    figures = run("crosscheck_settling.sp.j2", folder, expect=["before", "after", "settle"],
                  process=corner.process, temp=corner.temp, vdd=corner.vdd, device=point.device, w=point.w,
                  l=point.l, polarity=polarity, current=point.current, load=point.load,
                  step_current=point.step_fraction * point.current, start=point.start, rise=point.rise,
                  step=point.step, stop=point.stop, fraction=fraction)
    if not polarity * (figures["after"] - figures["before"]) > 0:
        raise CrossCheckError(f"the node did not {'fall' if polarity < 0 else 'rise'} when the diode's "
                              f"current stepped up")
    return settling_constant(point.start, figures["settle"], fraction)


# All four at the committed points
def corner(name=CORNER):
    return corners.named(name)


def table_source(folder, corner_name=CORNER):
    cache = {}

    def tables(device):
        if device not in cache:
            cache[device] = devicedata.table(folder, device, corner_name)
        return cache[device]
    return tables


def run_all(tables_folder, folder, samples=None, seed=SEED, log=print):
    """Every comparison; samples, when given, replaces each check's own count"""
    here = corner()
    tables = table_source(tables_folder, here.name)
    folder = Path(folder)
    results = []

    for name, point in (("pair", PairPoint()), ("pair_short_pmos", SHORT_PMOS_PAIR)):
        log(f"cross-check: pair offset sigma, {point.device} {point.w:g} by {point.l:g} um")
        results.append(Comparison("pair_offset",
                                  predict_pair_offset(tables, point, kit.read_mismatch(point.device)),
                                  simulate_pair_offset(tables, point, here, folder / name, samples or SAMPLES,
                                                       seed), "V",
                                  f"{point.device} {point.w:g} by {point.l:g} um"))

    for name, point, count in (("mirror", MirrorPoint(), SAMPLES),
                               ("mirror_pmos", PMOS_MIRROR, PMOS_MIRROR_SAMPLES)):
        log(f"cross-check: mirror ratio sigma, {point.device} 1:{point.ratio}")
        results.append(Comparison("mirror_ratio",
                                  predict_mirror_ratio(tables, point, kit.read_mismatch(point.device)),
                                  simulate_mirror_ratio(point, here, folder / name, samples or count, seed), "1",
                                  f"{point.device} 1:{point.ratio}"))

    for name in (here.name, SLOW_LATCH_CORNER):
        log(f"cross-check: regeneration time constant, {name}")
        where, point = corner(name), LatchPoint()
        nmos, pmos = latch_points(table_source(tables_folder, name), point, where.vdd)
        results.append(Comparison("regeneration", predict_regeneration(point, nmos, pmos),
                                  simulate_regeneration(point, where, folder / f"latch_{name}"), "s", name))

    for name, point in ((here.name, SettlingPoint()), (FAST_SETTLING_CORNER, FAST_NMOS_SETTLING)):
        log(f"cross-check: settling time constant, {point.device} diode, {name}")
        where = corner(name)
        results.append(Comparison("settling", predict_settling(table_source(tables_folder, name), point),
                                  simulate_settling(point, where, folder / f"settling_{name}"), "s",
                                  f"{point.device} {name}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.crosscheck",
                                     description="compare each sizing prediction with ngspice at one point")
    parser.add_argument("--tables", default="build/devicedata")
    parser.add_argument("--out", default="build/crosscheck")
    parser.add_argument("--samples", type=int, help=f"mismatch samples of every check (default {SAMPLES}, "
                        f"{PMOS_MIRROR_SAMPLES} for the PMOS mirror)")
    parser.add_argument("--seed", type=int, default=SEED, help=f"ngspice seed of the samples (default {SEED})")
    args = parser.parse_args(argv)
    if args.samples is not None and args.samples < 2:
        parser.error("--samples must be at least 2")
    try:
        results = run_all(args.tables, args.out, args.samples, args.seed)
    except (CrossCheckError, devicedata.DeviceDataError, kit.KitError, corners.CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    # Print the table
    print(f"{'check':40} {'prediction':>12} {'simulation':>12} {'ratio':>7} {'tolerance':>9}  verdict")
    for result in results:
        name = f"{result.name} ({result.label})" if result.label else result.name
        print(f"{name:40} {result.prediction:12.4g} {result.simulation:12.4g} {result.ratio:7.3f} "
              f"{result.tolerance:9.0%}  {'agrees' if result.agrees else 'DISAGREES'}")
    return 0 if all(result.agrees for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
