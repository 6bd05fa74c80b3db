# Assignment search of the andante DAC
#
# Weight file (plain text, one record a line):
#
#   # a comment, from '#' to the end of the line
#   P UNIT WEIGHT [SIGMA]     P-side unit UNIT (0 to 62)
#   N UNIT WEIGHT [SIGMA]     N-side unit UNIT (0 to 62)
#   ladder P WEIGHT [SIGMA]   ladder unit of the P side
#   ladder N WEIGHT [SIGMA]   ladder unit of the N side
#
# WEIGHT is the change of the differential code, in LSB, when that unit's
# bottom plate steps over the whole reference (nominally 8 LSB for every unit
# and for each ladder unit). SIGMA is the standard error of WEIGHT in LSB; it
# is 0 where it is left out. All 126 units and both ladder lines are required,
# each once; a weight must be a positive number and a sigma a number of zero
# or more.
#
# Map file: '#' comments and one line `P|N UNIT ENTRY` a unit, all 126 units,
# where ENTRY 0 to 5 puts the unit in the group of 2^ENTRY units (following
# code bit 4 + ENTRY), 6 parks it and 7 makes it the unit under test.
#
# Scan bits file: a '#' comment line, then one line of 378 characters '0' and
# '1' in the order SCAN_IN takes them, first sent first: chain bit 377 (bit 2
# of N unit 62's entry) first, chain bit 0 (bit 0 of P unit 0's entry) last.

import argparse
import dataclasses
import math
import os
import sys

# Use one BLAS thread, the products are small
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

UNITS = 63
SIDES = ("P", "N")
GROUPS = 6
PARKED = 6
TESTED = 7
CHAIN = 2 * UNITS * 3

# Half-width of a map's INL in truth, in inl_sigma; 1.5 let estimate noise pick worse maps
KEEP_SIGMAS = 2.0

# Ties in LSB and LSB squared, far below any stated error
TOLERANCE = 1e-9

# Bound the descent by count
MAX_STEPS = 2000


class InputError(Exception):
    """A weight or map file that cannot be used."""


@dataclasses.dataclass
class Weights:
    units: np.ndarray         # (2, 63) LSB, side P then N
    unit_sigma: np.ndarray    # (2, 63) LSB
    ladder: np.ndarray        # (2,) LSB
    ladder_sigma: np.ndarray  # (2,) LSB


@dataclasses.dataclass
class Decision:
    entries: np.ndarray       # (2, 63) chosen map
    kept: bool                # the reset map was kept
    reset_inl: tuple          # (range 0, range 1) LSB under the estimates
    reset_sigma: float        # inl_sigma of the reset map, LSB
    chosen_inl: tuple
    found: np.ndarray         # best map found, before the keep rule
    found_inl: tuple
    found_sigma: float
    moved: int                # units the found map moves


def reset_map():
    """Reset map of rtl/andante_logic.sv: units 0-31 group 5, ..., unit 62 group 0."""
    side = np.empty(UNITS, dtype=int)
    start = 0
    for group in range(GROUPS - 1, -1, -1):
        side[start:start + 2 ** group] = group
        start += 2 ** group
    return np.vstack([side, side])


def code_table(bits):
    """Rows of codes: column g is code bit 4 + g, column 6 the ladder's share D[3:0] / 16."""
    codes = np.arange(2 ** bits)
    table = np.zeros((codes.size, GROUPS + 1))
    for group in range(GROUPS):
        if 4 + group < bits:
            table[:, group] = (codes >> (4 + group)) & 1
    table[:, GROUPS] = (codes & 15) / 16.0
    return table


# RANGE 0 converts 10 bits; RANGE 1 parks group 5 and converts D[8:0]
TABLES = (code_table(10), code_table(9))


def group_sums(entries, units, ladder):
    """Weights of groups 0-5 over both sides, then the two ladder units."""
    entries = np.asarray(entries)
    sums = np.zeros(GROUPS + 1)
    for group in range(GROUPS):
        sums[group] = np.asarray(units)[entries == group].sum()
    sums[GROUPS] = np.sum(ladder)
    return sums


def deviations(sums, table):
    """Distance of each code's level from the end-point line, in LSB of that line."""
    sums = np.atleast_2d(sums)
    levels = sums @ table.T
    last = table.shape[0] - 1
    slope = (levels[:, last] - levels[:, 0]) / last
    if np.any(slope <= 0):
        raise ValueError("the map's end codes have no positive span")
    codes = np.arange(last + 1)
    return (levels - levels[:, :1] - slope[:, None] * codes) / slope[:, None]


