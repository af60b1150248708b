"""Work that needs its own process, because a process holds one ngspice session."""

from pathlib import Path

from kuwirecalc.ngspice import Session


def rc_section(arguments):
    deck, log = arguments
    session = Session(log)
    session.source(deck)
    session.tran(0.05e-12, 2.4e-9)
    waves = {name: session.vector(name) for name in ("time", "a", "y", "v_a#branch")}
    session.close()
    return waves, session.loads, session.transients


def garbled(arguments):
    deck, log = arguments
    session = Session(log)
    session.source(deck)
    session.tran(1e-12, 1e-9)
    return "ran"


def output_step(arguments):
    """A transient of an output deck whose source steps the output by a small amount."""
    text, folder, levels, stop, step = arguments
    from pathlib import Path

    deck = Path(folder) / "output_step.sp"
    deck.write_text(text)
    session = Session(Path(folder) / "output_step.log")
    session.source(str(deck))
    session.alter(levels)
    session.tran(step, stop)
    waves = {name: session.vector(name) for name in ("time", "vforce#branch", "y")}
    session.close()
    return waves


def rc_section_at(arguments):
    """The RC section's transient under a given largest step and hold."""
    deck, log, step, t2, stop = arguments
    session = Session(log)
    session.source(deck)
    session.alter({"t2": t2})
    session.tran(step, stop)
    waves = {name: session.vector(name) for name in ("time", "a", "y", "v_a#branch")}
    session.close()
    return waves


def unit_with_resets(unit):
    """A characterisation unit run with a reset before every transient, which the product never does."""
    from kuwirecalc.cells import characterise

    in_place = Session.alter_devices

    def after_reset(self, values):
        self.command("reset")
        in_place(self, values)

    Session.alter_devices = after_reset
    return characterise.run(unit)


def point_with_hold(arguments):
    """One point of a characterisation unit under a given hold."""
    from kuwirecalc.cells import characterise

    whole, arc_index, state_index, hold = arguments
    unit = characterise.Unit(**{**whole, "folder": str(Path(whole["folder"]) / f"hold_{hold:g}")})
    marks = characterise.measure.Thresholds(**unit.thresholds)
    arc = unit.arcs[arc_index]
    state = arc["states"][state_index]
    slew, load = unit.points[0]
    Path(unit.folder).mkdir(parents=True, exist_ok=True)
    session = Session(Path(unit.folder) / "ngspice.log")
    deck = Path(unit.folder) / "arc.sp"
    deck.write_text(characterise.deck_text(unit))
    session.source(str(deck))
    session.alter(characterise.side_levels(unit.inputs, arc, state, unit.vdd))
    step = characterise.print_step(marks.ramp(slew, True), characterise.FIRST_CEILING, characterise.STEP_SHARE)
    point = characterise.simulate_point(session, unit, arc, state, slew, load, hold, step)
    session.close()
    return point
