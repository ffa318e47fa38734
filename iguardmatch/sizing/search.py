"""Search for a comparator point"""

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import comparator
from ..layout import floorplan
from . import (area, corners, crosscheck, devicedata, dynamics, energy, kickback, kit,
               offset_split, predict, runs)

THRESHOLDS = (0.3, 0.6, 0.9)
STREAMING_CORNERS = ("tt", "ss_cold", "ff_hot")
DELAY_CORNER = "ss_cold"
ENERGY_CORNER = "ff_hot"
KICK_CORNER = "ff_hot"
OFFSET_CORNER = "tt"

# Counts: candidates whose offset is predicted at the ends of the range, candidates
# confirmed by schematic runs, and mismatch samples of each confirmed offset
SHORT_LIST = 3
CONFIRMED = 2
SAMPLES = 40

# Input switched this long before CLK rises in the confirming streaming runs
LEAD = 0.8e-9


@dataclass(frozen=True)
class Budget:
    name: str
    label: str
    unit: str
    limit: float


# The sizing targets of the architecture, each with room for extraction
BUDGETS = (
    Budget("offset_sigma", "Offset sigma at tt, 0.6 V", "mV", 2.4),
    Budget("offset_sigma_range", "Offset sigma at tt, 0.3 and 0.9 V", "mV", 5.0),
    Budget("wrong_decisions", "Decisions after the opposite full scale that go wrong, "
           "0.3 to 0.9 V, tt, ss_cold, ff_hot", "", 0),
    Budget("kickback", "Kickback at INN with full-scale steps at INP, worst threshold at ff_hot",
           "mV", 6.0),
    Budget("delay", "Delay after full scale at ss_cold, worst threshold", "ps", 240.0),
    Budget("energy", "Energy at ff_hot, clock pin counted", "fJ", 120.0),
    Budget("area", "Area of the floorplan cell", "um2", area.BUDGET_UM2),
)

# Confirmed only: the nominal offset at tt
NOMINAL_OFFSET = Budget("offset_nominal", "Nominal offset at tt, 0.6 V", "mV", 0.2)


class SearchError(RuntimeError):
    """A search that cannot go on."""


def worst(values):
    """The greatest of {where: figure}, a missing figure (None) counting as the worst;
    returns (where, figure). Equal figures keep the first."""
    if not values:
        raise SearchError("no figures to pick the worst from")
    for where, value in values.items():
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise SearchError(f"{where}: {value!r} is not a figure")
    missing = [where for where, value in values.items() if value is None]
    if missing:
        return missing[0], None
    where = max(values, key=lambda w: values[w])
    return where, values[where]


@dataclass
class Figures:
    """A candidate's figures by budget name, each the worst over its points, with the
    point that set it; None where the figure could not be reached."""

    values: dict = field(default_factory=dict)      # name -> figure or None
    where: dict = field(default_factory=dict)       # name -> point that set it
    notes: dict = field(default_factory=dict)       # name -> why a figure is missing
    refusals: tuple = ()                            # groups that a generator refused
    unpredicted: dict = field(default_factory=dict)  # streaming points left to the runs
    means: dict = field(default_factory=dict)       # offset means of confirmed samples, mV

    def put(self, name, found, note=""):
        """Keep the worst of {point: figure}, or a single figure."""
        where, value = worst(found) if isinstance(found, dict) else ("", found)
        self.values[name], self.where[name] = value, where
        if value is None and note:
            self.notes[name] = note


@dataclass(frozen=True)
class Verdict:
    missed: tuple       # budget names missed, a missing figure included
    excess: float       # sum over the missed budgets of log(figure / limit)
    infeasible: bool    # a group was refused

    @property
    def kept(self):
        return not self.missed and not self.infeasible

    def rank(self):
        return (self.infeasible, len(self.missed), self.excess)


# A figure that could not be reached counts this far over its limit in the ranking
MISSING_EXCESS = math.log(2)