def scores(sums):
    """INL of each range and the summed squared deviation, for rows of group sums."""
    inl = []
    squares = 0.0
    for table in TABLES:
        deviation = deviations(sums, table)
        inl.append(np.abs(deviation).max(axis=1))
        squares = squares + (deviation ** 2).sum(axis=1)
    return inl[0], inl[1], squares


def level_deviations(entries, units, ladder):
    """Deviation of every code from the end-point line, (RANGE 0, RANGE 1), in LSB."""
    sums = group_sums(entries, units, ladder)
    return tuple(deviations(sums, table)[0] for table in TABLES)


def inl_of_map(entries, units, ladder):
    """INL in LSB of RANGE 0 and of RANGE 1 of a map under given weights.

    entries: (2, 63) map entries, side P then N; units: (2, 63) unit weights
    in LSB; ladder: the two ladder unit weights in LSB. Parked and test units
    do not move in a conversion. Returns (range0, range1).
    """
    range0, range1 = level_deviations(entries, units, ladder)
    return float(np.abs(range0).max()), float(np.abs(range1).max())


def key_of(entries, weights):
    range0, range1, squares = scores(group_sums(entries, weights.units, weights.ladder))
    return max(range0[0], range1[0]), squares[0]


def better(key, other):
    """True where key (INL, squares) beats other beyond the tolerance."""
    if key[0] < other[0] - TOLERANCE:
        return True
    return key[0] <= other[0] + TOLERANCE and key[1] < other[1] - TOLERANCE


def preferred(key, moved, rival):
    """True where (key, moved) beats rival (key, moved, map): a better key, or fewer moved units."""
    if rival is None or better(key, rival[0]):
        return True
    return not better(rival[0], key) and moved < rival[1]


def sorted_map(units):
    """Rank r (1-63) of a side's weight joins group 5 less the trailing zeros of r.

    Each group then takes weights spread evenly over the sorted list, so a
    linear gradient over the units cancels in every group.
    """
    entries = np.empty((2, UNITS), dtype=int)
    for side in range(2):
        order = np.lexsort((np.arange(UNITS), units[side]))
        for rank, unit in enumerate(order, start=1):
            zeros = (rank & -rank).bit_length() - 1
            entries[side, unit] = GROUPS - 1 - zeros
    return entries


def descend(start, weights):
    """Best pairwise swap within a side, repeated while it improves; the maps on the way."""
    entries = start.copy()
    path = [entries.copy()]
    first, second = np.triu_indices(UNITS, 1)
    current = key_of(entries, weights)
    for _ in range(MAX_STEPS):
        sums = group_sums(entries, weights.units, weights.ladder)
        candidates = []
        moves = []
        for side in range(2):
            first_groups = entries[side, first]
            second_groups = entries[side, second]
            differ = first_groups != second_groups
            first_units, second_units = first[differ], second[differ]
            first_groups, second_groups = first_groups[differ], second_groups[differ]
            delta = weights.units[side, second_units] - weights.units[side, first_units]
            rows = np.tile(sums, (first_units.size, 1))
            index = np.arange(first_units.size)
            rows[index, first_groups] += delta
            rows[index, second_groups] -= delta
            candidates.append(rows)
            moves.extend((side, one, other) for one, other in zip(first_units, second_units))
        rows = np.vstack(candidates)
        range0, range1, squares = scores(rows)
        inl = np.maximum(range0, range1)

        # Pick the least INL, then the least squares, then the first
        near = inl <= inl.min() + TOLERANCE
        best = int(np.argmin(np.where(near, squares, np.inf)))
        key = (inl[best], squares[best])
        if not better(key, current):
            break
        side, one, other = moves[best]
        entries[side, one], entries[side, other] = entries[side, other], entries[side, one]
        current = key
        path.append(entries.copy())
    return path


def inl_sigma(entries, weights):
    """Largest standard deviation, over the codes of both ranges, of a map's level deviations.

    A weight's error e moves each code's deviation by e c(D), with c the
    deviation per LSB of its group's (or ladder's) weight, so the stated
    errors of every unit and both ladder units give each code a variance.
    """
    entries = np.asarray(entries)
    sums = group_sums(entries, weights.units, weights.ladder)
    worst = 0.0
    for table in TABLES:
        last = table.shape[0] - 1
        slope = (sums @ table[last] - sums @ table[0]) / last
        codes = np.arange(last + 1)
        per_column = (table - table[last] * codes[:, None] / last).T / slope
        per_entry = np.zeros((TESTED + 1, last + 1))
        per_entry[:GROUPS] = per_column[:GROUPS]
        variance = weights.unit_sigma.ravel() ** 2 @ per_entry[entries.ravel()] ** 2
        variance += (weights.ladder_sigma ** 2).sum() * per_column[GROUPS] ** 2
        worst = max(worst, float(np.sqrt(variance.max())))
    return worst


