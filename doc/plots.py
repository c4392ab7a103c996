"""Generates the datasheet's PNG plots in doc/ from a signoff build folder: the stage curves that
residue_dc measured at every corner, the INL that dc_sweep printed at tt and the model's spectrum
that model_spectrum wrote at ss."""

import argparse
import io
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

import dc_sweep
import forced
import spectrum
import stage

CORNERS = ("tt", "ss", "ss_hot", "ff")
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ss_hot": "tab:purple", "ff": "tab:red"}
BANK_NAMES = {"input": "input stage", "A": "bank A", "B": "bank B"}
NOMINAL_GAIN = 1.85
SIZE = (6.4, 4.2)          # inches, 640 x 420 pixels at DPI
DPI = 100
# no matplotlib version in the file, so the same inputs give the same PNG
METADATA = {"Software": "doc/plots.py"}
INL_LINE = re.compile(r"inl input ([+-]?\d+\.\d+) V: transistor ([+-]?\d+\.\d+) LSB, model ([+-]?\d+\.\d+) LSB")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SPECTRUM_HEADER = "bin,power_dbfs"
SPECTRUM_FIGURES = ("sndr_db", "sfdr_db", "enob")


class PlotError(RuntimeError):
    pass


def text_of(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not text (undecodable byte)") from None
    if not text:
        raise PlotError(f"{path}: empty")
    return text


# inputs

def read_stage_curves(runs):
    """Samples and fitted curves of each corner's residue_dc sweep, fitted as the bench fits them."""
    plan = forced.GAIN
    keys = list(plan.fits)
    result = {}
    for corner in CORNERS:
        path = runs / "spec" / "residue_dc" / corner / "sweep.csv"
        try:
            rows = stage.read_sweep(path, keys, plan.degrees)
            curves = stage.fit_curves(rows, keys, plan.degrees)
        except stage.SweepError as error:
            message = str(error)
            raise PlotError(message if message.startswith(str(path)) else f"{path}: {message}") from None
        samples = {key: np.array([(key[1] * stage.STEP - r_in, r_out) for bank, d, r_in, r_out in rows
                                  if (bank, d) == key]) for key in keys}
        result[corner] = (samples, curves)
    return result


def read_inl(runs):
    """(input, transistor INL, model INL) of every input of the typical DC sweep, by input."""
    path = runs / "spec" / "dc_sweep" / "tt" / "command.log"
    points = []
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        if not line.startswith("inl"):
            continue
        match = INL_LINE.fullmatch(line)
        if not match:
            raise PlotError(f"{path}:{number}: garbled INL line {line!r}")
        points.append(tuple(float(value) for value in match.groups()))
    points.sort()
    inputs = [x for x, _, _ in points]
    expected = sorted(dc_sweep.INPUTS)
    if len(inputs) != len(expected) or any(abs(x - e) > 1e-5 for x, e in zip(inputs, expected)):
        raise PlotError(f"{path}: INL lines for {len(inputs)} inputs, not the {len(expected)} inputs of the DC sweep")
    return np.array(points)


def read_figures(path, names):
    """Figures printed as `name = value` lines, each exactly once and finite."""
    found = {}
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise PlotError(f"{path}:{number}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: unreadable {name} {value!r}") from None
        if not math.isfinite(found[name]):
            raise PlotError(f"{path}:{number}: {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no line for " + ", ".join(missing))
    return found


def read_spectrum(runs):
    """Power of bins 1 to N/2 - 1 of the model's ss record, and its SNDR, SFDR and ENOB."""
    folder = runs / "spec" / "model_spectrum" / "ss"
    path = folder / "spectrum.csv"
    text = text_of(path)
    lines = text.splitlines()
    if not text.endswith("\n"):
        raise PlotError(f"{path}:{len(lines)}: last line incomplete (file truncated?)")
    if lines[0] != SPECTRUM_HEADER:
        raise PlotError(f"{path}:1: header must be {SPECTRUM_HEADER}")
    bins = spectrum.SAMPLES // 2 - 1
    if len(lines) - 1 != bins:
        raise PlotError(f"{path}: {len(lines) - 1} rows, expected one for each bin 1 to {bins}")
    power = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 2 or int(fields[0]) != number - 1:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise PlotError(f"{path}:{number}: expected bin {number - 1} and its power, got {line!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: power is {fields[1]}")
        power.append(value)
    return np.array(power), read_figures(folder / "command.log", SPECTRUM_FIGURES)


# plots

def save(figure, path):
    """The figure as a PNG of 256 colours, a third of the size of matplotlib's RGBA file."""
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(256)
    information = PngImagePlugin.PngInfo()
    for key, value in METADATA.items():
        information.add_text(key, value)
    image.save(path, optimize=True, pnginfo=information)


def draw_stage_curves(data, path):
    keys = list(forced.GAIN.fits)
    figure, axes = plt.subplots(2, len(keys), sharex="col", sharey="row", figsize=SIZE, dpi=DPI,
                                gridspec_kw={"height_ratios": (3, 2)})
    axes = axes.reshape(2, len(keys))
    for column, key in enumerate(keys):
        top, bottom = axes[:, column]
        for corner in CORNERS:
            samples, curves = data[corner]
            curve = curves[key]
            u = np.linspace(curve.u_low, curve.u_high, 50)
            points = samples[key]
            colour = COLOURS[corner]
            top.plot(points[:, 0], points[:, 1], "o", markersize=3, color=colour)
            top.plot(u, curve(u), "-", linewidth=1, color=colour,
                     label=f"{corner}, gain {stage.small_signal_gain(curve):.3f}")
            # departure from a straight stage of the nominal gain shows the corners apart
            bottom.plot(points[:, 0], 1e3 * (points[:, 1] + NOMINAL_GAIN * points[:, 0]), "o", markersize=3,
                        color=colour)
            bottom.plot(u, 1e3 * (curve(u) + NOMINAL_GAIN * u), "-", linewidth=1, color=colour)
        top.set_title(f"{BANK_NAMES[key[0]]}, d = {key[1]:+d}" if key[1] else f"{BANK_NAMES[key[0]]}, d = 0",
                      fontsize=9)
        top.legend(fontsize=6.5, loc="upper right")
        bottom.set_xlabel("u = d·0.2 V − r_in (V)", fontsize=8)
        for ax in (top, bottom):
            ax.grid(alpha=0.3)
            ax.tick_params(labelsize=7)
    axes[0, 0].set_ylabel("r_out (V)", fontsize=8)
    axes[1, 0].set_ylabel(f"r_out + {NOMINAL_GAIN}·u (mV)", fontsize=8)
    figure.suptitle("Stage curves of residue_dc: samples and fitted curves", fontsize=10)
    figure.tight_layout(pad=0.5)
    save(figure, path)


def draw_inl(points, path):
    figure, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    x, transistor, model = points.T
    ax.axhline(0, color="black", linewidth=0.6)
    ax.plot(x, transistor, "o-", markersize=4, linewidth=1, color="tab:blue",
            label=f"transistors, largest {np.max(np.abs(transistor)):.2f} LSB")
    ax.plot(x, model, "s--", markersize=3, linewidth=1, color="tab:orange",
            label=f"model, largest {np.max(np.abs(model)):.2f} LSB")
    ax.set_xlabel("differential input (V)")
    ax.set_ylabel("INL (LSB)")
    ax.set_title(f"INL at tt on the {len(x)} inputs of dc_sweep", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def draw_spectrum(data, path):
    power, figures = data
    frequency = np.arange(1, len(power) + 1) * spectrum.SAMPLE_RATE / spectrum.SAMPLES / 1e3
    figure, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.plot(frequency, power, linewidth=0.6, color="tab:blue")
    ax.text(0.98, 0.96, f"SNDR {figures['sndr_db']:.1f} dB\nSFDR {figures['sfdr_db']:.1f} dB\n"
            f"ENOB {figures['enob']:.2f} bits", transform=ax.transAxes, ha="right", va="top",
            fontsize=9, bbox={"facecolor": "white", "edgecolor": "0.6"})
    ax.set_xlim(0, spectrum.SAMPLE_RATE / 2e3)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_title(f"Model output spectrum at ss, {spectrum.SAMPLES}-point FFT (model_spectrum)", fontsize=10)
    ax.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


PLOTS = {
    "stage_curves": (read_stage_curves, draw_stage_curves),
    "dc_sweep_inl": (read_inl, draw_inl),
    "model_spectrum": (read_spectrum, draw_spectrum),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from a signoff build folder.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "apura",
                        help="signoff build folder of the apura configuration")
    parser.add_argument("--only", choices=list(PLOTS), help="make this plot alone")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    names = [args.only] if args.only else list(PLOTS)

    # every input is read and checked before any PNG is written
    data = {name: PLOTS[name][0](args.runs) for name in names}
    for name in names:
        path = args.out / f"{name}.png"
        PLOTS[name][1](data[name], path)
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