def judge(figures, budgets=BUDGETS):
    """Which budgets the figures miss. A budget of 0 is met by 0 only; one that the
    figures do not hold yet is left out."""
    missed, excess = [], 0.0
    for budget in budgets:
        if budget.name not in figures.values:
            continue
        value = figures.values[budget.name]
        if value is None:
            missed.append(budget.name)
            excess += MISSING_EXCESS
        elif value > budget.limit:
            missed.append(budget.name)
            excess += math.log(value / budget.limit) if budget.limit > 0 else math.log1p(value)
    return Verdict(tuple(missed), excess, bool(figures.refusals))


# Candidates
@dataclass(frozen=True)
class Candidate:
    name: str
    stage: str
    changes: tuple      # (size key, (w_um, l_um[, fingers]))

    def design(self, start):
        return start.with_stage(self.stage).resized(**dict(self.changes))


# Levers of the architecture's sizing study, each a set of size changes
LEVERS = {
    "pulse": (("delay_n", (0.15, 2.0)),),
    "clock": (("clock_p", (0.75, 0.13)), ("clock_n", (0.375, 0.13))),
    "latch_tail": (("latch_tail", (2.4, 0.13, 2)),),
    "reset": (("reset", (1.8, 0.2)),),
    "latch_p": (("latch_p", (2.4, 0.26)),),
    "short_tails": (("bias", (5.0, 1.0, 5)), ("split_tail", (4.6, 1.0)),
                    ("replica_tail", (2.0, 1.0))),
}
MIXES = {
    "energy": ("clock", "latch_tail"),
    "all": ("pulse", "clock", "latch_tail", "reset"),
}


def candidates(start, stages=tuple(comparator.STAGES)):
    """Each stage's starting point, each lever alone and the mixes, in a fixed order. A
    lever that changes a size the stage does not have is left out for that stage."""
    found = []
    for stage in stages:
        sizes = start.with_stage(stage).sizes
        found.append(Candidate(f"{stage}", stage, ()))
        for name, changes in LEVERS.items():
            if all(key in sizes for key, _ in changes):
                found.append(Candidate(f"{stage}+{name}", stage, changes))
        for name, levers in MIXES.items():
            changes = tuple(c for lever in levers for c in LEVERS[lever])
            found.append(Candidate(f"{stage}+{name}", stage, changes))
    return found


# Predictions
def point(corner_name, vcm):
    return runs.Point(corners.named(corner_name), vcm)


def predict_streaming(design, tables_folder, folder, jobs):
    """Predicted decisions after the step from VDD (1 wrong, 0 right) and the delays at
    ss_cold (None after a wrong decision). The recovery model holds only where the input
    device is saturated, so a point that it refuses is returned apart, with its cause, and
    left to the confirming runs."""
    places = [point(c, v) for c in STREAMING_CORNERS for v in THRESHOLDS]
    tables = {name: crosscheck.table_source(tables_folder, name) for name in STREAMING_CORNERS}

    def bias(here):
        try:
            return dynamics.bias(design, here, Path(folder) / "bias" / here.tag())
        except (runs.RunError, dynamics.DynamicsError) as err:
            return err

    with ThreadPoolExecutor(jobs) as pool:
        biases = list(pool.map(bias, places))
    decisions, delays, unknown = {}, {}, {}
    for here, found in zip(places, biases):
        tag = here.tag()
        try:
            if isinstance(found, Exception):
                raise found
            residue = dynamics.predict_recovery(tables[here.corner.name], design,
                                                found).residue
        except (runs.RunError, dynamics.DynamicsError, devicedata.DeviceDataError,
                predict.PredictionError) as err:
            unknown[tag] = str(err)
            continue
        signal = found.signal + residue
        right = signal * found.signal > 0
        decisions[tag] = 0 if right else 1
        if here.corner.name != DELAY_CORNER:
            continue
        if not right:
            delays[tag] = None
            continue
        try:
            delays[tag] = dynamics.predict_delay(tables[here.corner.name], design, found,
                                                 signal).delay * 1e12
        except (dynamics.DynamicsError, devicedata.DeviceDataError,
                predict.PredictionError) as err:
            unknown[f"{tag} delay"] = str(err)
    return decisions, delays, unknown