def choose_map(weights):
    """Most linear map under the estimates, or the reset map where the gain is not clear.

    Keep rule: a map's INL in truth is taken to lie within KEEP_SIGMAS
    inl_sigma of its INL under the estimates, and a found map replaces the
    reset map only if its upper end stays below the reset map's lower end.
    The moved units' errors alone do not bound the gain: the search moves
    the units whose estimates err most, so the errors that inflate the reset
    map's predicted INL are the ones it removes. Candidates are every map on
    the descent from the reset map and the end of the descent from the
    sorted map; the best one that passes is taken, fewer moved units first
    on equal scores.
    """
    reset = reset_map()
    reset_key = key_of(reset, weights)
    reset_sigma = inl_sigma(reset, weights)
    candidates = descend(reset, weights)
    candidates.append(descend(sorted_map(weights.units), weights)[-1])

    found = None
    chosen = None
    for entries in candidates:
        key = key_of(entries, weights)
        moved = int((entries != reset).sum())
        if preferred(key, moved, found):
            found = (key, moved, entries)
        clear = (key[0] + KEEP_SIGMAS * inl_sigma(entries, weights)
                 < reset_key[0] - KEEP_SIGMAS * reset_sigma - TOLERANCE)
        if clear and preferred(key, moved, chosen):
            chosen = (key, moved, entries)

    kept = chosen is None
    chosen_entries = reset if kept else chosen[2]
    return Decision(
        entries=chosen_entries.copy(),
        kept=kept,
        reset_inl=inl_of_map(reset, weights.units, weights.ladder),
        reset_sigma=reset_sigma,
        chosen_inl=inl_of_map(chosen_entries, weights.units, weights.ladder),
        found=found[2].copy(),
        found_inl=inl_of_map(found[2], weights.units, weights.ladder),
        found_sigma=inl_sigma(found[2], weights),
        moved=found[1],
    )


def number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {what} '{text}' is not a finite number")
    return value


