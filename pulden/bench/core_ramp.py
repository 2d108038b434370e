import sys
from dataclasses import dataclass
from pathlib import Path

from pulden.bench.common import (
    FULL_SCALE, LSB, PREDICTION, MeasureError, endpoint_inl, line_deviation, post_script, predicted_ramp,
    prediction_error_pct, read_records,
)

CORE_RAMP_DATA = "core_ramp.dat"
CORE_RAMP_INPUTS = tuple(0.05 + 0.0375 * k for k in range(13))
INPUT_TOLERANCE = 1e-9  # V
FIRST, MIDDLE, LAST = 0.05, 0.275, 0.5  # V
FIELDS = ("k", "input", "start", "cross", "stored")


@dataclass(frozen=True)
class Conversion:
    input: float  # V
    start: float  # s, mid point of the SW_RAMP edge
    crossing: float  # s, capacitor voltage through zero
    stored: float  # V across Cs just before START

    @property
    def ramp(self):
        return self.crossing - self.start


# CORE_RAMP DATA

def read_conversions(path):
    """Conversions in the order the deck wrote them; any other line, a gap or a failed measure raises."""
    path = Path(path)
    _, records = read_records(path, FIELDS, "conversion")

    conversions = []
    for index, level, start, crossing, stored in records:
        if index != len(conversions):
            raise MeasureError(f"{path}: conversion {index:g} where {len(conversions)} belongs")
        # The deck leaves -1 where a measure failed.
        if start <= 0:
            raise MeasureError(f"{path}: conversion {index:g} at {level * 1e3:g} mV has no START")
        if crossing <= start:
            raise MeasureError(
                f"{path}: conversion {index:g} at {level * 1e3:g} mV has no zero crossing after START")
        conversions.append(Conversion(level, start, crossing, stored))
    return conversions


def _at(conversions, level):
    for conversion in conversions:
        if abs(conversion.input - level) < INPUT_TOLERANCE:
            return conversion
    raise MeasureError(f"no conversion at {level * 1e3:g} mV")


def full_scale_ramp(conversions):
    """Crossing minus START at 500 mV, in s."""
    return _at(conversions, LAST).ramp


# POST SCRIPT

def core_ramp(folder, corner, prediction=PREDICTION):
    conversions = read_conversions(Path(folder) / CORE_RAMP_DATA)
    inputs = [conversion.input for conversion in conversions]
    if len(inputs) != len(CORE_RAMP_INPUTS) or any(
            abs(found - wanted) > INPUT_TOLERANCE for found, wanted in zip(inputs, CORE_RAMP_INPUTS)):
        shown = ", ".join(f"{value * 1e3:g}" for value in inputs)
        raise MeasureError(f"inputs {shown} mV are not the {len(CORE_RAMP_INPUTS)} of 50 to 500 mV in 37.5 mV steps")

    # RAMP AND PREDICTION
    ramp = full_scale_ramp(conversions)
    signed = prediction_error_pct(ramp, predicted_ramp(corner, prediction))

    # SLOPE AND OFFSET
    # The endpoint line gives the full-scale ramp free of the fixed offset at START.
    first, last = _at(conversions, FIRST), _at(conversions, LAST)
    slope = (last.ramp - first.ramp) / (LAST - FIRST)
    if not slope > 0:
        raise MeasureError(f"the ramp at {LAST * 1e3:g} mV is not longer than at {FIRST * 1e3:g} mV")
    offset = last.ramp - slope * LAST

    # INL OF THE CROSSING TIME
    inl, where = endpoint_inl(inputs, [conversion.ramp for conversion in conversions], slope * LSB)

    # STORED VOLTAGE
    points = [_at(conversions, level) for level in (FIRST, MIDDLE, LAST)]
    deviation = line_deviation([FIRST, MIDDLE, LAST], [point.stored for point in points], LSB)[1]

    return {
        "ramp_us": ramp * 1e6,
        "prediction_error_pct": abs(signed),
        "prediction_signed_pct": signed,
        "inl_lsb": inl,
        "inl_at_mv": where * 1e3,
        "slope_ramp_us": slope * FULL_SCALE * 1e6,
        "offset_ns": offset * 1e9,
        "stored_50_mv": points[0].stored * 1e3,
        "stored_275_mv": points[1].stored * 1e3,
        "stored_500_mv": points[2].stored * 1e3,
        "stored_dev_lsb": abs(deviation),
        "stored_dev_signed_lsb": deviation,
        "conversions": len(conversions),
    }


def main(argv=None):
    return post_script("pulden.bench.core_ramp", core_ramp, argv)


if __name__ == "__main__":
    sys.exit(main())
