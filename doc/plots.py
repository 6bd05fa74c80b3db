"""Datasheet plots of andante"""

# Generates doc/plot_inl.png, doc/plot_spectrum.png and doc/plot_corners.png from the folders
# of a model bench run and of sign-off runs (make plots). Each plot names its run in a note
# at its foot, which the caller gives.

import argparse
import glob
import os
import re
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

CORNERS = ["ss_cold", "tt", "ff_hot"]


class PlotError(Exception):
    pass


def read_columns(path):
    if not os.path.isfile(path):
        raise PlotError(f"no file {path}")
    rows = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    if not rows:
        raise PlotError(f"{path} holds no data")
    return numpy.array(rows, dtype=float)


def worst_draw(model):
    """Draw with the largest INL after reassignment, either range"""
    table = read_columns(os.path.join(model, "draws.txt"))
    return int(table[numpy.argmax(numpy.maximum(table[:, 3], table[:, 4])), 0])


def plot_inl(model, note, output):
    draw = worst_draw(model)
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5), sharey=True)
    for range_pin, axis in zip((0, 1), axes):
        table = read_columns(os.path.join(model, f"inl_draw{draw}_range{range_pin}.txt"))
        axis.plot(table[:, 0], table[:, 1], lw=0.8, label="reset map")
        axis.plot(table[:, 0], table[:, 2], lw=0.8, label="searched map")
        axis.set_ylabel("INL (LSB)")
        axis.set_title(f"RANGE {range_pin}, draw {draw} of 20 (the worst after reassignment)", fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("code")
    axes[0].legend(fontsize=8)
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)


def plot_spectrum(model, note, output):
    figure, axes = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    for range_pin, axis in zip((0, 1), axes):
        table = read_columns(os.path.join(model, "draws.txt"))
        draw = int(table[numpy.argmin(table[:, 5 + range_pin]), 0])
        codes = read_columns(os.path.join(model, f"sine_draw{draw}_range{range_pin}.txt"))[:, 0]
        spectrum = numpy.abs(numpy.fft.rfft(codes - codes.mean())) ** 2
        spectrum_db = 10 * numpy.log10(spectrum / spectrum.max() + 1e-30)
        frequency = numpy.arange(len(spectrum)) / len(codes) * 1000.0
        axis.plot(frequency, spectrum_db, lw=0.6)
        axis.set_ylim(-130, 5)
        axis.set_ylabel("dB of the signal")
        axis.set_title(f"RANGE {range_pin}, {len(codes)} points at 1 MS/s, -0.5 dBFS, draw {draw} (worst SNDR)", fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("frequency (kHz)")
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=100)


def figure_of(log, name):
    if not os.path.isfile(log):
        raise PlotError(f"no log {log}")
    found = re.findall(rf"^{name}\s*=\s*([-0-9.eE+]+)", open(log).read(), re.M)
    if not found:
        raise PlotError(f"{log} prints no {name}")
    return float(found[-1])


def plot_corners(signoff, power, note, output):
    times = [figure_of(os.path.join(signoff, "spec", "dc", corner, "post.log"), "conversion_ns") for corner in CORNERS]
    powers = []
    for corner in CORNERS:
        logs = glob.glob(os.path.join(signoff if corner == "tt" else power, "spec", "power", corner, "command.log"))
        if not logs:
            raise PlotError(f"no power run at {corner}")
        # a run that stopped before its figure is drawn as not measured, never as zero
        try:
            powers.append(figure_of(logs[0], "total_uw"))
        except PlotError:
            print(f"plots: the power run at {corner} printed no total_uw; drawn as not measured")
            powers.append(None)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7, 3))
    left.bar(CORNERS, times, color="tab:blue")
    left.axhline(700, color="tab:red", lw=1)
    left.set_ylabel("sample edge to DONE (ns)")
    left.set_title("conversion time, worst of 17 (limit 700 ns)", fontsize=9)
    right.bar(CORNERS, [value or 0.0 for value in powers], color="tab:green")
    right.axhline(600, color="tab:red", lw=1)
    right.set_ylabel("VDD and reference (uW)")
    right.set_title("power at 1 MS/s (limit 600 uW at tt)", fontsize=9)
    for axis, values in ((left, times), (right, powers)):
        for index, value in enumerate(values):
            if value is None:
                axis.text(index, 10, "not\nmeasured", ha="center", va="bottom", fontsize=8)
            else:
                axis.text(index, value, f"{value:.0f}", ha="center", va="bottom", fontsize=8)
    figure.text(0.01, 0.005, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(output, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="work folder of a model bench run")
    parser.add_argument("--model-note", required=True, help="the run that made the model folder")
    parser.add_argument("--signoff", required=True, help="folder of a whole sign-off run of signoff/adc.toml")
    parser.add_argument("--power", required=True, help="folder of the power bench's runs at ss_cold and ff_hot")
    parser.add_argument("--corners-note", required=True, help="the runs that made the sign-off and power folders")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    try:
        plot_inl(arguments.model, f"Generated by doc/plots.py. Model: {arguments.model_note}",
                 os.path.join(arguments.out, "plot_inl.png"))
        plot_spectrum(arguments.model, f"Generated by doc/plots.py. Model: {arguments.model_note}",
                      os.path.join(arguments.out, "plot_spectrum.png"))
        plot_corners(arguments.signoff, arguments.power,
                     f"Generated by doc/plots.py. Transistors with the extracted array: {arguments.corners_note}",
                     os.path.join(arguments.out, "plot_corners.png"))
    except PlotError as error:
        print(f"plots: {error}")
        return 1
    print("plots: wrote plot_inl.png, plot_spectrum.png and plot_corners.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
