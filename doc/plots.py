#!/usr/bin/env python3
"""Datasheet curves of enkdoubler20, drawn from the folders of one sign-off run."""

import argparse
import csv
import importlib.util
import io
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enkdoubler20 import spectrum, waveform

_post_spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(_post_spec)
_post_spec.loader.exec_module(post)

BAND = (9.5e9, 10e9, 10.5e9)
F0 = 10e9
LOAD_OHMS = 100.0
CODES = 32
HARMONICS = 7
FLOOR_DBM = -120.0
PALETTE = 64

WIDTH_INCHES = 6.4
HEIGHT_INCHES = 4.0
DPI = 100
COLOURS = ("tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple")


class PlotError(Exception):
    pass


# run folder

class Run:
    def __init__(self, folder, limits_path):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise PlotError(f"{self.folder}: run folder not found")
        self.spec = self.folder / "spec"
        if not self.spec.is_dir():
            raise PlotError(f"{self.spec}: the run folder has no spec folder")
        self.report = read_report(self.folder / "report.json")
        self.limits = read_limits(limits_path)
        self.corners = self.limits["corners"]
        self.bounds = {(row, side): limit(self.limits, row, side)
                       for row, side in (("p2f0", "min"), ("quadrature_error", "max"), ("f0_suppression", "min"))}
        self.values = read_values(self.spec / "values.csv")

    def bench(self, bench, where):
        folder = self.spec / bench / where
        if not folder.is_dir():
            raise PlotError(f"{folder}: no {bench} folder for {where} in the run")
        return folder

    def sample_folders(self, bench, corner, row):
        return [self.bench(bench, f"{corner}_sample_{sample}") for sample in self.samples(row)]

    def samples(self, row):
        count = self.limits["samples"].get(row)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise PlotError(f"{self.limits['path']}: row {row} gives no sample count")
        return range(1, count + 1)

    def value(self, row, where):
        path = self.spec / "values.csv"
        if (row, where) not in self.values:
            raise PlotError(f"{path}: no {row} row at {where}")
        if self.values[row, where] is None:
            raise PlotError(f"{path}: the {row} row at {where} has no value")
        return self.values[row, where]

    def caption(self, folders):
        """What the figure was simulated on, and which run it comes from."""
        kinds = {netlist_kind(folder / "cells.spice") for folder in folders}
        if len(kinds) != 1:
            raise PlotError(f"{self.spec}: the folders of one figure ran on different netlists "
                            f"({' and '.join(sorted(kinds))})")
        report = self.report
        return f"{kinds.pop()}. Run {report['name']}, signoff {report['version']}, verdict {report['verdict']}"


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise PlotError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot read the {what} ({error})") from None


def read_report(path):
    try:
        report = json.loads(read_text(path, "report"))
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: the report is not JSON ({error})") from None
    if not isinstance(report, dict):
        raise PlotError(f"{path}: the report is not a JSON object")
    for key in ("name", "version", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise PlotError(f"{path}: the report has no {key}")
    return report


def read_limits(path):
    path = Path(path)
    try:
        limits = tomllib.loads(read_text(path, "limits file"))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: the limits file is not TOML ({error})") from None

    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise PlotError(f"{path}: no named corners")
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    return {
        "path": path,
        "corners": corners,
        "rows": rows,
        "samples": {name: row.get("samples") for name, row in rows.items()},
    }


def limit(limits, row, side):
    value = limits["rows"].get(row, {}).get(side)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlotError(f"{limits['path']}: row {row} has no {side} limit")
    return float(value)


def read_values(path):
    """Figures of values.csv by (row, where)."""
    lines = list(csv.reader(read_text(path, "values.csv").splitlines()))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise PlotError(f"{path}, line 1: expected the header {','.join(header)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields where the header names {len(header)}")
        row, where, value = fields[:3]
        if (row, where) in values:
            raise PlotError(f"{path}, line {number}: a second {row} row at {where}")

        # a row that has no figure yet has an empty value, which only matters when it is plotted
        if value == "":
            values[row, where] = None
            continue
        try:
            figure = float(value)
        except ValueError:
            raise PlotError(f"{path}, line {number}: {value!r} in {row} is not a number") from None
        if not np.isfinite(figure):
            raise PlotError(f"{path}, line {number}: {row} at {where} is {value}")
        values[row, where] = figure
    return values


def netlist_kind(path):
    """Which cells ran extracted and which as schematics, from the cell headers in signoff's cells.spice."""
    extracted, schematic = [], []
    for line in read_text(path, "cells file").splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip())
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if "core" not in extracted + schematic:
        raise PlotError(f"{path}: no core cell header, so the netlist is unknown")
    parts = []
    if extracted:
        parts.append(f"extracted {', '.join(extracted)}")
    if schematic:
        parts.append(f"schematic {', '.join(schematic)}")
    text = " with ".join(parts)
    return text[0].upper() + text[1:]


