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