def predict_kickback(design, tables_folder, folder):
    found, notes = {}, {}
    tables = crosscheck.table_source(tables_folder, KICK_CORNER)
    for vcm in THRESHOLDS:
        here = point(KICK_CORNER, vcm)
        try:
            levels = kickback.operating_points(design, here, Path(folder) / "kick" / here.tag())
            found[here.tag()] = kickback.predict(design, here.corner, vcm, tables,
                                                 levels).kickback_mv
        except (kickback.KickbackError, devicedata.DeviceDataError) as err:
            found[here.tag()] = None
            notes[here.tag()] = str(err)
    return found, notes


def predict_energy(design, tables_folder, folder):
    here = point(ENERGY_CORNER, 0.6)
    tables = crosscheck.table_source(tables_folder, ENERGY_CORNER)
    try:
        operating = energy.operating_point(design, here, Path(folder) / "energy")
        return {here.tag(): energy.predict_worse(design, here.corner, tables,
                                                 operating).energy_fj}, ""
    except (energy.EnergyError, runs.RunError, devicedata.DeviceDataError,
            predict.PredictionError) as err:
        return {here.tag(): None}, str(err)


def predict_offsets(design, folder, thresholds, jobs):
    """Predicted offset sigma in mV at each threshold, from the split of every group."""
    found, notes = {}, {}
    for vcm in thresholds:
        here = point(OFFSET_CORNER, vcm)
        try:
            split = offset_split.predict_split(design, here, Path(folder) / "split" / here.tag(),
                                               jobs=jobs, log=lambda line: None)
            found[here.tag()] = split.sigma * 1e3
        except (offset_split.SplitError, runs.RunError) as err:
            found[here.tag()] = None
            notes[here.tag()] = str(err)
    return found, notes


def predict_candidate(design, tables_folder, folder, jobs, log=print):
    """Predicted figures of a design; the offset at 0.6 V only, the ends of the range come
    with the short list."""
    figures = Figures()
    verdict = area.area(design)
    figures.refusals = verdict.refusals
    if verdict.refusals:
        log(f"  infeasible: {'; '.join(map(str, verdict.refusals))}")
        return figures
    figures.put("area", verdict.area.area_um2)

    decisions, delays, unknown = predict_streaming(design, tables_folder, folder, jobs)
    figures.unpredicted = unknown
    figures.put("wrong_decisions", sum(decisions.values()) if decisions else None,
                "no point was predicted")
    figures.where["wrong_decisions"] = ", ".join(k for k, v in decisions.items() if v) or "none"
    figures.put("delay", delays or None,
                "wrong decision" if delays else "no point at ss_cold was predicted")
    kicks, kick_notes = predict_kickback(design, tables_folder, folder)
    figures.put("kickback", kicks, "; ".join(kick_notes.values()))
    energies, energy_note = predict_energy(design, tables_folder, folder)
    figures.put("energy", energies, energy_note)
    offsets, offset_notes = predict_offsets(design, folder, (0.6,), jobs)
    figures.put("offset_sigma", offsets, "; ".join(offset_notes.values()))
    return figures


def predict_range(design, figures, folder, jobs):
    """Add the offset at the ends of the threshold range."""
    offsets, notes = predict_offsets(design, folder, (0.3, 0.9), jobs)
    figures.put("offset_sigma_range", offsets, "; ".join(notes.values()))


