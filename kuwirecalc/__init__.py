"""Pre-route stage delay from technology LEF RC, proved against ngspice, OpenSTA and the kit's tables."""

__version__ = "0.1.0"
