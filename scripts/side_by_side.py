"""Finger array beside the kit's MOS generator"""

import argparse
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from iguardmatch.layout import magic
from iguardmatch.layout.fingers import ArrayLayout, FingerArray

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/sidebyside")
NAME = "sidebyside"
KIT = "ihp-sg13g2"

# The device, in nanometres
MODEL = "sg13_lv_nmos"
WIDTH = 2000
LENGTH = 500
FINGERS = 2

OURS = "igm_sbs_fingers"
THEIRS = "igm_sbs_kit"
PORTS = ("G", "D", "S", "VSS")

# The kit's generator takes w per finger. guard draws its tap ring, the
# nearest it has to our tap row. conn_gates, botc alone and viagate 0 give
# one gate bar on Metal1 below the row, as ours is.
KIT_PARAMS = {"w": WIDTH / 1000, "l": LENGTH / 1000, "nf": FINGERS, "m": 1,
              "guard": 1, "conn_gates": 1, "topc": 0, "botc": 1, "viagate": 0}

# Top-cell port, the kit's label that it is placed on, port index. With two
# fingers the kit labels one outer strip D0, the middle strip S1 and the ring B.
KIT_LABELS = (("G", "G", 1), ("D", "D0", 2), ("S", "S1", 3), ("VSS", "B", 4))

# Corners of the configuration, as the primitives' specification names them
CORNERS = (("tt", "tt", 27), ("ss_hot", "ss", 125), ("ff_cold", "ff", -40))

# Metal1 and Metal2, text and pin purposes
LABEL_LAYERS = {(8, 25), (8, 2), (10, 25), (10, 2)}

DONE = "IGM-KIT-DONE"


class SideBySideError(RuntimeError):
    """A drawing or a DRC run could not be done."""


@dataclass
class Drawing:
    cell: str
    gds: Path
    python_s: float
    magic_s: float
    size_um: tuple = (0.0, 0.0)

    @property
    def total_s(self):
        return self.python_s + self.magic_s


@dataclass
class DrcResult:
    cell: str
    clean: bool
    text: str
    rules: dict = field(default_factory=dict)    # rule name to marker count


def say(text):
    print(text, flush=True)