# Confirmation by schematic runs
def confirm(design, folder, jobs, samples=SAMPLES, log=print):
    """Simulated figures of a candidate: offset samples at every threshold, the nominal
    offset, both decisions after full scale with the input switched LEAD before CLK rises,
    the energy and the kick under full-scale steps."""
    folder = Path(folder)
    figures = Figures()
    figures.put("area", area.area(design).area.area_um2)

    # Offsets of fixed-seed samples
    sigmas, means = {}, {}
    for vcm in THRESHOLDS:
        here = point(OFFSET_CORNER, vcm)
        found = offset_split.sample_offsets(design, here, folder / "samples" / here.tag(), samples,
                                            jobs=jobs, log=lambda line: None)
        ok = not found.failures
        sigmas[here.tag()] = found.sigma() * 1e3 if ok else None
        means[here.tag()] = found.mean() * 1e3 if ok else None
        log(f"  offset at {here.tag()}: sigma {sigmas[here.tag()]}, mean {means[here.tag()]}, "
            f"{len(found.failures)} samples without an offset")
    figures.put("offset_sigma", {k: v for k, v in sigmas.items() if k.endswith("600mV")})
    figures.put("offset_sigma_range", {k: v for k, v in sigmas.items()
                                       if not k.endswith("600mV")})
    figures.means = means
    nominal, _ = runs.offset(design, point(OFFSET_CORNER, 0.6), folder / "nominal")
    figures.put(NOMINAL_OFFSET.name, abs(nominal))

    # Decisions after full scale and the delays
    places = [point(c, v) for c in STREAMING_CORNERS for v in THRESHOLDS]

    def stream(here):
        return runs.delay(design, here, folder / "delay" / here.tag(), lead=LEAD)

    with ThreadPoolExecutor(jobs) as pool:
        streamed = dict(zip((p.tag() for p in places), pool.map(stream, places)))
    wrong = [tag for tag, (_, right) in streamed.items() if not right]
    figures.put("wrong_decisions", len(wrong))
    figures.where["wrong_decisions"] = ", ".join(wrong) or "none"
    figures.put("delay", {tag: value for tag, (value, _) in streamed.items()
                          if tag.startswith(DELAY_CORNER)}, "wrong decision")

    # Energy and kick
    here = point(ENERGY_CORNER, 0.6)
    figures.put("energy", {here.tag(): energy.energy_fj(design, here, folder / "energy")})
    kicks = {}
    for vcm in THRESHOLDS:
        here = point(KICK_CORNER, vcm)
        kicks[here.tag()] = kickback.simulate(design, here, folder / "kick" / here.tag())
    figures.put("kickback", kicks)
    return figures


# Reports
COLUMNS = tuple(b.name for b in BUDGETS) + (NOMINAL_OFFSET.name,)


def table_lines(rows):
    """CSV of (candidate, kind, Figures, Verdict) rows."""
    lines = ["# Generated by python3 -m iguardmatch.sizing.search (make size); do not edit",
             "candidate,kind," + ",".join(COLUMNS) + ",missed"]
    for name, kind, figures, verdict in rows:
        cells = []
        for column in COLUMNS:
            value = figures.values.get(column, "")
            cells.append("none" if value is None else (f"{value:.4g}" if value != "" else ""))
        missed = "infeasible" if verdict.infeasible else " ".join(verdict.missed)
        lines.append(f"{name},{kind}," + ",".join(cells) + f",{missed}")
    return lines


# The design file
SIZE_LINE = re.compile(r"^(\w+)\s*=\s*\{[^}]*\}\s*$")


def microns(value_nm):
    text = f"{value_nm / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def size_text(size):
    fingers = f", fingers = {size.fingers}" if size.fingers > 1 else ""
    return f"{{w = {microns(size.w)}, l = {microns(size.l)}{fingers}}}"


def rewrite(text, design, note):
    """The design file's text with the design's input stage and sizes, its comments kept."""
    section, out, seen = None, [], set()
    for line in text.splitlines():
        header = re.match(r"^\[(.+)\]\s*$", line)
        if header:
            section = header.group(1)
        match = SIZE_LINE.match(line)
        if match and section in (f"stage.{design.input_stage}", "size"):
            key = match.group(1)
            if key not in design.sizes:
                raise SearchError(f"the design file sizes {key} in [{section}], which the "
                                  f"design lacks")
            written = comparator.size(key, design.sizes[key].model,
                                      tomllib.loads(line)[key])
            if written != design.sizes[key]:
                line = f"{key} = {size_text(design.sizes[key])}"
            seen.add(key)
        elif line.startswith("input_stage"):
            line = f'input_stage = "{design.input_stage}"'
        out.append(line)
    missing = sorted(set(design.sizes) - seen)
    if missing:
        raise SearchError(f"the design file has no line for {', '.join(missing)}")
    marker = "# Sizes chosen by make size"
    for n, line in enumerate(out):
        if line.startswith(marker):
            del out[n:n + (2 if n + 1 < len(out) and not out[n + 1] else 1)]
            break
    at = next(i for i, line in enumerate(out) if line.startswith("name"))
    out.insert(at, f"{marker} (python3 -m iguardmatch.sizing.search): {note}")
    out.insert(at + 1, "")
    return "\n".join(out) + "\n"


