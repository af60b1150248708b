"""Thresholds from the shipped Liberty header, and delay, slew and charge from waveforms."""

from dataclasses import dataclass

import numpy as np

from . import kitlib

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9, "1us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Shares of the swing (0 to 1), the slew derate and the file's units in seconds and farads."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float
    time_unit: float
    capacitance_unit: float

    def ramp(self, slew, rising):
        """Full-swing duration of a straight input ramp whose table slew is slew."""
        lower, upper = (self.slew_lower_rise, self.slew_upper_rise) if rising else (self.slew_lower_fall, self.slew_upper_fall)
        return slew * self.derate / (upper - lower)


def thresholds(library, source="Liberty header"):
    """Thresholds of a parsed library group; any missing one is an error."""
    values = {}
    for name in THRESHOLDS:
        value = library.get_attribute(name)
        if value is None:
            raise MeasureError(f"{source}: no {name}")
        values[name] = float(value)
    time = kitlib.text_of(library.get_attribute("time_unit", "")).lower()
    if time not in TIME_UNITS:
        raise MeasureError(f"{source}: time_unit {time or 'missing'} is not one of {', '.join(TIME_UNITS)}")
    loads = library.get_attributes("capacitive_load_unit")
    if not loads:
        raise MeasureError(f"{source}: no capacitive_load_unit")
    scale, unit = loads[0]
    unit = kitlib.text_of(unit).lower()
    if unit not in CAPACITANCE_UNITS:
        raise MeasureError(f"{source}: capacitive_load_unit {unit} is not one of {', '.join(CAPACITANCE_UNITS)}")
    try:
        scale = float(scale)
    except (TypeError, ValueError):
        raise MeasureError(f"{source}: capacitive_load_unit scale {scale} is not a number") from None
    if not (np.isfinite(scale) and scale > 0):
        raise MeasureError(f"{source}: capacitive_load_unit scale {scale} must be positive and finite")
    if not values["slew_derate_from_library"] > 0:
        raise MeasureError(f"{source}: slew_derate_from_library {values['slew_derate_from_library']} must be positive")
    share = {name: values[name] / 100 for name in THRESHOLDS[:-1]}
    for name, value in share.items():
        if not 0 < value < 1:
            raise MeasureError(f"{source}: {name} {values[name]} is not a percentage between 0 and 100")
    if share["slew_lower_threshold_pct_rise"] >= share["slew_upper_threshold_pct_rise"] or \
            share["slew_lower_threshold_pct_fall"] >= share["slew_upper_threshold_pct_fall"]:
        raise MeasureError(f"{source}: a slew lower threshold is not below its upper one")
    return Thresholds(
        *(share[name] for name in THRESHOLDS[:-1]),
        derate=values["slew_derate_from_library"],
        time_unit=TIME_UNITS[time],
        capacitance_unit=scale * CAPACITANCE_UNITS[unit],
    )


def read_thresholds(path):
    return thresholds(kitlib.read(path), str(path))


def crossing(time, voltage, level, rising, after=0.0):
    """First time at or after `after` at which voltage crosses level in the given direction. The
    interval that holds `after` may cross before it, and such a crossing is passed over."""
    time, voltage = np.asarray(time), np.asarray(voltage)
    start = max(int(np.searchsorted(time, after, side="right")) - 1, 0)
    above = voltage[start:] >= level if rising else voltage[start:] <= level
    # a crossing is a step from the far side to the near side
    for step in np.flatnonzero(~above[:-1] & above[1:]):
        index = start + step
        t0, t1, v0, v1 = time[index], time[index + 1], voltage[index], voltage[index + 1]
        found = float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
        if found >= after:
            return found
    return None


def edge(time, output, vdd, rising, start, reference, marks):
    """Delay from `reference` to the output's delay threshold, and the output slew, after `start`.

    marks is (delay share, lower share, upper share). None is returned for a crossing the waveform lacks.
    """
    middle, lower, upper = marks
    points = [crossing(time, output, share * vdd, rising, start) for share in (middle, lower, upper)]
    if any(point is None for point in points):
        return None
    at_middle, at_lower, at_upper = points
    return at_middle - reference, abs(at_upper - at_lower)


def charge(time, current, start, stop):
    """Charge that a source delivers between start and stop (ngspice's branch current sign)."""
    time, current = np.asarray(time), np.asarray(current)
    keep = (time >= start) & (time <= stop)
    return -float(np.trapezoid(current[keep], time[keep]))
