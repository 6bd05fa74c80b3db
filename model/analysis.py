"""Reassignment analysis of the andante model"""

import argparse
import os
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calibrate  # noqa: E402

LSB = calibrate.LSB
UNITS = calibrate.UNITS
DRAWS = 20
SINE_POINTS = 4096
SINE_CYCLES = 401
SINE_BACKOFF_DB = 0.5
FULL_SCALE = {0: 1.2, 1: 0.6}
RANGE_CODES = {0: (1, 1023), 1: (257, 767)}


class ModelError(Exception):
    pass


def read_parameters(path):
    """Block parameters as NAME VALUE lines, '#' comments"""
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise ModelError(f"{path} line {number}: not NAME VALUE: {line}")
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                if fields[0] != "corner":
                    raise ModelError(f"{path} line {number}: {fields[1]} is not a number")
                values[fields[0]] = fields[1]
    for side in "PN":
        for unit in range(UNITS):
            if f"unit_{side}_{unit}" not in values:
                raise ModelError(f"{path} has no unit_{side}_{unit}")
    for name in ("parasitic_ff", "comparator_noise_v", "comparator_offset_v", "unit_sigma_pct", "vref_v",
                 "ladder_P_cap_ff", "ladder_N_cap_ff"):
        if name not in values:
            raise ModelError(f"{path} has no {name}")
    return values


