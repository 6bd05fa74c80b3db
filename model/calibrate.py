"""Weight calibration of andante, as the MCU runs it"""

# The MCU measures every unit's weight with TEST conversions in RANGE 1. The unit under test is
# coded 7 and steps over the reference one settling delay after the sample edge, which moves
# the difference by about 8 LSB, so every reading lands near DOUT 520 and only the ladder unit
# resolves it. Two hazards shape the procedure:
#
# - With comparator noise near 0.1 LSB, a fixed input gives the same code every time and an
#   average is off by up to half an LSB. The input is therefore swept uniformly over a whole
#   number of LSBs, which spreads every reading evenly over the code bins.
# - A baseline taken with the inputs shorted and no unit stepping lands on DOUT 512, the major
#   carry of RANGE 1, whose error moves with the map. Reference unit 0 of each side instead
#   stays in the 32-group, which TEST leaves parked, in every TEST map that the procedure
#   writes (the searched map may move it), and its own TEST reading is the baseline of that
#   side.

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import search  # noqa: E402

UNITS = 63
LSB = 1.2 / 512.0
NOMINAL_WEIGHT = 8.0

PARKED = 6
TESTED = 7
REFERENCE = 0
SPARE = 1

# dither sweep: 16 points over 2 LSB, 16 passes, so 256 conversions a reading
SWEEP_SPAN = 2
SWEEP_POINTS = 16
SWEEP_PASSES = 16


def reset_map():
    """The search's reset map of both sides, as lists keyed by side"""
    sides = search.reset_map()
    return {"P": [int(entry) for entry in sides[0]], "N": [int(entry) for entry in sides[1]]}


def test_map(side, unit):
    """Reset map with one unit under test, taken from the parked 32-group

    A unit of groups 0 to 4 trades places with spare unit 1, so that the groups the
    conversion uses stay complete. Reference unit 0 never leaves the parked group.
    """
    entries = reset_map()
    own = entries[side]
    if own[unit] != 5:
        own[SPARE] = own[unit]
    own[unit] = TESTED
    return entries


def scan_bits(entries):
    """378 scan bits, first sent first, as the search writes them"""
    return search.scan_bits(numpy.array([entries["P"], entries["N"]]))


def sweep_inputs():
    """Differential inputs of one reading's sweep, in volts, centred on zero"""
    step = SWEEP_SPAN / SWEEP_POINTS
    start = -SWEEP_SPAN / 2 + step / 2
    return start * LSB, step * LSB


def reading_of(passes):
    """Mean code of one reading and its standard error, from the mean code of each pass"""
    passes = numpy.asarray(passes, dtype=float)
    error = passes.std(ddof=1) / numpy.sqrt(len(passes)) if len(passes) > 1 else 0.0
    return passes.mean(), error


def estimate(readings):
    """Unit weights in LSB from the readings of every unit, side by side

    readings[side][unit] is (mean code, standard error). Each weight is the nominal 8 LSB of
    the reference unit plus the unit's reading less the reference unit's, so the offset,
    the top-plate gain and the code region cancel.
    """
    weights = {}
    for side in ("P", "N"):
        reference, reference_error = readings[side][REFERENCE]
        weights[side] = []
        for unit in range(UNITS):
            mean, error = readings[side][unit]
            if unit == REFERENCE:
                weights[side].append((NOMINAL_WEIGHT, 0.0))
            else:
                weights[side].append((NOMINAL_WEIGHT + mean - reference, float(numpy.hypot(error, reference_error))))
    return weights


def write_weights(path, weights, note):
    """Weight file that the assignment search reads"""
    with open(path, "w") as handle:
        handle.write(f"# andante unit weights in LSB, {note}\n")
        handle.write("# side unit weight sigma\n")
        for side in ("P", "N"):
            for unit, (weight, error) in enumerate(weights[side]):
                handle.write(f"{side} {unit} {weight:.6f} {error:.6f}\n")
        # the ladder units are not measured and stand at their nominal weight
        for side in ("P", "N"):
            handle.write(f"ladder {side} {NOMINAL_WEIGHT:.6f} 0.000000\n")