def check_inputs(tables_folder, pdk_root=None):
    """Stop at once on a missing or garbled table or mismatch file."""
    names = {c for c in STREAMING_CORNERS + (ENERGY_CORNER, KICK_CORNER)}
    for name in sorted(names):
        lookup = crosscheck.table_source(tables_folder, name)
        for device in kit.DEVICES:
            try:
                lookup(device)
            except devicedata.DeviceDataError as err:
                raise SearchError(f"operating-point table: {err}") from None
    try:
        offset_split.mismatches(pdk_root)
    except kit.KitError as err:
        raise SearchError(f"mismatch coefficients: {err}") from None


def search(start, tables_folder, folder, jobs, log=print, chosen=None):
    """Predict every candidate, add the offset at the ends of the range for the short
    list, confirm the best by schematic runs; returns the rows and the chosen design."""
    check_inputs(tables_folder)
    folder = Path(folder)
    listed = candidates(start)
    if chosen:
        unknown = sorted(set(chosen) - {c.name for c in listed})
        if unknown:
            raise SearchError(f"no candidate {', '.join(unknown)}")
        listed = [c for c in listed if c.name in chosen]
    predicted = []
    for n, candidate in enumerate(listed, start=1):
        log(f"candidate {n} of {len(listed)}: {candidate.name}")
        design = candidate.design(start)
        figures = predict_candidate(design, tables_folder, folder / candidate.name, jobs, log)
        verdict = judge(figures)
        log(f"  {format_figures(figures)}; missed {' '.join(verdict.missed) or 'none'}")
        predicted.append((candidate, design, figures, verdict))

    # Short list: the offset at both ends of the range
    ranked = sorted((row for row in predicted if not row[3].infeasible),
                    key=lambda row: row[3].rank())
    short = ranked[:SHORT_LIST]
    rows = []
    for candidate, design, figures, _ in short:
        log(f"short list: {candidate.name}, offset at 0.3 and 0.9 V")
        predict_range(design, figures, folder / candidate.name, jobs)
    for candidate, design, figures, _ in predicted:
        rows.append((candidate.name, "predicted", figures, judge(figures)))

    # Confirmation of the best
    confirmed = []
    for candidate, design, figures, _ in sorted(short, key=lambda row: judge(row[2]).rank())[
            :CONFIRMED]:
        log(f"confirming {candidate.name}")
        found = confirm(design, folder / candidate.name / "confirm", jobs, log=log)
        verdict = judge(found, BUDGETS + (NOMINAL_OFFSET,))
        log(f"  {format_figures(found)}; missed {' '.join(verdict.missed) or 'none'}")
        rows.append((candidate.name, "simulated", found, verdict))
        confirmed.append((verdict.rank(), candidate, design))
    if not confirmed:
        raise SearchError("no candidate could be drawn, so none was confirmed")
    _, best, design = min(confirmed, key=lambda entry: entry[0])
    return rows, best, design


def format_figures(figures):
    parts = []
    for name in COLUMNS:
        if name in figures.values:
            value = figures.values[name]
            parts.append(f"{name} {'none' if value is None else f'{value:.4g}'}")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguardmatch.sizing.search",
                                     description="search for a comparator point and confirm "
                                                 "the best candidates on the schematic")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--tables", default="build/devicedata")
    parser.add_argument("--out", default="build/search")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--candidate", action="append",
                        help="search only these candidates (repeat the option)")
    parser.add_argument("--table", default="doc/search.csv",
                        help="where the table of candidates is written")
    parser.add_argument("--write", action="store_true",
                        help="write the chosen point into the design file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        start = comparator.load(args.design)
        rows, best, design = search(start, args.tables, args.out, args.jobs,
                                    chosen=args.candidate)
    except (SearchError, comparator.DesignError, floorplan.PlanError, runs.RunError,
            offset_split.SplitError, energy.EnergyError, kickback.KickbackError,
            dynamics.DynamicsError, corners.CornerError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text("\n".join(table_lines(rows)) + "\n")
    print(f"wrote {args.table}; chosen {best.name}")
    if args.write:
        path = Path(args.design)
        path.write_text(rewrite(path.read_text(), design, f"candidate {best.name}"))
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
