"""Comparator decks run outside signoff"""

from dataclasses import dataclass
from pathlib import Path

from .. import benches, comparator, netlist, spicerun
from . import corners

# Step and tolerances of the comparator transients: those of the sign-off benches
TSTEP = benches.TSTEP
TMAX = benches.TMAX
OPTIONS = benches.OPTIONS

# The sizing runs bisect over the ramp's interval widened by half a ramp step each
# side, in 8 steps (20 mV / 2^8 = 78 uV), so that a sample whose streaming and reset
# decisions part by a few millivolts still gives an offset for the statistics. The
# sign-off bench bisects the ramp's interval alone in 7 steps and prints no offset then.
SIZING_OFFSET = dict(steps=8, widen=0.5)


class RunError(RuntimeError):
    """A comparator run could not be set up or read."""


@dataclass(frozen=True)
class Point:
    """Where a deck runs: a corner of the specification at one threshold."""

    corner: corners.Corner
    vcm: float = 0.6
    seed: int = None                # a mismatch sample, or None for the nominal run
    groups: tuple = ()              # mismatch groups switched on; () with a seed is all
    shifts: tuple = ()              # (instance, volts) in series with a gate

    @property
    def mismatch(self):
        if self.seed is None:
            return None
        chosen = self.groups or tuple(comparator.GROUPS)
        return {group: group in chosen for group in comparator.GROUPS}

    def tag(self):
        parts = [self.corner.name, f"{self.vcm * 1000:.0f}mV"]
        if self.seed is not None:
            parts.append(f"s{self.seed}" + ("_" + "_".join(self.groups) if self.groups else ""))
        parts += [f"{name}{volts * 1e3:+g}mV" for name, volts in self.shifts]
        return "_".join(parts)


def header(point, netlist_path):
    """Models, temperature, seed and cell of a run outside signoff."""
    section = f"mos_{point.corner.process}" + ("_mismatch" if point.seed is not None else "")
    lines = [f".lib cornerMOSlv.lib {section}", f".temp {point.corner.temp}",
             f".include {Path(netlist_path).resolve()}"]
    if point.seed is not None:
        lines.insert(1, f".option seed={point.seed}")
    return "\n".join(lines)


def prepare(design, point, folder, template, params=None, **values):
    """Write the cell's netlist and the deck into folder; returns the deck's path."""
    folder = spicerun.kit_folder(folder)
    cell = f"{design.name}_{design.input_stage}"
    net_path = folder / f"{cell}.spice"
    net_path.write_text(comparator.netlist(design, mismatch=point.mismatch, name=cell,
                                           shifts=dict(point.shifts)))
    deck = folder / Path(template).name.replace(".j2", "")
    deck.write_text(netlist.render(template, header=header(point, net_path), cell=cell,
                                   options=OPTIONS, tstep=TSTEP, tmax=TMAX,
                                   params=dict(vdd=point.corner.vdd, vcm=point.vcm,
                                               **(params or {})), **values))
    return deck


def run(design, point, folder, template, expect=(), **values):
    deck = prepare(design, point, folder, template, **values)
    try:
        return spicerun.run(deck, folder, expect=expect, kit=True)
    except spicerun.SpiceError as err:
        raise RunError(f"{point.tag()}: {err}") from None


def offset(design, point, folder):
    """Offset in mV at the second decision after a reset, and whether it was confirmed."""
    figures = run(design, point, folder, "offset.sp.j2", expect=("ramp_changes",), **SIZING_OFFSET)
    if "offset_mv" not in figures:
        raise RunError(f"{point.tag()}: the offset run printed no offset "
                       f"({figures['ramp_changes']:.0f} decision changes in the ramp)")
    return figures["offset_mv"], figures.get("confirmed") == 1


def delay(design, point, folder, lead=None):
    """Delay in ps of the slower 1 mV decision after the opposite full scale, and whether
    both decisions were right; lead is the time from the input switch to CLK rising."""
    values = {} if lead is None else {"lead": lead}
    figures = run(design, point, folder, "delay.sp.j2", expect=("correct",),
                  params=values)
    correct = figures["correct"] == 1
    return (figures["delay_ps"] if correct else None), correct
