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