def kit_magic_dir(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SideBySideError(f"PDK_ROOT is not set; it must point at the folder that holds {kit}")
    folder = Path(root) / kit / "libs.tech" / "magic"
    if not (folder / f"{kit}.magicrc").is_file():
        raise SideBySideError(f"kit {kit} has no Magic technology under $PDK_ROOT "
                              f"({kit}/libs.tech/magic/{kit}.magicrc is missing)")
    return folder


def find_generator(folder):
    """The kit's Tcl file that defines the drawing procedure of the model."""
    pattern = re.compile(rf"^proc\s+sg13g2::{MODEL}_draw\b", re.MULTILINE)
    for path in sorted(Path(folder).glob("*.tcl")):
        if pattern.search(path.read_text(errors="replace")):
            return path
    raise SideBySideError(f"no Tcl file of the kit's Magic technology defines "
                          f"sg13g2::{MODEL}_draw")


def check_setup(kit):
    folder = kit_magic_dir(kit)
    generator = find_generator(folder)
    for tool in ("magic", "signoff"):
        if shutil.which(tool) is None:
            raise SideBySideError(f"{tool} is not on PATH")
    return folder / f"{kit}.magicrc", generator


def tool_versions(kit, folder):
    versions = {"python": sys.version.split()[0]}
    for tool, option in (("magic", "--version"), ("klayout", "-v"), ("signoff", "--version")):
        try:
            run = subprocess.run([tool, option], capture_output=True, text=True,
                                 stdin=subprocess.DEVNULL)
            versions[tool] = (run.stdout or run.stderr).strip().splitlines()[0]
        except (FileNotFoundError, IndexError):
            versions[tool] = "not found"
    tech = Path(folder) / f"{kit}.tech"
    found = re.search(r"^version\s*\n\s*version\s+(\S+)", tech.read_text(errors="replace"),
                      re.MULTILINE) if tech.is_file() else None
    versions[f"{kit} Magic technology"] = found.group(1) if found else "unknown"
    return versions


def parse_kit_params(pairs):
    params = dict(KIT_PARAMS)
    for pair in pairs:
        key, _, value = pair.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not re.fullmatch(r"[a-z_]\w*", key) or number is None:
            raise SideBySideError(f"--kit-param {pair!r} is not KEY=NUMBER")
        params[key] = number
    return params


def check_port_labels(gds, cell):
    """Every port must be labelled on Metal1 or Metal2 in the top cell; gives its size in um."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise SideBySideError(f"{cell}: KLayout cannot read {Path(gds).name}: {err}")
    top = layout.cell(cell)
    if top is None:
        raise SideBySideError(f"{cell}: {Path(gds).name} holds no cell {cell}")
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in LABEL_LAYERS:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text_string)
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise SideBySideError(f"{cell}: no metal label in the top cell for {', '.join(missing)}")
    box = top.dbbox()
    return round(box.width(), 3), round(box.height(), 3)


def write_netlist(out, cell, description):
    folder = Path(out) / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text("\n".join([
        f"* {cell}: {MODEL}, {description}",
        f".subckt {cell} {' '.join(PORTS)}",
        f"XM1 D G S VSS {MODEL} w={WIDTH / 1000:g}u l={LENGTH / 1000:g}u ng=1 m={FINGERS}",
        f".ends {cell}",
        ""]))


def draw_ours(out):
    # Build the geometry
    start = time.perf_counter()
    params = FingerArray(name=OURS, kind="n", w=WIDTH, l=LENGTH, fingers=FINGERS,
                         dummies=0, tap=True)
    layout = ArrayLayout(params)
    python_s = time.perf_counter() - start

    # Write the Tcl and run Magic
    start = time.perf_counter()
    try:
        gds = magic.write_cell(layout.cell, out, log=say)
    except magic.MagicError as err:
        raise SideBySideError(f"finger array: {err}")
    magic_s = time.perf_counter() - start

    size = check_port_labels(gds, OURS)
    write_netlist(out, OURS, "finger array, no dummies, tap row")
    return Drawing(OURS, gds, python_s, magic_s, size)


def kit_script(mag_dir, gds_path, params):
    args = " ".join(f"{key} {value:g}" for key, value in params.items())
    lines = [
        f"# {THEIRS}: the kit's own {MODEL} generator",
        "drc off",
        "random seed 1",
        f"cd {{{mag_dir}}}",
        f"load {THEIRS} -silent",
        "box 0 0 0 0",
        f"if {{[catch {{magic::gencell sg13g2::{MODEL} xm1 {args}}} message]}} {{",
        '    puts "IGM-KIT-FAILED $message"',
        "    quit -noprompt",
        "}",
        "set device [instance list celldef xm1]",
        'puts "IGM-KIT-CELL $device"',
        "set params [cellname list property $device parameters]",
        f"foreach key {{{' '.join(params)}}} {{",
        '    if {[dict exists $params $key]} {puts "IGM-KIT-PARAM $key [dict get $params $key]"}',
        "}",
        f"load {THEIRS}",
    ]

    # Label the ports over the kit's own labels. A label in the top cell has
    # no paint of its own under it, so it is made sticky (-m1); otherwise Magic
    # moves it to space and writes no text.
    for port, label, index in KIT_LABELS:
        lines += [
            f"if {{[goto xm1/{label}] eq \"\"}} {{",
            f'    puts "IGM-KIT-NOLABEL {label}"',
            "} else {",
            f"    label {port} c -m1",
            f"    port make {index}",
            "}",
        ]

    lines += [
        "select top cell",
        f"writeall force $device {THEIRS}",
        f"gds write {{{gds_path}}}",
        f'puts "{DONE}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def check_kit_output(output, returncode, params):
    """Problems in the log of the kit's Magic run; empty when the drawing is whole."""
    problems = [line.strip() for line in output.splitlines()
                if line.startswith(("IGM-KIT-FAILED", "IGM-KIT-NOLABEL"))]
    problems += magic.scan_errors(output)
    if returncode != 0:
        problems.append(f"magic exited with {returncode}")
    if DONE not in output:
        problems.append("magic stopped before it wrote the GDS")
    if not re.search(rf"^IGM-KIT-CELL {MODEL}_\w+", output, re.MULTILINE):
        problems.append(f"the kit's generator made no {MODEL} cell")

    # Compare what the kit's check procedure kept with what was asked
    drawn = dict(re.findall(r"^IGM-KIT-PARAM (\w+) (\S+)", output, re.MULTILINE))
    for key, wanted in params.items():
        if key not in drawn:
            problems.append(f"the kit's cell does not record {key}")
            continue
        try:
            value = float(drawn[key])
        except ValueError:
            problems.append(f"the kit's cell records {key} = {drawn[key]!r}")
            continue
        if abs(value - wanted) > 1e-9:
            problems.append(f"the kit's generator drew {key} = {drawn[key]}, not {wanted:g}")
    return problems


def draw_theirs(out, magicrc, params):
    out = Path(out).resolve()
    tcl_dir, mag_dir, gds_dir = out / "tcl", out / "mag", out / "gds"
    for folder in (tcl_dir, mag_dir, gds_dir):
        folder.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{THEIRS}.gds"
    partial = gds_dir / f".{THEIRS}.partial.gds"
    for old in (gds, partial, mag_dir / f"{THEIRS}.mag"):
        old.unlink(missing_ok=True)

    # Write the Tcl
    start = time.perf_counter()
    script = tcl_dir / f"{THEIRS}.tcl"
    script.write_text(kit_script(mag_dir, partial, params))
    python_s = time.perf_counter() - start

    # Run Magic
    start = time.perf_counter()
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                             cwd=mag_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SideBySideError("magic is not on PATH")
    magic_s = time.perf_counter() - start

    # Keep the GDS only from a whole run
    output = run.stdout + run.stderr
    (tcl_dir / f"{THEIRS}.log").write_text(output)
    problems = check_kit_output(output, run.returncode, params)
    if not partial.is_file() or partial.stat().st_size == 0:
        problems.append("magic wrote no GDS")
    if problems:
        partial.unlink(missing_ok=True)
        raise SideBySideError("kit generator: " + "; ".join(problems[:5]))
    partial.rename(gds)

    size = check_port_labels(gds, THEIRS)
    write_netlist(out, THEIRS, "the kit's Magic generator, tap ring")
    return Drawing(THEIRS, gds, python_s, magic_s, size)


def config_text(out, kit):
    out = Path(out).as_posix()
    lines = [
        "# Side-by-side DRC of the finger array and the kit's generator",
        f'name = "{NAME}"',
        'kind = "analog"',
        f'kit = "{kit}"',
        "",
        "[library]",
        f'cells = ["{OURS}", "{THEIRS}"]',
        f'layout = "{out}/gds/{{cell}}.gds"',
        f'schematic = "{out}/netlist/{{cell}}.spice"',
    ]
    for cell in (OURS, THEIRS):
        lines += ["", "[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(PORTS)}"']

    # Name the extremes too, because signoff validate refuses a lone typical corner
    for corner, process, temp in CORNERS:
        lines += ["", "[[corner]]", f'name = "{corner}"', f'process = "{process}"',
                  "vdd = 1.2", f"temp = {temp}"]
    return "\n".join(lines) + "\n"


def signoff(*words):
    """Run signoff from the project root, echo what it prints, and return the run."""
    command = ["signoff", *words]
    say("$ " + " ".join(command))
    try:
        run = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SideBySideError("signoff is not on PATH")
    for line in run.stdout.splitlines():
        say("  " + line)
    return run


def validate(config):
    run = signoff("validate", Path(config).as_posix())
    if run.returncode != 0:
        raise SideBySideError(f"signoff refuses {Path(config).as_posix()} "
                              f"(exit {run.returncode})")


def run_signoff(config):
    started = time.time()
    run = signoff("run", Path(config).as_posix(), "--only", "drc")
    if run.returncode not in (0, 1):
        raise SideBySideError(f"signoff exited with {run.returncode}; the configuration "
                              "was not run")
    return started


def drc_results(report, cells, started):
    """One result for each cell from signoff's report.json; anything unread is an error."""
    report = Path(report)
    where = report.as_posix()
    if not report.is_file():
        raise SideBySideError(f"signoff wrote no report ({where})")
    if report.stat().st_mtime < started:
        raise SideBySideError(f"{where} is older than this run")
    try:
        data = json.loads(report.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise SideBySideError(f"{where} is not JSON: {err}")
    checks = data.get("checks") if isinstance(data, dict) else None
    drc = checks.get("drc") if isinstance(checks, dict) else None
    items = drc.get("items") if isinstance(drc, dict) else None
    if not isinstance(items, list):
        raise SideBySideError(f"{where} holds no drc check")

    # A clean cell has one passing item; each violated rule is an item CELL/RULE
    results = {}
    for cell in cells:
        own = [item for item in items if isinstance(item, dict)
               and isinstance(item.get("name"), str)
               and (item["name"] == cell or item["name"].startswith(cell + "/"))]
        if not own:
            raise SideBySideError(f"{where} holds no drc item for {cell}")
        rules, texts = {}, []
        for item in own:
            status, text = item.get("status"), str(item.get("text", ""))
            if status not in ("pass", "fail"):
                raise SideBySideError(f"DRC of {cell} did not run ({status}): {text}")
            if status == "pass":
                continue
            rule = item["name"].partition("/")[2]
            if not rule:
                raise SideBySideError(f"DRC of {cell} failed without a rule name: {text}")
            count = re.search(r"\b(\d+) of\b", text)
            rules[rule] = int(count.group(1)) if count else None
            texts.append(text)
        if rules:
            results[cell] = DrcResult(cell, False, "; ".join(texts), rules)
        else:
            results[cell] = DrcResult(cell, True, str(own[0].get("text", "")))
    return results


def ratio(numerator, denominator):
    if not (numerator > 0 and denominator > 0):
        raise SideBySideError(f"cannot form a ratio of {numerator} s to {denominator} s")
    return numerator / denominator


def describe(result):
    if result.clean:
        return "clean"
    return "violations: " + ", ".join(
        f"{rule} ({count})" if count is not None else rule for rule, count in result.rules.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/side_by_side.py", description=__doc__)
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--kit-param", action="append", default=[], metavar="KEY=NUMBER",
                        help="one more parameter of the kit's generator, or another value")
    args = parser.parse_args(argv)

    out = ROOT / OUT
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        # Check the set-up
        say(f"side by side: {MODEL}, {FINGERS} fingers of {WIDTH / 1000:g} um by "
            f"{LENGTH / 1000:g} um, {started:%Y-%m-%d %H:%M} UTC")
        params = parse_kit_params(args.kit_param)
        magicrc, generator = check_setup(args.kit)
        say(f"kit generator: $PDK_ROOT/{args.kit}/libs.tech/magic/{generator.name}")
        versions = tool_versions(args.kit, magicrc.parent)
        for tool, version in versions.items():
            say(f"  {tool}: {version}")
        out.mkdir(parents=True, exist_ok=True)
        (out / "summary.json").unlink(missing_ok=True)

        # Draw both
        say(f"draw {OURS} with the finger array (dummies 0, tap row)")
        ours = draw_ours(out)
        say(f"  python {ours.python_s:.3f} s, magic {ours.magic_s:.3f} s")
        say(f"draw {THEIRS} with the kit's generator ("
            + " ".join(f"{key} {value:g}" for key, value in params.items()) + ")")
        theirs = draw_theirs(out, magicrc, params)
        say(f"  python {theirs.python_s:.3f} s, magic {theirs.magic_s:.3f} s")

        # Run DRC on both
        config = OUT / f"{NAME}.toml"
        (ROOT / config).write_text(config_text(OUT, args.kit))
        say(f"signoff DRC of both cells ({config.as_posix()})")
        validate(config)
        run_started = run_signoff(config)
        results = drc_results(ROOT / "build" / "signoff" / NAME / "report.json",
                              [OURS, THEIRS], run_started)
        total_ratio = ratio(ours.total_s, theirs.total_s)
        magic_ratio = ratio(ours.magic_s, theirs.magic_s)
    except SideBySideError as err:
        say(f"error: {err}")
        return 1

    # Print and keep the summary
    summary = {"date": f"{started:%Y-%m-%d %H:%M} UTC", "versions": versions,
               "kit_params": params, "cells": {},
               "total_ratio": round(total_ratio, 3), "magic_ratio": round(magic_ratio, 3)}
    say("")
    say(f"{'cell':<16} {'size um':>12} {'python s':>9} {'magic s':>8} {'total s':>8}  DRC")
    for drawing in (ours, theirs):
        result = results[drawing.cell]
        size = "{:g} x {:g}".format(*drawing.size_um)
        say(f"{drawing.cell:<16} {size:>12} {drawing.python_s:9.4f} {drawing.magic_s:8.3f} "
            f"{drawing.total_s:8.3f}  {describe(result)}")
        summary["cells"][drawing.cell] = {
            "size_um": list(drawing.size_um), "python_s": round(drawing.python_s, 4),
            "magic_s": round(drawing.magic_s, 3), "drc_clean": result.clean,
            "drc_rules": result.rules, "drc_text": result.text}
    say(f"time ratio, finger array to kit generator: {total_ratio:.2f} in all, "
        f"{magic_ratio:.2f} for the Magic runs")
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    say(f"summary in {(OUT / 'summary.json').as_posix()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