def read_model(path, corners):
    """Model curve by corner, as arrays of input frequency, 2f0 power and quadrature error."""
    lines = list(csv.reader(read_text(path, "model file").splitlines()))
    header = ["corner", "freq_ghz", "p2f0_dbm", "quad_err_deg"]
    if not lines or [field.strip() for field in lines[0]] != header:
        raise PlotError(f"{path}, line 1: expected the header {','.join(header)}")
    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}, line {number}: {len(fields)} fields where the header names {len(header)}")
        corner = fields[0].strip()
        if corner not in corners:
            raise PlotError(f"{path}, line {number}: corner {corner!r} is not one of {', '.join(corners)}")
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise PlotError(f"{path}, line {number}: a field is not a number") from None
        if not all(np.isfinite(numbers)):
            raise PlotError(f"{path}, line {number}: a field is not finite")
        points.setdefault(corner, []).append(numbers)
    if not points:
        raise PlotError(f"{path}: no model points")

    model = {}
    for corner, rows in points.items():
        table = np.array(sorted(rows))
        if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
            raise PlotError(f"{path}: corner {corner} needs two or more distinct frequencies for a line")
        model[corner] = table
    return model


# measurements

def band_figures(run):
    figures, folders = {}, []
    for corner in run.corners:
        folder = run.bench("band", corner)
        folders.append(folder)
        temp_c = post.run_temperature(folder, {})
        for f0 in BAND:
            data = waveform.read(folder / f"band_{round(f0 / 1e8)}.dat")
            figures[corner, f0] = post.large_signal(data, f0, temp_c)
    return figures, run.caption(folders)


def f0_trim_figures(run):
    figures, folders = {}, []
    for corner in run.corners:
        folders += run.sample_folders("trim", corner, "f0_suppression")
        for sample in run.samples("f0_suppression"):
            where = f"{corner} sample {sample}"
            figures[corner, sample] = (run.value("f0_before_trim", where), run.value("f0_suppression", where))
    return figures, run.caption(folders)


def trim_transfers(run):
    transfers, folders = {}, []
    for corner in run.corners:
        for sample, folder in zip(run.samples("trim_range"), run.sample_folders("dac", corner, "trim_range")):
            path = folder / "dac.dat"
            data = waveform.read(path, scale="code")
            codes = data["code"]
            if codes.size != CODES or np.any(np.abs(codes - np.arange(CODES)) > 0.01):
                raise PlotError(f"{path}: the sweep does not run over codes 0 to {CODES - 1}")
            transfers[corner, sample] = data["lo"] * 1e3
            folders.append(folder)
    return transfers, run.caption(folders)


