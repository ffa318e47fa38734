"""Offset cross-check by input steps"""

import math
from pathlib import Path
from typing import NamedTuple

from . import benches, netlist, spicerun
from .sizing import runs

# Steps about the reported offset, in mV, in the order the deck applies them
STEPS_MV = (0.2, -0.2, 0.5, -0.5, 1.0, -1.0)
NAMES = tuple(f"decision_{k + 1}" for k in range(len(STEPS_MV)))


class CheckError(RuntimeError):
    """A deck failed, printed no offset or no decision, or a step decided the wrong way;
    result holds the figures of a check whose decks ran."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


class Result(NamedTuple):
    offset_mv: float
    confirmed: bool
    decisions: tuple        # v(outp)-v(outn) in volts at the end of each step


def judge(decisions, swing, steps=STEPS_MV):
    """Raise CheckError naming every step that did not decide its own way by at least swing volts."""
    # Check the count
    decisions = list(decisions)
    if len(decisions) != len(steps):
        raise CheckError(f"{len(decisions)} decisions for {len(steps)} steps")

    # Name every step that went the wrong way
    wrong = []
    for number, (step, decision) in enumerate(zip(steps, decisions), start=1):
        label = f"step {number} ({step:+g} mV)"
        if isinstance(decision, bool) or not isinstance(decision, (int, float)) \
                or not math.isfinite(decision):
            raise CheckError(f"{label}: the decision is not a number: {decision!r}")
        want = "OUTP" if step > 0 else "OUTN"
        if abs(decision) < swing:
            wrong.append(f"{label} is unresolved at {decision:+.3f} V, {want} expected")
        elif (decision > 0) != (step > 0):
            got = "OUTP" if decision > 0 else "OUTN"
            wrong.append(f"{label} decided {got} ({decision:+.3f} V), {want} expected")
    if wrong:
        raise CheckError("; ".join(wrong))


def deck_run(text, name, folder, expect):
    """Write a deck into its own kit folder and run it; returns its figures."""
    # Write the deck next to the kit's start-up file
    folder = spicerun.kit_folder(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return spicerun.run(deck, folder, expect=expect, kit=True)
    except spicerun.SpiceError as err:
        raise CheckError(str(err)) from None


def offset(netlist_path, cell, point, folder, log=print):
    """Offset in mV from the sign-off bench, and whether the bench confirmed it."""
    log(f"offset bench on {cell} at {point.tag()}")
    text = benches.render("offset", header=runs.header(point, netlist_path), cell=cell,
                          params=dict(vdd=point.corner.vdd, vcm=point.vcm))
    figures = deck_run(text, "offset", folder, expect=("ramp_changes",))
    if "offset_mv" not in figures:
        raise CheckError(f"{point.tag()}: the offset bench printed no offset "
                         f"({figures['ramp_changes']:.0f} decision changes in the ramp)")
    confirmed = figures.get("confirmed") == 1
    log(f"offset {figures['offset_mv']:+.4f} mV, confirmed {confirmed}")
    return figures["offset_mv"], confirmed


def steps(netlist_path, cell, point, offset_mv, folder, log=print):
    """Decisions of the steps about offset_mv in one transient, in volts."""
    log(f"steps deck at {', '.join(f'{step:+g}' for step in STEPS_MV)} mV about {offset_mv:+.4f} mV")
    text = netlist.render("offset_steps.sp.j2", header=runs.header(point, netlist_path), cell=cell,
                          options=benches.OPTIONS, tstep=benches.TSTEP, tmax=benches.TMAX,
                          steps=[step * 1e-3 for step in STEPS_MV],
                          params=dict(vdd=point.corner.vdd, vcm=point.vcm,
                                      offset=f"{offset_mv * 1e-3:.9g}"))
    figures = deck_run(text, "offset_steps", folder, expect=NAMES)
    decisions = tuple(figures[name] for name in NAMES)
    for step, decision in zip(STEPS_MV, decisions):
        log(f"  {step:+g} mV: {decision:+.4f} V")
    return decisions


def check(netlist_path, cell, point, folder, log=print):
    """Run the offset bench, then the steps about its offset; returns a Result or raises CheckError."""
    # Run both decks in folders of their own
    folder = Path(folder)
    offset_mv, confirmed = offset(netlist_path, cell, point, folder / "offset", log)
    decisions = steps(netlist_path, cell, point, offset_mv, folder / "steps", log)

    # Judge the steps against the offset
    result = Result(offset_mv, confirmed, decisions)
    try:
        judge(decisions, swing=point.corner.vdd / 2)
    except CheckError as err:
        raise CheckError(f"{point.tag()}, offset {offset_mv:+.4f} mV: {err}", result) from None
    return result
