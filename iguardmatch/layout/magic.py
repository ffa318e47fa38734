"""Magic emitter"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from .geometry import LAYERS, Cell

# Lines of Magic's output that mean the run went wrong
ERROR_PATTERNS = (
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"\bunknown\b", re.IGNORECASE),
    re.compile(r"\bunrecognized\b", re.IGNORECASE),
    re.compile(r"\binvalid\b", re.IGNORECASE),
    re.compile(r"not a valid", re.IGNORECASE),
    re.compile(r"^Usage:", re.IGNORECASE),
    re.compile(r"bad (?:layer|argument)", re.IGNORECASE),
    re.compile(r"can't|cannot", re.IGNORECASE),
)

# Magic's own lines that match the patterns above but are harmless
HARMLESS = (
    re.compile(r"^Sourcing design \.magicrc"),
    re.compile(r"Error message output"),
)

DONE = "IGM-MAGIC-DONE"


class MagicError(RuntimeError):
    """Magic failed or reported an error."""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"the kit's Magic start-up file is missing under PDK_ROOT ({path.name})")
    return path


def um(value):
    return f"{value / 1000:.3f}"


def tcl_script(cell: Cell, mag_dir: Path, gds_path: Path):
    """Tcl that paints the flattened cell and writes the .mag and the GDS."""
    cell.check_labels()
    rects = cell.flat_rects()
    lines = [
        f"# {cell.name}: written by iguardmatch.layout.magic from the cell's generator",
        "drc off",
        "random seed 1",
        f"cd {{{mag_dir}}}",
        f"load {cell.name} -silent",
        "box 0 0 0 0",
    ]

    # Paint layers in order
    for layer in LAYERS:
        for r in (r for r in rects if r.layer == layer):
            lines.append(f"box {um(r.x0)} {um(r.y0)} {um(r.x1)} {um(r.y1)}")
            lines.append(f"paint {layer}")

    # Label the ports
    order = {name: i + 1 for i, name in enumerate(cell.ports)}
    for label in cell.labels:
        lines.append(f"box {um(label.x)} {um(label.y)} {um(label.x)} {um(label.y)}")
        lines.append(f"label {label.text} c {label.layer}")
        if label.text in order:
            lines.append(f"port make {order[label.text]}")

    # Check and write
    lines += [
        "select top cell",
        "drc on",
        "drc check",
        "drc catchup",
        "set igm_drc [drc list count total]",
        'puts "IGM-MAGIC-DRC $igm_drc"',
        f"save {cell.name}",
        f"gds write {{{gds_path}}}",
        f'puts "{DONE}"',
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def scan_errors(output):
    bad = []
    for line in output.splitlines():
        if any(p.search(line) for p in HARMLESS):
            continue
        if any(p.search(line) for p in ERROR_PATTERNS):
            bad.append(line.strip())
    return bad


def write_cell(cell: Cell, build: Path, log=print):
    """Write build/tcl, build/mag and build/gds for one cell; returns the GDS path."""
    gds, count = write_counted(cell, build)
    if count:
        log(f"  {cell.name}: Magic's own DRC counts {count} (the kit deck in signoff decides)")
    return gds


def write_counted(cell: Cell, build: Path):
    """Write the views of one cell; returns the GDS path and Magic's own DRC count."""
    build = Path(build).resolve()
    tcl_dir, mag_dir, gds_dir = build / "tcl", build / "mag", build / "gds"
    for folder in (tcl_dir, mag_dir, gds_dir):
        folder.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{cell.name}.gds"
    gds.unlink(missing_ok=True)

    # Remove the old view, because Magic's load would paint over it
    (mag_dir / f"{cell.name}.mag").unlink(missing_ok=True)

    # Write to a temporary GDS so that a failed run leaves none behind
    fd, tmp_name = tempfile.mkstemp(prefix=f".{cell.name}.", suffix=".gds", dir=gds_dir)
    os.close(fd)
    tmp = Path(tmp_name)
    tmp.unlink()
    script = tcl_dir / f"{cell.name}.tcl"
    script.write_text(tcl_script(cell, mag_dir, tmp))

    try:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
            cwd=mag_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH")
    except subprocess.TimeoutExpired:
        tmp.unlink(missing_ok=True)
        raise MagicError(f"magic did not finish {cell.name} within 600 s")
    output = run.stdout + run.stderr
    (build / "tcl" / f"{cell.name}.log").write_text(output)

    problems = scan_errors(output)
    if run.returncode != 0:
        problems.append(f"magic exited with {run.returncode}")
    if DONE not in output:
        problems.append("magic stopped before it wrote the GDS")
    if not tmp.is_file() or tmp.stat().st_size == 0:
        problems.append("magic wrote no GDS")
    if problems:
        tmp.unlink(missing_ok=True)
        raise MagicError(f"{cell.name}: " + "; ".join(problems[:5]))
    tmp.rename(gds)

    return gds, drc_count(cell.name, output)


def drc_count(name, output):
    """Magic's own DRC count from the output of the script."""
    counts = re.findall(r"^IGM-MAGIC-DRC (\S*)\s*$", output, re.MULTILINE)
    if len(counts) != 1 or not counts[0].isdigit():
        raise MagicError(f"{name}: Magic printed no single DRC count ({counts or 'none'})")
    return int(counts[0])