def kick_responses(run):
    """The differential kick's watched signals, as post.py's kick() forms them."""
    responses, folders = {}, []
    for corner in run.corners:
        folder = run.bench("kick", corner)
        data = waveform.read(folder / "kick_dm.dat")
        current_p, current_n = post.rf_currents(data)
        responses[corner] = {
            "time": data["time"] * 1e9,
            "v(outp,outn)": (data["v(outp)"] - data["v(outn)"]) * 1e3,
            "v(lop,lon)": (data["v(xdut.lop)"] - data["v(xdut.lon)"]) * 1e3,
            "i_rf": (current_p - current_n) * 1e3,
        }
        folders.append(folder)
    return responses, run.caption(folders)


def output_spectrum(run):
    """Power into the load at each bin of the last CYCLES input cycles at tt."""
    folder = run.bench("top", "tt")
    data = waveform.read(folder / "top.dat")
    grid, samples = waveform.window(data["time"], data["v(outp)"] - data["v(outn)"], F0, post.CYCLES,
                                    points_per_cycle=256, source=data.source("v(outp)-v(outn)"))
    amplitudes = 2.0 * np.abs(np.fft.rfft(samples)) / samples.size
    frequencies = np.fft.rfftfreq(samples.size, grid[1] - grid[0])
    keep = (frequencies > 0) & (frequencies <= (HARMONICS + 0.5) * F0)
    power = 10.0 * np.log10(np.maximum(amplitudes[keep] ** 2 / (2.0 * LOAD_OHMS) / 1e-3, 10 ** (FLOOR_DBM / 10)))

    # the window holds whole input cycles, so harmonic n sits in bin n * CYCLES
    levels = {order: spectrum.dbm(amplitudes[order * post.CYCLES], LOAD_OHMS) for order in range(1, HARMONICS + 1)}
    return (frequencies[keep], power, levels), run.caption([folder])


def wake_responses(run):
    """Tail current, DAC reference current and DAC output difference after EN rises, each over its
    settled level, as post.py's power() reads them."""
    responses, folders = {}, []
    for corner in run.corners:
        folder = run.bench("power", corner)
        data = waveform.read(folder / "power.dat")
        time = data["time"]
        _, up = post.edges(time, data["v(en)"], data.source("v(en)"))
        late = time >= time[-1] - post.FINAL_SPAN
        difference = (data["v(xdut.xlo.ep)"] - data["v(xdut.lop)"]) - (data["v(xdut.xlo.en)"] - data["v(xdut.lon)"])
        signals = {"tail": data[post.POWER_CURRENTS["tail_p"]], "dac_reference": data[post.POWER_CURRENTS["dac_reference"]],
                   "dac_difference": difference}
        responses[corner] = {"time": (time - up) * 1e9}
        for name, values in signals.items():
            final = float(np.mean(values[late]))
            if final == 0:
                raise PlotError(f"{folder}: {name} settles at zero")
            responses[corner][name] = values / final
        folders.append(folder)
    return responses, run.caption(folders)


def check_png(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: layout picture not found (make layout-png draws it)")
    with open(path, "rb") as picture:
        if picture.read(8) != b"\x89PNG\r\n\x1a\n":
            raise PlotError(f"{path}: layout picture is not a PNG")


# drawing

def colour(index):
    return COLOURS[index % len(COLOURS)]


def figure(title, caption, rows=1, sharex=False):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH_INCHES, HEIGHT_INCHES), dpi=DPI, sharex=sharex)
    fig.suptitle(title, fontsize=11)
    fig.text(0.5, 0.01, caption, ha="center", va="bottom", fontsize=7, color="0.3")
    return fig, axes


def save(fig, out, name):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)

    # Quantize to a small palette, because the 30 antialiased lines of the trim transfer make an RGB file
    # of over 100 kB.
    picture = Image.open(buffer).convert("RGB").quantize(colors=PALETTE)
    path = out / name
    picture.save(path, optimize=True)
    return path


