"""Comparator schematic"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .netlist import render

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
STAGES = {"split_tail": "split-tail", "plain": "plain complementary"}
GRID = 5

# Size keys of each input stage and of the clocked stages, with the device kind
STAGE_SIZES = {
    "split_tail": {"bias": "n", "split_tail": "n", "replica": "n", "replica_tail": "n",
                   "bias_p": "p", "gate_source": "p", "gate_diode": "n", "coupling": "n",
                   "gate_cap": "n", "keeper": "n", "pair": "n", "load": "p", "bleed": "p"},
    "plain": {"bias": "n", "tail": "n", "pair": "n", "load": "p", "sense": "n", "sense_load": "p",
              "tail_p": "p", "pair_p": "p", "fold_diode": "n", "fold_mirror": "n",
              "fold_keep": "p", "fold_equaliser": "n", "fold_leak": "n"},
}
CLOCKED_SIZES = {"clock_p": "p", "clock_n": "n", "delay_p": "p", "delay_n": "n",
                 "nand_p": "p", "nand_n": "n", "driver_p": "p", "driver_n": "n",
                 "equaliser_p": "p", "equaliser_n": "n", "stage_pair": "n", "stage_tail": "n",
                 "precharge": "p", "latch_tail": "p", "latch_p": "p", "latch_n": "n",
                 "reset": "n"}

# Mismatch groups of the offset split, by instance
GROUPS = {
    "input_pair": ("XMP1", "XMP2", "XMQ1", "XMQ2"),
    "loads": ("XML1", "XML2", "XMBL1", "XMBL2", "XMF1", "XMF2", "XMM1", "XMM2", "XMA1", "XMA2",
              "XMD1", "XMD2"),
    "tails": ("XMT", "XMS", "XMSL", "XMTQ", "XMT1", "XMT2", "XMR", "XMTR", "XMPB", "XMG", "XMDG",
              "XMC", "XMCG", "XMK1", "XMK2"),
    "bias": ("XMB",),
    "equaliser": ("XMSP", "XMSN", "XMSF"),
    "stage_pair": ("XMI1", "XMI2"),
    "reset": ("XMRS1", "XMRS2"),
    "latch_p": ("XMXP1", "XMXP2"),
    "latch_n": ("XMXN1", "XMXN2"),
    "clocked": ("XMCKP", "XMCKN", "XMDP", "XMDN", "XMNP1", "XMNP2", "XMNN1", "XMNN2",
                "XMEP", "XMEN", "XMCT", "XMPR1", "XMPR2", "XMLT"),
}
GROUP_OF = {instance: group for group, names in GROUPS.items() for instance in names}

DEVICE_LINE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SETTING = re.compile(r"(\w+)=([-+\d.eE]+)u?")


class DesignError(ValueError):
    """A comparator design that cannot be read or drawn."""


@dataclass(frozen=True)
class Size:
    model: str
    w: int              # total width, nm
    l: int
    fingers: int

    @property
    def finger(self):
        return self.w // self.fingers


@dataclass(frozen=True)
class Design:
    name: str
    input_stage: str
    ibias: float        # A
    sizes: dict         # key -> Size, for the chosen stage and the clocked stages
    stages: dict        # stage -> {key: Size}, both input stages as written
    source: str

    def with_stage(self, stage):
        """The same design with the other input stage."""
        if stage not in self.stages:
            raise DesignError(f"{self.name}: no input stage {stage!r}")
        sizes = {k: v for k, v in self.sizes.items() if k in CLOCKED_SIZES}
        sizes.update(self.stages[stage])
        return Design(self.name, stage, self.ibias, sizes, self.stages, self.source)

    def resized(self, **changes):
        """The same design with some sizes replaced; each change is (w_um, l_um[, fingers])."""
        sizes = dict(self.sizes)
        for key, values in changes.items():
            if key not in sizes:
                raise DesignError(f"{self.name}: no size {key!r} to change")
            sizes[key] = size(f"{self.name} {key}", sizes[key].model,
                              dict(zip(("w", "l", "fingers"), values)))
        return Design(self.name, self.input_stage, self.ibias, sizes, self.stages, self.source)


@dataclass(frozen=True)
class Instance:
    """One device line of a netlist; sizes in um"""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    finger_um: float
    l_um: float
    fingers: int

    @property
    def w_um(self):
        return self.finger_um * self.fingers


def parse_devices(text):
    """The kit devices of a netlist, written either as m copies or as ng fingers of w"""
    found = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            if line.startswith("X"):
                raise DesignError(f"cannot read the device line: {line}")
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        settings = {key.lower(): float(value) for key, value in SETTING.findall(rest)}
        if "w" not in settings or "l" not in settings:
            raise DesignError(f"cannot read the size of {name}: {line.strip()}")
        per_device, copies = settings.get("ng", 1), settings.get("m", 1)
        if per_device != int(per_device) or copies != int(copies) or min(per_device, copies) < 1:
            raise DesignError(f"{name}: ng and m must be whole numbers of at least 1: {line.strip()}")
        found.append(Instance(name, drain, gate, source, body, model, settings["w"] / per_device,
                              settings["l"], int(per_device * copies)))
    return found


def nm(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise DesignError(f"{what} = {value!r} is not a positive number of microns")
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % GRID:
        raise DesignError(f"{what} = {value} um is not on the {GRID} nm grid")
    return scaled


def size(what, model, entry):
    if not isinstance(entry, dict):
        raise DesignError(f"{what} must be a table of w, l and fingers, not {entry!r}")
    unknown = set(entry) - {"w", "l", "fingers"}
    if unknown:
        raise DesignError(f"{what} has unknown keys {', '.join(sorted(unknown))}")
    for key in ("w", "l"):
        if key not in entry:
            raise DesignError(f"{what} has no {key}")
    fingers = entry.get("fingers", 1)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise DesignError(f"{what} fingers = {fingers!r} is not a whole number of at least 1")
    w, l = nm(entry["w"], f"{what} w"), nm(entry["l"], f"{what} l")
    if w % (fingers * GRID):
        raise DesignError(f"{what}: {w} nm in {fingers} fingers is off the {GRID} nm grid")
    return Size(model, w, l, fingers)


def sizes_of(table, keys, what):
    if not isinstance(table, dict):
        raise DesignError(f"{what} is missing or not a table")
    missing = [k for k in keys if k not in table]
    if missing:
        raise DesignError(f"{what} has no size for {', '.join(missing)}")
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{what} has sizes that no device takes: {', '.join(unknown)}")
    return {k: size(f"{what} {k}", MODELS[kind], table[k]) for k, kind in keys.items()}


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"comparator design {path} is missing")
    except tomllib.TOMLDecodeError as err:
        raise DesignError(f"comparator design {path} is not TOML: {err}")

    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{path.name}: no name")
    stage = data.get("input_stage")
    if stage not in STAGES:
        raise DesignError(f"{path.name}: input_stage must be one of {', '.join(STAGES)}, "
                          f"not {stage!r}")
    ibias = data.get("ibias_ua")
    if not isinstance(ibias, (int, float)) or isinstance(ibias, bool) or not ibias > 0:
        raise DesignError(f"{path.name}: ibias_ua = {ibias!r} is not a positive current")

    # Sizes of both input stages and of the clocked stages
    tables = data.get("stage", {})
    stages = {s: sizes_of(tables.get(s), STAGE_SIZES[s], f"{path.name} [stage.{s}]")
              for s in STAGES}
    sizes = sizes_of(data.get("size"), CLOCKED_SIZES, f"{path.name} [size]")
    sizes.update(stages[stage])
    return Design(name, stage, ibias * 1e-6, sizes, stages, path.as_posix())


def netlist(design, mismatch=None, name=None, shifts=None):
    """The schematic netlist; mismatch maps each group to 0 or 1 for the kit's mm_ok, and
    shifts puts a source of so many volts in series with an instance's gate."""
    shifts = dict(shifts or {})
    unknown = set(shifts) - set(GROUP_OF)
    if unknown:
        raise DesignError(f"no such instances to shift: {', '.join(sorted(unknown))}")
    if mismatch is not None:
        unknown = set(mismatch) - set(GROUPS)
        if unknown:
            raise DesignError(f"unknown mismatch groups: {', '.join(sorted(unknown))}")
        mismatch = {group: int(bool(mismatch.get(group, 0))) for group in GROUPS}
    return render("comparator.spice.j2", name=name or design.name,
                  input_stage=design.input_stage, stage_text=STAGES[design.input_stage],
                  sizes=design.sizes, mismatch=mismatch, groups=GROUP_OF,
                  shifts=shifts, source=design.source)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iguardmatch.comparator")
    parser.add_argument("--design", default="designs/comparator.toml")
    parser.add_argument("--out", default="build/netlist")
    args = parser.parse_args(argv)
    try:
        design = load(args.design)
    except DesignError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{design.name}.spice"
    path.write_text(netlist(design))
    print(f"wrote {path} ({design.input_stage} preamplifier)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
