"""Cells: netlists, characterisation in ngspice, and the Liberty that it writes."""