def draw_band(run, out, figures, caption, model):
    frequencies = np.array(BAND) / 1e9
    curves = (
        ("band_p2f0.png", "2f0 output power against input frequency", "p2_dbm", 1, "2f0 power into 100 ohm (dBm)",
         "p2f0", "min"),
        ("band_quadrature.png", "Quadrature error from the output DC term against input frequency", "quad_err_deg", 2,
         "quadrature error (deg)", "quadrature_error", "max"),
    )
    paths = []
    for name, title, key, column, label, row, side in curves:
        fig, axes = figure(title, caption)
        for index, corner in enumerate(run.corners):
            axes.plot(frequencies, [figures[corner, f0][key] for f0 in BAND], "o-", color=colour(index), label=corner)
            if model and corner in model:
                axes.plot(model[corner][:, 0], model[corner][:, column], "--", color=colour(index),
                          label=f"{corner} model")
        bound = run.bounds[row, side]
        axes.axhline(bound, color="black", linestyle=":", label=f"limit, {side} {bound:g}")
        axes.set_xlabel("input frequency (GHz)")
        axes.set_ylabel(label)
        axes.set_xticks(frequencies)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, ncols=2)
        paths.append(save(fig, out, name))
    return paths


def draw_f0_trim(run, out, figures, caption):
    fig, axes = figure("f0 below 2f0 before and after trim, every mismatch sample", caption)
    samples = np.array(run.samples("f0_suppression"))
    spread = 0.25 / max(len(run.corners) - 1, 1)
    for index, corner in enumerate(run.corners):
        places = samples + (index - (len(run.corners) - 1) / 2) * spread
        before = [figures[corner, sample][0] for sample in samples]
        after = [figures[corner, sample][1] for sample in samples]
        axes.vlines(places, before, after, color=colour(index), linewidth=0.8, alpha=0.6)
        axes.plot(places, before, "o", markerfacecolor="none", color=colour(index), label=f"{corner} before")
        axes.plot(places, after, "o", color=colour(index), label=f"{corner} after")
    bound = run.bounds["f0_suppression", "min"]
    axes.axhline(bound, color="black", linestyle=":", label=f"limit, min {bound:g}")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("f0 below 2f0 (dBc)")
    axes.set_xticks(samples)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncols=len(run.corners) + 1, loc="upper center")
    top = max(max(pair) for pair in figures.values())
    axes.set_ylim(min(bound, min(min(pair) for pair in figures.values())) - 3, top + 0.25 * (top - bound) + 3)
    return save(fig, out, "f0_trim.png")


def draw_trim_transfer(run, out, transfers, caption):
    fig, axes = figure("Trim transfer, every mismatch sample", caption)
    codes = np.arange(CODES)
    for index, corner in enumerate(run.corners):
        samples = [sample for (name, sample) in transfers if name == corner]
        for sample in samples:
            axes.plot(codes, transfers[corner, sample], color=colour(index), linewidth=0.8, alpha=0.7,
                      label=f"{corner}, {len(samples)} samples" if sample == samples[0] else None)
    axes.set_xlabel("trim code")
    axes.set_ylabel("V(LOP, LON), LO off (mV)")
    axes.set_xticks(range(0, CODES, 4))
    axes.set_xlim(0, CODES - 1)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    return save(fig, out, "trim_transfer.png")


def stacked(run, title, caption, responses, signals):
    """One row a signal against time, every corner in each row."""
    fig, axes = figure(title, caption, rows=len(signals), sharex=True)
    for row, (name, label) in zip(axes, signals):
        for index, corner in enumerate(run.corners):
            response = responses[corner]
            row.plot(response["time"], response[name], color=colour(index), linewidth=0.9, label=corner)
        row.set_ylabel(label, fontsize=8)
        row.tick_params(labelsize=8)
        row.grid(alpha=0.3)
    return fig, axes


