"""Work that needs its own process, because a process holds one ngspice session."""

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