def write_parameters(path, values, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name, value in values.items():
            if name != "corner":
                handle.write(f"{name} {value:.9g}\n")


def draw_array(nominal, generator, sigma):
    """One array draw: each unit, and each ladder unit, times a fresh draw of the unit sigma"""
    values = dict(nominal)
    for side in "PN":
        for unit in range(UNITS):
            values[f"unit_{side}_{unit}"] = nominal[f"unit_{side}_{unit}"] * (1 + sigma * generator.standard_normal())
        scale = 1 + sigma * generator.standard_normal()
        values[f"ladder_{side}_cap_ff"] = nominal[f"ladder_{side}_cap_ff"] * scale
        for code in range(16):
            values[f"ladder_{side}_{code}"] = nominal[f"ladder_{side}_{code}"] * scale
    return values


def true_weights(values):
    """Each unit's weight in LSB as the charge balance gives it: a full step over the reference"""
    total = {}
    for side in "PN":
        total[side] = sum(values[f"unit_{side}_{unit}"] for unit in range(UNITS))
        total[side] += values[f"ladder_{side}_cap_ff"] + values["parasitic_ff"]
    return {side: [values[f"unit_{side}_{unit}"] * values["vref_v"] / total[side] / LSB for unit in range(UNITS)]
            for side in "PN"}


def run_model(binary, jobs, output):
    if not os.access(binary, os.X_OK):
        raise ModelError(f"no model binary {binary}: run make model")
    result = subprocess.run([binary, f"+jobs={jobs}", f"+out={output}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"the model stopped on {jobs}:\n{result.stdout}{result.stderr}")
    with open(output) as handle:
        lines = handle.read().split("\n")
    if "end" not in lines:
        raise ModelError(f"{output} has no end line")
    return [line.split() for line in lines if line and line != "end"]


def inl_curve(levels, first, last):
    """Distance of each transition from the end-point line, in LSB of that line"""
    codes = numpy.arange(first, last + 1)
    levels = numpy.asarray(levels)
    slope = (levels[-1] - levels[0]) / (last - first)
    line = levels[0] + slope * (codes - first)
    return (levels - line) / slope


def inl(levels, first, last):
    """Largest distance of the transitions from the end-point line"""
    return float(numpy.max(numpy.abs(inl_curve(levels, first, last))))


def sndr(codes, cycles):
    """SNDR of a coherent sine: the signal bin against every other bin but DC"""
    codes = numpy.asarray(codes, dtype=float)
    spectrum = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    return float(10 * numpy.log10(signal / rest))


def parse_results(rows):
    """Split the model's output into one record for each params line"""
    records = []
    for row in rows:
        kind = row[0]
        if kind == "params":
            records.append({"transitions": [], "sweeps": [], "passes": [], "sine": [], "codes": []})
        elif not records:
            raise ModelError(f"model output before any params line: {' '.join(row)}")
        elif kind == "transition":
            records[-1]["transitions"].append((int(row[1]), float(row[2])))
        elif kind == "pass":
            records[-1]["passes"].append(float(row[1]))
        elif kind == "sweep":
            records[-1]["sweeps"].append((float(row[1]), list(records[-1]["passes"])))
            records[-1]["passes"] = []
        elif kind == "sine":
            records[-1]["sine"].append(int(row[1]))
        elif kind == "code":
            records[-1]["codes"].append(int(row[1]))
        else:
            raise ModelError(f"unknown model output: {' '.join(row)}")
    return records


def split_transitions(transitions):
    """Transitions of RANGE 0 then RANGE 1, as the jobs ask for them"""
    count = RANGE_CODES[0][1] - RANGE_CODES[0][0] + 1
    wanted = count + RANGE_CODES[1][1] - RANGE_CODES[1][0] + 1
    if len(transitions) != wanted:
        raise ModelError(f"{len(transitions)} transitions, not {wanted}")
    result = {}
    curves = {}
    for range_pin, part in ((0, transitions[:count]), (1, transitions[count:])):
        first, last = RANGE_CODES[range_pin]
        if [code for code, _ in part] != list(range(first, last + 1)):
            raise ModelError(f"RANGE {range_pin} transitions out of order")
        curves[range_pin] = inl_curve([level for _, level in part], first, last)
        result[range_pin] = float(numpy.max(numpy.abs(curves[range_pin])))
    return result, curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file of the block simulations")
    parser.add_argument("work", help="folder for the draws' files")
    parser.add_argument("--binary", default="build/model/obj/Vmodel_bench")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--temperature", type=float, default=27.0)
    parser.add_argument("--draws", type=int, default=DRAWS)
    arguments = parser.parse_args()

    try:
        figures = analyse(arguments)
    except ModelError as error:
        print(f"model: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def map_files(work):
    """Scan files of the reset map and of every unit's test map"""
    files = {}
    path = os.path.join(work, "map_reset.bits")
    with open(path, "w") as handle:
        handle.write("# reset map\n" + calibrate.scan_bits(calibrate.reset_map()) + "\n")
    files["reset"] = path
    for side in "PN":
        for unit in range(UNITS):
            path = os.path.join(work, f"map_test_{side}{unit}.bits")
            with open(path, "w") as handle:
                handle.write(f"# {side} unit {unit} under test\n")
                handle.write(calibrate.scan_bits(calibrate.test_map(side, unit)) + "\n")
            files[(side, unit)] = path
    return files


def calibration_jobs(handle, maps):
    """The MCU's TEST readings of every unit, then back to the product settings"""
    start, step = calibrate.sweep_inputs()
    handle.write("range 1\ntest 1\n")
    for side in "PN":
        for unit in range(UNITS):
            handle.write(f"map {maps[(side, unit)]}\n")
            handle.write(f"sweep {start:.9e} {step:.9e} {calibrate.SWEEP_POINTS} {calibrate.SWEEP_PASSES}\n")
    handle.write("test 0\n")


def transition_jobs(handle):
    handle.write("noise 0\nrange 0\ntransitions\nrange 1\ntransitions\nrange 0\n")


def sine_jobs(handle, seed):
    handle.write(f"noise 1\nseed {seed}\n")
    for range_pin in (0, 1):
        amplitude = FULL_SCALE[range_pin] * 10 ** (-SINE_BACKOFF_DB / 20)
        handle.write(f"range {range_pin}\nsine {SINE_POINTS} {SINE_CYCLES} {amplitude:.9e}\n")
    handle.write("range 0\n")


def dither_check(nominal, arguments, maps):
    """Estimate errors of planted unit weights from quantised TEST conversions

    Three P units carry +0.1, +0.35 and +0.6 LSB against the reference unit, the comparator
    offset takes four values over one LSB, and each reading is taken with the dither sweep and
    with shorted inputs, at the simulated noise and at 0.1 LSB.
    """
    planted = {1: 0.1, 2: 0.35, 3: 0.6}
    offsets = [0.0, 0.25, 0.5, 0.75]
    noises = {"simulated": nominal["comparator_noise_v"], "0.1 LSB": 0.1 * LSB}
    values = dict(nominal)
    for unit, excess in planted.items():
        values[f"unit_P_{unit}"] = nominal[f"unit_P_{calibrate.REFERENCE}"] * (1 + excess / calibrate.NOMINAL_WEIGHT)
    truth = true_weights(values)
    start, step = calibrate.sweep_inputs()
    conversions = calibrate.SWEEP_POINTS * calibrate.SWEEP_PASSES
    jobs = os.path.join(arguments.work, "dither.jobs")
    cases = []
    with open(jobs, "w") as handle:
        for offset in offsets:
            values["comparator_offset_v"] = nominal["comparator_offset_v"] + offset * LSB
            path = os.path.join(arguments.work, f"dither_offset{offsets.index(offset)}.txt")
            write_parameters(path, values, f"planted unit weights, comparator offset +{offset} LSB")
            for noise_name, noise in noises.items():
                for dithered in (True, False):
                    cases.append((offset, noise_name, dithered))
                    handle.write(f"params {path}\nseed {arguments.seed}\nnoise 1\ncomparator_noise {noise:.9e}\n")
                    handle.write("range 1\ntest 1\n")
                    for unit in [calibrate.REFERENCE] + list(planted):
                        handle.write(f"map {maps[('P', unit)]}\n")
                        if dithered:
                            handle.write(f"sweep {start:.9e} {step:.9e} {calibrate.SWEEP_POINTS} {calibrate.SWEEP_PASSES}\n")
                        else:
                            handle.write(f"sweep 0 0 {calibrate.SWEEP_POINTS} {calibrate.SWEEP_PASSES}\n")
                    handle.write("test 0\n")
    print(f"model: dither check, {len(cases)} cases of {conversions} conversions a reading", flush=True)
    records = parse_results(run_model(arguments.binary, jobs, os.path.join(arguments.work, "dither.out")))
    if len(records) != len(cases):
        raise ModelError(f"{len(records)} dither records for {len(cases)} cases")
    worst = {}
    print("offset LSB  noise     sweep    estimate error of units 1, 2, 3 (LSB)")
    for (offset, noise_name, dithered), record in zip(cases, records):
        if len(record["sweeps"]) != 1 + len(planted):
            raise ModelError(f"dither case {offset} {noise_name}: {len(record['sweeps'])} readings")
        means = [calibrate.reading_of(passes)[0] for _, passes in record["sweeps"]]
        errors = []
        for index, unit in enumerate(planted, 1):
            wanted = truth["P"][unit] - truth["P"][calibrate.REFERENCE]
            errors.append(means[index] - means[0] - wanted)
        key = (noise_name, dithered)
        worst[key] = max(worst.get(key, 0.0), max(abs(error) for error in errors))
        print(f"{offset:10.2f}  {noise_name:9s} {'dither' if dithered else 'shorted':8s} "
              + " ".join(f"{error:+.4f}" for error in errors))
    for (noise_name, dithered), value in worst.items():
        print(f"model: worst estimate error, {noise_name} noise, {'dither sweep' if dithered else 'shorted inputs'}: {value:.4f} LSB")
    return max(worst[(name, True)] for name in noises), max(worst[(name, False)] for name in noises)


def analyse(arguments):
    nominal = read_parameters(arguments.parameters)
    nominal["temperature_c"] = arguments.temperature
    sigma = nominal["unit_sigma_pct"] / 100
    os.makedirs(arguments.work, exist_ok=True)
    maps = map_files(arguments.work)
    generator = numpy.random.default_rng(arguments.seed)

    dither_error, shorted_error = dither_check(nominal, arguments, maps)

    # draw the arrays and write their parameters
    draws = []
    for draw in range(arguments.draws):
        values = draw_array(nominal, generator, sigma)
        path = os.path.join(arguments.work, f"draw{draw}.txt")
        write_parameters(path, values, f"draw {draw} of the array, unit sigma {sigma * 100:.4f}%")
        draws.append({"values": values, "parameters": path})

    # calibrate each draw as the MCU does, and take its transitions on the reset map
    jobs = os.path.join(arguments.work, "calibration.jobs")
    with open(jobs, "w") as handle:
        for draw, record in enumerate(draws):
            handle.write(f"params {record['parameters']}\nseed {arguments.seed * 1000 + draw}\nnoise 1\n")
            handle.write(f"map {maps['reset']}\n")
            calibration_jobs(handle, maps)
            handle.write(f"map {maps['reset']}\n")
            transition_jobs(handle)
    print(f"model: calibrating {arguments.draws} draws", flush=True)
    records = parse_results(run_model(arguments.binary, jobs, os.path.join(arguments.work, "calibration.out")))
    if len(records) != arguments.draws:
        raise ModelError(f"{len(records)} calibration records for {arguments.draws} draws")

    # estimate the weights and search each draw's map
    for draw, (record, result) in enumerate(zip(draws, records)):
        if len(result["sweeps"]) != 2 * UNITS:
            raise ModelError(f"draw {draw}: {len(result['sweeps'])} readings, not {2 * UNITS}")
        readings = {"P": [], "N": []}
        for index, (_, passes) in enumerate(result["sweeps"]):
            readings["P" if index < UNITS else "N"].append(calibrate.reading_of(passes))
        estimated = calibrate.estimate(readings)
        weights_path = os.path.join(arguments.work, f"draw{draw}.weights")
        calibrate.write_weights(weights_path, estimated, f"estimated by the model's TEST readings of draw {draw}")
        record["inl_before"], record["curves_before"] = split_transitions(result["transitions"])
        record["estimate_error"] = estimate_error(estimated, true_weights(record["values"]))
        map_path = os.path.join(arguments.work, f"draw{draw}.map")
        bits_path = os.path.join(arguments.work, f"draw{draw}.bits")
        search = subprocess.run([sys.executable, os.path.join(os.path.dirname(os.path.abspath(__file__)), "search.py"),
                                 weights_path, map_path, "--bits", bits_path], capture_output=True, text=True)
        if search.returncode != 0:
            raise ModelError(f"the search failed on draw {draw}:\n{search.stdout}{search.stderr}")
        if "decision: reset map kept" in search.stdout:
            record["kept"] = True
        elif "decision: reset map not kept" in search.stdout:
            record["kept"] = False
        else:
            raise ModelError(f"the search printed no decision on draw {draw}:\n{search.stdout}")
        record["bits"] = bits_path

    # convert with the searched maps: transitions, then a sine in each range
    jobs = os.path.join(arguments.work, "reassigned.jobs")
    with open(jobs, "w") as handle:
        for draw, record in enumerate(draws):
            handle.write(f"params {record['parameters']}\nmap {record['bits']}\n")
            transition_jobs(handle)
            sine_jobs(handle, arguments.seed * 1000 + 500 + draw)
    print(f"model: converting {arguments.draws} draws with their searched maps", flush=True)
    results = parse_results(run_model(arguments.binary, jobs, os.path.join(arguments.work, "reassigned.out")))
    if len(results) != arguments.draws:
        raise ModelError(f"{len(results)} reassigned records for {arguments.draws} draws")
    for draw, (record, result) in enumerate(zip(draws, results)):
        record["inl_after"], record["curves_after"] = split_transitions(result["transitions"])
        record["sine"] = result["sine"]
        if len(result["sine"]) != 2 * SINE_POINTS:
            raise ModelError(f"draw {draw}: {len(result['sine'])} sine codes, not {2 * SINE_POINTS}")
        record["sndr"] = {0: sndr(result["sine"][:SINE_POINTS], SINE_CYCLES),
                          1: sndr(result["sine"][SINE_POINTS:], SINE_CYCLES)}

    # table of the draws, worst figures last
    print("draw  INL before (R0 R1)   INL after (R0 R1)   SNDR R0 dB  SNDR R1 dB  estimate error rms LSB  map")
    for draw, record in enumerate(draws):
        print(f"{draw:4d}  {record['inl_before'][0]:8.4f} {record['inl_before'][1]:8.4f}   "
              f"{record['inl_after'][0]:8.4f} {record['inl_after'][1]:8.4f}   "
              f"{record['sndr'][0]:10.2f}  {record['sndr'][1]:10.2f}  {record['estimate_error']:22.4f}  "
              f"{'reset' if record['kept'] else 'searched'}")
    save_curves(arguments.work, draws)
    worse = [draw for draw, record in enumerate(draws) if max(record["inl_after"].values()) > max(record["inl_before"].values())]
    print(f"model: draws whose searched map is worse than the reset map: {len(worse)} {worse}")
    return {
        "inl_before_lsb": max(max(record["inl_before"].values()) for record in draws),
        "inl_lsb": max(max(record["inl_after"].values()) for record in draws),
        "sndr_range0_db": min(record["sndr"][0] for record in draws),
        "sndr_range1_db": min(record["sndr"][1] for record in draws),
        "estimate_error_lsb": max(record["estimate_error"] for record in draws),
        "worse_draws": float(len(worse)),
        "dither_error_lsb": dither_error,
        "shorted_error_lsb": shorted_error,
    }


def save_curves(work, draws):
    """INL curves and sine codes of every draw, for the datasheet's plots"""
    for draw, record in enumerate(draws):
        for range_pin in (0, 1):
            first, _ = RANGE_CODES[range_pin]
            with open(os.path.join(work, f"inl_draw{draw}_range{range_pin}.txt"), "w") as handle:
                handle.write(f"# draw {draw}, RANGE {range_pin}: code, INL before and after reassignment in LSB\n")
                for index, (before, after) in enumerate(zip(record["curves_before"][range_pin], record["curves_after"][range_pin])):
                    handle.write(f"{first + index} {before:.5f} {after:.5f}\n")
            with open(os.path.join(work, f"sine_draw{draw}_range{range_pin}.txt"), "w") as handle:
                handle.write(f"# draw {draw}, RANGE {range_pin}: codes of the coherent sine, {SINE_CYCLES} cycles in {SINE_POINTS} points\n")
                codes = record["sine"][range_pin * SINE_POINTS:(range_pin + 1) * SINE_POINTS]
                handle.write("\n".join(str(code) for code in codes) + "\n")
    with open(os.path.join(work, "draws.txt"), "w") as handle:
        handle.write("# draw inl_before_r0 inl_before_r1 inl_after_r0 inl_after_r1 sndr_r0_db sndr_r1_db\n")
        for draw, record in enumerate(draws):
            handle.write(f"{draw} {record['inl_before'][0]:.5f} {record['inl_before'][1]:.5f} {record['inl_after'][0]:.5f} "
                         f"{record['inl_after'][1]:.5f} {record['sndr'][0]:.3f} {record['sndr'][1]:.3f}\n")


def estimate_error(estimated, truth):
    """Rms error of the estimated weights, each side's mean error taken out"""
    errors = []
    for side in "PN":
        difference = numpy.array([weight for weight, _ in estimated[side]]) - numpy.array(truth[side])
        errors.extend(difference - difference.mean())
    return float(numpy.sqrt(numpy.mean(numpy.square(errors))))


if __name__ == "__main__":
    sys.exit(main())