def draw_kick(run, out, responses, caption):
    signals = (("v(outp,outn)", "V(OUTP, OUTN)\n(mV)"), ("v(lop,lon)", "V(LOP, LON)\n(mV)"), ("i_rf", "i_RF\n(mA)"))
    fig, axes = stacked(run, "Response to a 1 mA, 10 ps differential kick at the input, LO off", caption,
                        responses, signals)
    for row in axes:
        row.axvline(post.KICK_AT * 1e9, color="black", linestyle=":", linewidth=0.8)
    axes[0].legend(fontsize=7, ncols=len(run.corners), loc="upper right")
    axes[-1].set_xlabel("time (ns)")
    axes[-1].set_xlim(post.KICK_AT * 1e9 - 0.2, post.KICK_AT * 1e9 + 1.5)
    return save(fig, out, "kick.png")


def draw_spectrum(run, out, result, caption):
    frequencies, power, levels = result
    fig, axes = figure(f"Output spectrum at tt, {F0 / 1e9:g} GHz input at 0 dBm, code 16", caption)
    axes.vlines(frequencies / 1e9, FLOOR_DBM, power, color="tab:blue", linewidth=0.8, label="tt")
    for order, level in levels.items():
        name = "f0" if order == 1 else f"{order}f0"
        axes.plot(order * F0 / 1e9, level, "v", color="tab:red", markersize=5)
        axes.annotate(f"{name}\n{level:.1f}", (order * F0 / 1e9, level), textcoords="offset points",
                      xytext=(0, 6), ha="center", fontsize=7)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("power into 100 ohm differential (dBm)")
    axes.set_xlim(0, (HARMONICS + 0.5) * F0 / 1e9)
    axes.set_ylim(FLOOR_DBM, max(levels.values()) + 15)
    axes.set_xticks(np.arange(0, HARMONICS + 1) * F0 / 1e9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    return save(fig, out, "spectrum_tt.png")


def draw_wake(run, out, responses, caption):
    signals = (("tail", "RF tail\ncurrent"), ("dac_reference", "DAC reference\ncurrent"),
               ("dac_difference", "DAC output\ndifference"))
    fig, axes = stacked(run, "Wake-up after EN rises, code 31, LO off, each over its settled level", caption,
                        responses, signals)
    for row in axes:
        row.axhline(1.0, color="black", linestyle=":", linewidth=0.8)
        row.set_ylim(bottom=-0.1)
    axes[0].legend(fontsize=7, ncols=len(run.corners), loc="lower right")
    axes[-1].set_xlabel("time after EN rises (ns)")
    axes[-1].set_xlim(-50, 1000)
    return save(fig, out, "wake_up.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from one sign-off run.")
    parser.add_argument("run", help="run folder, such as build/signoff/enkdoubler20")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder for the PNG files")
    parser.add_argument("--model", help="CSV of corner,freq_ghz,p2f0_dbm,quad_err_deg to draw over the band curves")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "enkdoubler20.limits.toml"),
                        help="limits file that gives the corners, sample counts and limits")
    parser.add_argument("--layout", default=str(ROOT / "doc" / "img" / "core_layout.png"),
                        help="layout picture that must already exist")
    arguments = parser.parse_args(argv)

    # Everything is read and measured before anything is drawn, so a bad run leaves no partial set.
    try:
        check_png(arguments.layout)
        run = Run(arguments.run, arguments.limits)
        model = read_model(arguments.model, run.corners) if arguments.model else None
        band = band_figures(run)
        f0_trim = f0_trim_figures(run)
        transfers = trim_transfers(run)
        kicks = kick_responses(run)
        output = output_spectrum(run)
        wakes = wake_responses(run)

        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        paths = draw_band(run, out, *band, model)
        paths.append(draw_f0_trim(run, out, *f0_trim))
        paths.append(draw_trim_transfer(run, out, *transfers))
        paths.append(draw_kick(run, out, *kicks))
        paths.append(draw_spectrum(run, out, *output))
        paths.append(draw_wake(run, out, *wakes))
    except (PlotError, waveform.WaveformError, ValueError) as error:
        sys.exit(f"plots.py: {error}")
    for path in paths:
        print(path)


if __name__ == "__main__":
    main()
