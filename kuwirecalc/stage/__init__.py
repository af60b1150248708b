"""The stage: driver, receiver and wire models, effective capacitance and their playback."""