def read_records(path):
    """Lines of a file without comments and blank lines, with their numbers."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None
    for number_of_line, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield f"{path} line {number_of_line}", fields


def unit_index(text, where):
    if not text.isdigit() or int(text) >= UNITS:
        raise InputError(f"{where}: unit '{text}' is not a unit number 0 to {UNITS - 1}")
    return int(text)


def read_weights(path):
    """Weights of a weight file (format at the top of this file)."""
    units = np.full((2, UNITS), np.nan)
    unit_sigma = np.zeros((2, UNITS))
    ladder = np.full(2, np.nan)
    ladder_sigma = np.zeros(2)
    for where, fields in read_records(path):
        if fields[0] == "ladder":
            record = fields[1:]
            label = "ladder"
        elif fields[0] in SIDES:
            record = fields
            label = "unit"
        else:
            raise InputError(f"{where}: expected 'P', 'N' or 'ladder', found '{fields[0]}'")
        if label == "ladder" and (not record or record[0] not in SIDES):
            raise InputError(f"{where}: a ladder line names its side, P or N")
        size = len(record) - 1 if label == "ladder" else len(record) - 2
        if size not in (1, 2):
            form = "ladder P|N WEIGHT [SIGMA]" if label == "ladder" else "P|N UNIT WEIGHT [SIGMA]"
            raise InputError(f"{where}: expected '{form}', found '{' '.join(fields)}'")
        side = SIDES.index(record[0])
        values = record[1:] if label == "ladder" else record[2:]
        weight = number(values[0], where, "weight")
        if weight <= 0:
            raise InputError(f"{where}: weight {values[0]} is not positive")
        sigma = number(values[1], where, "sigma") if len(values) == 2 else 0.0
        if sigma < 0:
            raise InputError(f"{where}: sigma {values[1]} is negative")
        if label == "ladder":
            if not np.isnan(ladder[side]):
                raise InputError(f"{where}: ladder {SIDES[side]} is given twice")
            ladder[side], ladder_sigma[side] = weight, sigma
        else:
            unit = unit_index(record[1], where)
            if not np.isnan(units[side, unit]):
                raise InputError(f"{where}: unit {SIDES[side]} {unit} is given twice")
            units[side, unit], unit_sigma[side, unit] = weight, sigma
    missing = [f"{SIDES[side]} {unit}" for side in range(2) for unit in range(UNITS)
               if np.isnan(units[side, unit])]
    missing += [f"ladder {SIDES[side]}" for side in range(2) if np.isnan(ladder[side])]
    if missing:
        shown = ", ".join(missing[:6]) + (", ..." if len(missing) > 6 else "")
        raise InputError(f"{path}: {len(missing)} of the 128 weights are missing ({shown})")
    return Weights(units, unit_sigma, ladder, ladder_sigma)


def read_map(path):
    """Entries of a map file, (2, 63), side P then N."""
    entries = np.full((2, UNITS), -1, dtype=int)
    for where, fields in read_records(path):
        if len(fields) != 3 or fields[0] not in SIDES:
            raise InputError(f"{where}: expected 'P|N UNIT ENTRY', found '{' '.join(fields)}'")
        side = SIDES.index(fields[0])
        unit = unit_index(fields[1], where)
        if not fields[2].isdigit() or int(fields[2]) > TESTED:
            raise InputError(f"{where}: entry '{fields[2]}' is not 0 to {TESTED}")
        if entries[side, unit] >= 0:
            raise InputError(f"{where}: unit {fields[0]} {unit} is given twice")
        entries[side, unit] = int(fields[2])
    missing = int((entries < 0).sum())
    if missing:
        raise InputError(f"{path}: {missing} of the 126 units are missing")
    return entries


def write_map(path, entries, title):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"# {title}\n")
        handle.write("# side unit entry: 0 to 5 the group of 2^entry units, 6 parked, 7 test\n")
        for side in range(2):
            for unit in range(UNITS):
                handle.write(f"{SIDES[side]} {unit} {entries[side, unit]}\n")


def chain_of(entries):
    """Chain contents: bit 3u+b is bit b of P unit u's entry, bit 189+3u+b of N unit u's."""
    chain = np.zeros(CHAIN, dtype=int)
    for side in range(2):
        for unit in range(UNITS):
            for bit in range(3):
                chain[UNITS * 3 * side + 3 * unit + bit] = (entries[side, unit] >> bit) & 1
    return chain


def scan_bits(entries):
    """The 378 SCAN_IN bits of a map, first sent first: chain bit 377 leads."""
    return "".join(str(bit) for bit in chain_of(np.asarray(entries))[::-1])


def write_bits(path, entries, title):
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(f"# {title}; SCAN_IN order, first sent first (chain bit 377 to bit 0)\n")
        handle.write(scan_bits(entries) + "\n")


def report(decision):
    def pair(values):
        return f"{max(values):.4f} LSB (range 0 {values[0]:.4f}, range 1 {values[1]:.4f})"

    print(f"reset map: INL {pair(decision.reset_inl)}, sigma {decision.reset_sigma:.4f} LSB")
    print(f"best found: INL {pair(decision.found_inl)}, sigma {decision.found_sigma:.4f} LSB, "
          f"{decision.moved} units moved")
    print(f"chosen map: INL {pair(decision.chosen_inl)}")
    if decision.kept:
        print(f"decision: reset map kept (no found map's INL + {KEEP_SIGMAS:g} sigma is below "
              f"the reset map's INL - {KEEP_SIGMAS:g} sigma)")
    else:
        print(f"decision: reset map not kept, found map chosen (its INL + {KEEP_SIGMAS:g} sigma "
              f"is below the reset map's INL - {KEEP_SIGMAS:g} sigma)")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="search.py",
        description="Most linear group map of the andante DAC from estimated unit weights.")
    parser.add_argument("weights", help="weight file to read")
    parser.add_argument("map", help="map file to write")
    parser.add_argument("--bits", help="file to write the 378 scan bits to, first sent first")
    arguments = parser.parse_args(argv)
    try:
        weights = read_weights(arguments.weights)
        try:
            decision = choose_map(weights)
        except ValueError as error:
            raise InputError(f"{arguments.weights}: {error}") from None
        title = f"Group map from {arguments.weights}"
        try:
            write_map(arguments.map, decision.entries,
                      f"{title}: INL {max(decision.chosen_inl):.4f} LSB under the estimates, "
                      f"reset map {'kept' if decision.kept else 'not kept'}")
            if arguments.bits:
                write_bits(arguments.bits, decision.entries, title)
        except OSError as error:
            raise InputError(f"cannot write {error.filename}: {error.strerror}") from None
    except InputError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    report(decision)
    return 0


if __name__ == "__main__":
    sys.exit(main())
