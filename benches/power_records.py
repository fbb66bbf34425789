#!/usr/bin/env python3
"""Power-down records too long for CI, on the extracted core with the schematic blocks, into doc/power-down.md."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import traceback
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from enkdoubler20 import session, settle, spectrum, trim, waveform  # noqa: E402

CONFIG = "signoff/enkdoubler20.toml"
OUT = Path("build/power-records")
REPORT = ROOT / "doc" / "power-down.md"
COMMAND = "make power-records"
SCRIPT = "python3 benches/power_records.py"
CORNERS = ("tt", "slow_cold", "fast_hot")
SAMPLES = (1, 2)
NETLIST_NOTE = "extracted core with the schematic bias, level shifter and buffer"

F0 = 10e9
AIN = 0.4472
LO_STEP = 4e-12
OFF_STEP = 0.5e-9
SLOW_STEP = 2e-9
EDGE = 1e-9
OFF_LIMIT_UA = 10.0
BAND = 0.01
LEAKAGE = 1e-3
AVERAGE_SPAN = 100e-9
GUARD = 10e-9

# LO-on off current: a short on phase from the operating point, then EN low for 1 us, read as
# the average over whole LO cycles ending at each time after EN starts to fall
LO_DOWN = 5e-9
LO_OFF_SPAN = 1000e-9
LO_TIMES = (10e-9, 30e-9, 100e-9, 300e-9, 1000e-9)
LO_AVERAGE_CYCLES = 20
LO_ON_STOP = 10e-9
LO_ON_FROM = 2e-9

# mid-run power-down: two before-windows, EN low for 300 ns, one window at the corner's wake-up
WINDOW_CYCLES = 10
BEFORE_ENDS = (5e-9, 6e-9)
MID_OFF = 300e-9
WAKE_ROUNDING = 50e-9
P2_LIMIT_DB = 1.0
F1_LIMIT_DBC = 35.0
ALONG_LIMIT_STEPS = 0.1
AXIS_CODES = (16, 24)

# LO-off EN stimuli
SLOW_EDGE = 1e-6
SLOW_START = 0.1e-6
SLOW_LOW = 3e-6
SLOW_AFTER = 3e-6
GLITCH = 3e-9
GLITCH_EDGE = 0.5e-9
GLITCH_AT = 0.1e-6
GLITCH_OFF_AT = 3.1e-6
GLITCH_AFTER = 3e-6
MID_LEVEL_AT = 3.1e-6
MID_LEVEL_HOLD = 2e-6
RAMP = 1e-6
EN_LATE = 1e-6
START_AFTER = 4e-6

# two runs at one step agree on a peak to a few mV, so a junction counts as further forward only
# beyond this margin
JUNCTION_MARGIN = 0.01
JUNCTIONS = {
    "RF pair": (("xdut.xpr", "xdut.bp", "xdut.emp"), ("xdut.xnr", "xdut.bn", "xdut.emn")),
    "quad": (("xdut.tkp", "xdut.lop", "xdut.xpq"), ("xdut.tkn", "xdut.lon", "xdut.xpq"),
             ("xdut.tkp", "xdut.lon", "xdut.xnq"), ("xdut.tkn", "xdut.lop", "xdut.xnq")),
    "level shifter followers": (("vcc", "xdut.xlo.bp", "xdut.xlo.ep"), ("vcc", "xdut.xlo.bn", "xdut.xlo.en")),
    "tank centre": (("vcc", "xdut.tcb", "xdut.tc"),),
    "buffer collector followers": (("vcc", "xdut.xbuf.cbb", "xdut.xbuf.cb"),),
    "buffer": (("xdut.xbuf.cb", "xdut.tkp", "outp"), ("xdut.xbuf.cb", "xdut.tkn", "outn")),
    "VBRF follower": (("xdut.xbias.cb", "xdut.xbias.va", "xdut.vbrf"),),
}
SUPPLY = ("i(vcc)", "i(viref)")
TAIL = "i(l.xdut.xlep.lcoil)"
SCHMITT = "v(xdut.xbias.off)"
START_SIGNALS = {"tail": TAIL, "VBRF": "v(xdut.vbrf)", "DAC reference": "@n.xdut.xbias.xmpic.nsg13_hv_pmos[ids]"}
LOFF_PROBES = ("v(en)", *SUPPLY, TAIL, SCHMITT)

READING = re.compile(r"^\* sar_(\d+): .*f0 ([+-][\d.]+)([+-][\d.]+)j mV")
OFF_LINE = re.compile(r"^\* EN low: (\S+) uA from VCC, (\S+) uA into IREF")
NPN = re.compile(r"^(x\S*\s.*\bnpn13g2\b.*?)\s*$", re.I)


class RecordError(Exception):
    pass


def relative(path):
    return str(path).replace(f"{ROOT}/", "")


# netlists that signoff wrote

def corner_header(folder):
    """Corner, seed and supply lines of a signoff run folder: its header.spice, or a deck bench's lines before its cells."""
    folder = ROOT / folder
    if (folder / "header.spice").is_file():
        return (folder / "header.spice").read_text()
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{relative(folder)} holds neither header.spice nor run.sp")
    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise RecordError(f"{relative(deck)} does not include cells.spice")
    return "\n".join(lines[:lines.index(".include cells.spice")]) + "\n"


def header_value(header, name):
    """The corner's temp or vdd as its header sets it."""
    pattern = r"^\.temp\s+(\S+)" if name == "temp" else rf"^\.param\s+{name}\s*=\s*(\S+)"
    found = re.findall(pattern, header, re.M | re.I)
    if len(found) != 1:
        raise RecordError(f"the corner header sets {name} {len(found)} times, not once")
    return float(found[0])


def spice_init(folder):
    """The start-up file that loads the kit's compiled models, from the signoff run above folder."""
    for parent in (ROOT / folder).parents:
        if (parent / "spice" / ".spiceinit").is_file():
            return parent / "spice" / ".spiceinit"
    raise RecordError(f"no spice/.spiceinit above {relative(folder)}")


def source_with(lines):
    """benches/source.inc with the named instances' lines replaced, one line each."""
    text = (ROOT / "benches" / "source.inc").read_text().splitlines()
    for name, line in lines.items():
        found = [index for index, old in enumerate(text) if old.split()[:1] == [name]]
        if len(found) != 1:
            raise RecordError(f"benches/source.inc has {len(found)} lines for {name}, not one")
        text[found[0]] = line
    return "\n".join(text) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def code_bits(code):
    return " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(5))


@dataclass
class Deck:
    title: str
    source: Path
    probes: tuple
    stop: float
    step: float
    ain: float = 0.0
    code: int = 31
    params: str = ""
    lines: dict = field(default_factory=dict)
    # the code pins through their 2 kohm from VCC itself, rather than from sources at the corner's supply
    codes_on_vcc: bool = False

    def text(self, name):
        header = corner_header(self.source)
        cells = ROOT / self.source / "cells.spice"
        if not cells.is_file():
            raise RecordError(f"{relative(cells)} is missing")
        source = source_with(self.lines) if self.lines else f".include {ROOT}/benches/source.inc\n"
        probes = " ".join(self.probes)
        if self.codes_on_vcc:
            codes = "".join(f"vt{bit} t{bit}s vcc 0\nrt{bit} t{bit}s t{bit} 2k\n" for bit in range(5))
        else:
            codes = f".include {ROOT}/benches/code.inc\n"
        return (f"enkdoubler20 power-down record: {self.title}\n{header}.include {cells}\n"
                f".include {ROOT}/spice/enkdoubler20.spice\n.include {ROOT}/spice/inductor.spice\n"
                f".param fin={F0:g} ain={self.ain:g} supkick=0\n.param {code_bits(self.code)}\n"
                f"{source}{codes}{self.params}\n"
                f".control\nset wr_singlescale\nset wr_vecnames\nsave {probes}\n"
                f"tran {self.step:g} {self.stop:.9g} 0 {self.step:g}\nwrdata {name}.dat {probes}\n.endc\n.end\n")


def log_errors(text):
    return [line.strip() for line in text.splitlines() if session.ERRORS.search(line)]


def kept(place, name, text):
    """Whether a finished run of exactly this deck is already in place."""
    deck = place / f"{name}.sp"
    return (deck.is_file() and deck.read_text() == text and (place / f"{name}.log").is_file()
            and (place / f"{name}.dat").is_file())


def simulate(folder, name, deck, reuse=False):
    """Write the deck into its own folder, run ngspice there and read the record back."""
    place = ROOT / folder
    text = deck.text(name)
    where = relative(place / f"{name}.log")
    if not (reuse and kept(place, name, text)):
        place.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(spice_init(deck.source), place / ".spiceinit")
        (place / f"{name}.sp").write_text(text)
        (place / f"{name}.dat").unlink(missing_ok=True)
        with open(place / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise RecordError(f"ngspice exited with status {done.returncode}, see {where}")
    bad = log_errors((place / f"{name}.log").read_text(errors="replace"))
    if bad:
        raise RecordError(f"ngspice reported {bad[0]!r}, see {where}")
    try:
        data = waveform.read(place / f"{name}.dat")
    except waveform.WaveformError as error:
        raise RecordError(relative(error)) from None
    if data["time"][-1] < deck.stop * (1 - 1e-9):
        raise RecordError(f"{relative(data.path)} ends at {data['time'][-1]:.4g} s, before {deck.stop:.4g} s")
    return data


# reading records

def supply_ua(data, begin, end):
    """Current into VCC and the IREF pin, time-averaged, in uA."""
    vcc = settle.time_average(data["time"], data["i(vcc)"], begin, end, data.source("i(vcc)"))
    iref = settle.time_average(data["time"], data["i(viref)"], begin, end, data.source("i(viref)"))
    return (iref - vcc) * 1e6


def supply_trace(data):
    return data["i(viref)"] - data["i(vcc)"]


def largest(values, inside):
    if not np.any(inside):
        raise RecordError("EN never lies between 0.3 and 0.7 of VCC on one of its edges")
    return float(np.max(values[inside]))


def count_between(times, begin, end):
    return int(np.count_nonzero((times >= begin) & (times < end)))


def junction_peaks(data, begin, end):
    """Largest forward base-collector and base-emitter voltage of each npn13G2 group over begin to end."""
    inside = (data["time"] >= begin) & (data["time"] <= end)
    peaks = {}
    for group, devices in JUNCTIONS.items():
        vbc = max(float(np.max(data[f"v({base})"][inside] - data[f"v({collector})"][inside]))
                  for collector, base, _ in devices)
        vbe = max(float(np.max(data[f"v({base})"][inside] - data[f"v({emitter})"][inside]))
                  for _, base, emitter in devices)
        peaks[group] = (vbc, vbe)
    return peaks


def junction_probes():
    nodes = sorted({node for devices in JUNCTIONS.values() for device in devices for node in device})
    return tuple(f"v({node})" for node in nodes)


def printed(text, names):
    """Figures printed as 'name = value' lines; a name printed more or less than once is left out."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) == 1:
            try:
                found[name] = float(values[0])
            except ValueError:
                pass
    return found


def power_figures(post_text):
    """Off current and wake-up that the power bench's post printed, as far as it got."""
    figures = printed(post_text, ("off_ua", "wake_ns", "off_supply_ua", "off_iref_ua"))
    if "off_ua" not in figures:
        lines = [match for line in post_text.splitlines() if (match := OFF_LINE.match(line))]
        if len(lines) == 1:
            try:
                figures["off_ua"] = float(lines[0].group(1)) + float(lines[0].group(2))
            except ValueError:
                pass
    errors = [line.strip() for line in post_text.splitlines() if line.startswith("post.py")]
    if errors:
        figures["error"] = errors[0]
    return figures


def nan_count(text):
    return text.count("received NaN")


def rounded_wake(wake_ns):
    return math.ceil(round(wake_ns / (WAKE_ROUNDING * 1e9), 9)) * WAKE_ROUNDING


def trim_figures(log_text, where):
    """Held code and the search's own f0 readings at codes 16 and 24, in V."""
    codes = re.findall(r"^code = (\S+)\s*$", log_text, re.M)
    if len(codes) != 1:
        raise RecordError(f"{where} prints the code {len(codes)} times, not once")
    try:
        code = int(float(codes[0]))
    except ValueError:
        raise RecordError(f"{where}: code = {codes[0]} is not a number") from None
    if not 0 <= code < trim.CODES:
        raise RecordError(f"{where}: code {code} is not a trim code")
    readings = {}
    for line in log_text.splitlines():
        match = READING.match(line)
        if match and int(match.group(1)) in AXIS_CODES:
            readings[int(match.group(1))] = complex(float(match.group(2)), float(match.group(3))) * 1e-3
    missing = [number for number in AXIS_CODES if number not in readings]
    if missing:
        raise RecordError(f"{where} prints no search reading at code {missing[0]}")
    axis = readings[AXIS_CODES[1]] - readings[AXIS_CODES[0]]
    if axis == 0:
        raise RecordError(f"{where}: codes {AXIS_CODES} read the same f0")
    held = printed(log_text, ("f1_dbc",))
    return {"code": code, "axis": axis, "step": abs(axis) / (AXIS_CODES[1] - AXIS_CODES[0]),
            "held_dbc": held.get("f1_dbc")}


def with_selft_off(text):
    """Netlist text with selft=0 on every npn13G2 instance, and how many there are."""
    lines = text.splitlines()
    count = 0
    for index, line in enumerate(lines):
        match = NPN.match(line)
        if match and not line.lstrip().startswith("*"):
            lines[index] = match.group(1) + " selft=0"
            count += 1
    return "\n".join(lines) + "\n", count


def window_figures(data, end, axis):
    """2f0 power, f0 under 2f0 and f0 along the trim axis over the WINDOW_CYCLES ending at end."""
    phasors = spectrum.harmonics(data["time"], data["v(outp)"] - data["v(outn)"], F0, WINDOW_CYCLES, orders=(1, 2),
                                 end=end, source=data.source("v(outp)-v(outn)"))
    return {"p2_dbm": spectrum.dbm(phasors[2]), "f1_dbc": spectrum.suppression_db(phasors[1], phasors[2]),
            "along": trim.trim_axis_component(phasors[1], axis), "f0": phasors[1]}


# the records, one function a run

class Records:
    def __init__(self, jobs=6, reuse=False, skip_mid_run=False):
        self.jobs = jobs
        self.reuse = reuse
        self.skip_mid_run = skip_mid_run
        self.results = {}
        self.commands = []
        self.statuses = {}

    def result(self, key):
        value = self.results.get(key)
        if value is None:
            raise RecordError(f"{key} did not finish")
        if isinstance(value, Exception):
            raise RecordError(f"{key} failed: {value}")
        return value

    # signoff runs

    def signoff(self, name, arguments):
        folder = OUT / name
        command = ["signoff", "sim", CONFIG, *arguments, "--out", str(folder)]
        self.commands.append(command)
        log = folder.parent / f"{folder.name}.log"
        if self.reuse and (ROOT / log).is_file():
            return folder
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        with open(ROOT / log, "w") as output:
            done = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        self.statuses[" ".join(command)] = (done.returncode, log)
        return folder

    def power(self):
        folder = self.signoff("power", ["power", "--corner", ",".join(CORNERS), "-j", str(len(CORNERS))])
        figures = {}
        for corner in CORNERS:
            run = folder / "spec" / "power" / corner
            try:
                post = (ROOT / run / "post.log").read_text(errors="replace")
            except OSError:
                post = ""
            log = ROOT / run / "run.log"
            figures[corner] = dict(power_figures(post), run=run,
                                   nan=nan_count(log.read_text(errors="replace")) if log.is_file() else None)
            if "error" not in figures[corner] and "wake_ns" not in figures[corner]:
                figures[corner]["error"] = f"no power figures in {relative(run / 'post.log')}"
            if not (ROOT / run / "cells.spice").is_file():
                figures[corner]["error"] = f"{relative(run)} holds no netlist"
        return figures

    def trim(self, corner):
        folder = self.signoff(f"trim/{corner}", ["trim", "--corner", corner, "--samples", str(len(SAMPLES)),
                                                 "-j", str(len(SAMPLES))])
        found = {}
        for sample in SAMPLES:
            run = folder / "spec" / "trim" / f"{corner}_sample_{sample}"
            log = ROOT / run / "command.log"
            try:
                found[sample] = dict(trim_figures(log.read_text(errors="replace"), relative(log)), run=run)
            except (OSError, RecordError) as error:
                found[sample] = RecordError(str(error))
        return found

    def power_run(self, corner):
        figures = self.result("power")[corner]
        run = figures["run"]
        if not (ROOT / run / "cells.spice").is_file():
            raise RecordError(f"the CI power bench left no netlist in {relative(run)}")
        return run

    # record 1

    def lo_off(self, corner):
        source = self.power_run(corner)
        folder = OUT / "lo-on" / corner / "off"
        stop = LO_DOWN + LO_OFF_SPAN
        deck = Deck(f"EN low after {LO_DOWN * 1e9:g} ns, 0 dBm at 10 GHz, {corner}", source,
                    ("v(en)", *SUPPLY, *junction_probes()), stop, LO_STEP, ain=AIN,
                    params=f".param tdown={LO_DOWN:g} tup=2 edge={EDGE:g}")
        data = simulate(folder, "off", deck, self.reuse)
        currents = {}
        for after in LO_TIMES:
            end = LO_DOWN + after
            currents[after] = supply_ua(data, end - LO_AVERAGE_CYCLES / F0, end)
        return {"run": folder, "currents": currents, "peaks": junction_peaks(data, LO_DOWN + EDGE, stop)}

    def lo_on(self, corner):
        source = self.power_run(corner)
        folder = OUT / "lo-on" / corner / "on"
        deck = Deck(f"EN high, 0 dBm at 10 GHz, {corner}", source, junction_probes(), LO_ON_STOP, LO_STEP, ain=AIN)
        data = simulate(folder, "on", deck, self.reuse)
        return {"run": folder, "peaks": junction_peaks(data, LO_ON_FROM, LO_ON_STOP)}

    # record 2

    def mid_run(self, corner, sample):
        power = self.result("power")[corner]
        if "wake_ns" not in power:
            raise RecordError(f"the CI power bench gave no wake-up at {corner} ({power.get('error', 'not printed')})")
        held = self.result(f"trim {corner}")[sample]
        if isinstance(held, Exception):
            raise held
        wake = rounded_wake(power["wake_ns"])
        down = BEFORE_ENDS[-1]
        up = down + EDGE + MID_OFF
        start = up + EDGE / 2 + wake
        stop = start + WINDOW_CYCLES / F0
        folder = OUT / "mid-run" / f"{corner}_sample_{sample}"
        deck = Deck(f"code {held['code']}, EN low for {MID_OFF * 1e9:g} ns at {down * 1e9:g} ns, {corner} sample {sample}",
                    held["run"], ("v(outp)", "v(outn)", "v(en)"), stop, LO_STEP, ain=AIN, code=held["code"],
                    params=f".param tdown={down:g} tup={up:g} edge={EDGE:g}")
        data = simulate(folder, "mid_run", deck, self.reuse)
        windows = [window_figures(data, end, held["axis"]) for end in BEFORE_ENDS]
        after = window_figures(data, stop, held["axis"])
        return {"run": folder, "trim": held, "wake": wake, "start": start, "first": windows[0], "before": windows[1],
                "after": after}

    # record 3

    def slow_edges(self, corner):
        source = self.power_run(corner)
        vdd = header_value(corner_header(source), "vdd")
        fall, rise = SLOW_START, SLOW_START + SLOW_EDGE + SLOW_LOW
        stop = rise + SLOW_EDGE + SLOW_AFTER
        folder = OUT / "slow-edges" / corner
        en = pwl([(0, vdd), (fall, vdd), (fall + SLOW_EDGE, 0), (rise, 0), (rise + SLOW_EDGE, vdd)])
        deck = Deck(f"EN falling and rising over {SLOW_EDGE * 1e6:g} us, LO off, {corner}", source, LOFF_PROBES,
                    stop, OFF_STEP, lines={"ven": f"ven en 0 {en}"})
        data = simulate(folder, "slow_edges", deck, self.reuse)
        time = data["time"]
        stop = float(time[-1])
        flips = settle.crossings(time, data[SCHMITT], vdd / 2)
        en = data["v(en)"]
        middle = (en >= 0.3 * vdd) & (en <= 0.7 * vdd)
        current = supply_trace(data)
        on = settle.time_average(time, data[TAIL], fall - AVERAGE_SPAN, fall - GUARD, data.source(TAIL))
        low = settle.time_average(time, data[TAIL], rise - GUARD - AVERAGE_SPAN, rise - GUARD, data.source(TAIL))
        final = settle.time_average(time, data[TAIL], stop - AVERAGE_SPAN, stop, data.source(TAIL))
        return {"run": folder, "vdd": vdd,
                "flips": (count_between(flips, 0, rise), count_between(flips, rise, stop + 1)),
                "peak_ma": (largest(current, middle & (time < rise)) * 1e3, largest(current, middle & (time >= rise)) * 1e3),
                "tail_on": on, "tail_low": low, "tail_final": final,
                "tail_entry": settle.band_exit(time, data[TAIL], rise + SLOW_EDGE, on, BAND * abs(on))}

    # record 4

    def glitch(self, corner, start_on):
        source = self.power_run(corner)
        vdd = header_value(corner_header(source), "vdd")
        at = GLITCH_AT if start_on else GLITCH_OFF_AT
        stop = at + GLITCH + GLITCH_EDGE + GLITCH_AFTER
        pulse = [(at, vdd), (at + GLITCH_EDGE, 0), (at + GLITCH, 0), (at + GLITCH + GLITCH_EDGE, vdd)]
        if start_on:
            points = [(0, vdd), *pulse]
        else:
            points = [(0, vdd), (GLITCH_AT, vdd), (GLITCH_AT + EDGE, 0),
                      *[(time, vdd - level) for time, level in pulse]]
        name = "from_on" if start_on else "from_off"
        folder = OUT / "glitch" / corner / name
        kind = "low-going, from the on state" if start_on else "high-going, from the off state"
        deck = Deck(f"{GLITCH * 1e9:g} ns EN glitch, {kind}, LO off, {corner}", source, LOFF_PROBES, stop, OFF_STEP,
                    lines={"ven": f"ven en 0 {pwl(points)}"})
        data = simulate(folder, name, deck, self.reuse)
        time = data["time"]
        stop = float(time[-1])
        flips = settle.crossings(time, data[SCHMITT], vdd / 2)
        figures = {"run": folder, "vdd": vdd, "flips": count_between(flips, at, stop + 1)}
        if start_on:
            on = settle.time_average(time, data[TAIL], at - AVERAGE_SPAN, at - GUARD, data.source(TAIL))
            final = settle.time_average(time, data[TAIL], stop - AVERAGE_SPAN, stop, data.source(TAIL))
            figures.update(tail_on=on, tail_final=final,
                           tail_entry=settle.band_exit(time, data[TAIL], at + GLITCH + GLITCH_EDGE, on, BAND * abs(on)))
        else:
            figures.update(before_ua=supply_ua(data, at - GUARD - AVERAGE_SPAN, at - GUARD),
                           final_ua=supply_ua(data, stop - AVERAGE_SPAN, stop),
                           first_flips=count_between(flips, 0, at))
        return figures

    # record 5

    def mid_level(self, corner, from_low):
        source = self.power_run(corner)
        vdd = header_value(corner_header(source), "vdd")
        half = 0.5 * vdd
        if from_low:
            at = MID_LEVEL_AT
            points = [(0, vdd), (GLITCH_AT, vdd), (GLITCH_AT + EDGE, 0), (at, 0), (at + EDGE, half)]
        else:
            at = GLITCH_AT
            points = [(0, vdd), (at, vdd), (at + EDGE, half)]
        stop = at + EDGE + MID_LEVEL_HOLD
        name = "from_low" if from_low else "from_high"
        folder = OUT / "mid-level" / corner / name
        deck = Deck(f"EN held at half VCC, brought from {'0' if from_low else 'VCC'}, LO off, {corner}", source,
                    LOFF_PROBES, stop, SLOW_STEP, lines={"ven": f"ven en 0 {pwl(points)}"})
        data = simulate(folder, name, deck, self.reuse)
        time = data["time"]
        stop = float(time[-1])
        end = (stop - AVERAGE_SPAN, stop)
        level = settle.time_average(time, data[SCHMITT], *end, data.source(SCHMITT)) / vdd
        state = "off" if level > 0.9 else "on" if level < 0.1 else None
        return {"run": folder, "supply_ua": supply_ua(data, *end), "state": state, "schmitt": level,
                "tail": settle.time_average(time, data[TAIL], *end, data.source(TAIL)),
                "earlier_ua": supply_ua(data, end[0] - AVERAGE_SPAN, end[0])}

    # record 6

    def start_up(self, corner, en_tied):
        source = self.power_run(corner)
        vdd = header_value(corner_header(source), "vdd")
        reference = self.settled_on(corner)
        if en_tied:
            enable, start = "ven en vcc 0", 0.0
        else:
            start = RAMP + EN_LATE
            enable = f"ven en 0 {pwl([(0, 0), (start, 0), (start + EDGE, vdd)])}"
        stop = start + START_AFTER
        name = "en_tied" if en_tied else "en_late"
        folder = OUT / "start-up" / corner / name
        title = "EN tied to VCC" if en_tied else f"EN low, rising {EN_LATE * 1e6:g} us after VCC is up"
        deck = Deck(f"VCC ramped over {RAMP * 1e6:g} us, {title}, LO off, {corner}", source,
                    ("v(en)", "v(vcc)", *START_SIGNALS.values()), stop, SLOW_STEP,
                    lines={"vcc": f"vcc vccs 0 {pwl([(0, 0), (RAMP, vdd)])}", "ven": enable})
        data = simulate(folder, name, deck, self.reuse)
        time = data["time"]
        stop = float(time[-1])
        figures = {"run": folder, "start": start, "signals": {}}
        for label, vector in START_SIGNALS.items():
            target = reference[label]
            final = settle.time_average(time, data[vector], stop - AVERAGE_SPAN, stop, data.source(vector))
            figures["signals"][label] = {"target": target, "final": final,
                                         "entry": settle.band_exit(time, data[vector], start, target, BAND * abs(target))}
        return figures

    def settled_on(self, corner):
        """Tail current, VBRF and DAC reference of the CI power bench once awake: its last 100 ns."""
        run = self.power_run(corner)
        data = waveform.read(ROOT / run / "power.dat")
        time = data["time"]
        return {label: settle.time_average(time, data[vector], time[-1] - AVERAGE_SPAN, time[-1], data.source(vector))
                for label, vector in START_SIGNALS.items()}

    # record 7

    def selft_off(self, corner):
        run = self.power_run(corner)
        folder = OUT / "selft0" / corner
        place = ROOT / folder
        copies, count = {}, 0
        for name in ("run.sp", "cells.spice"):
            copies[name], added = with_selft_off((ROOT / run / name).read_text())
            count += added
        same = all((place / name).is_file() and (place / name).read_text() == text for name, text in copies.items())
        if not (self.reuse and same and (place / "run.log").is_file() and (place / "post.log").is_file()):
            place.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(spice_init(run), place / ".spiceinit")
            for name, text in copies.items():
                (place / name).write_text(text)
            (place / "power.dat").unlink(missing_ok=True)
            with open(place / "run.log", "w") as log:
                subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
        environment = dict(os.environ, SIGNOFF_DIR=str(place))
        with open(place / "post.log", "w") as log:
            subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), "power"], cwd=ROOT, env=environment,
                           stdout=log, stderr=subprocess.STDOUT)
        figures = power_figures((place / "post.log").read_text(errors="replace"))
        figures.update(run=folder, instances=count, nan=nan_count((place / "run.log").read_text(errors="replace")))
        return figures


# scheduling: every task holds as many run slots as the ngspice runs it starts

@dataclass
class Task:
    key: str
    action: object
    slots: int = 1
    needs: tuple = ()


def tasks(records, jobs):
    power, trims = min(len(CORNERS), jobs), min(len(SAMPLES), jobs)
    listed = [Task("power", records.power, power)]
    if not records.skip_mid_run:
        listed += [Task(f"trim {corner}", lambda corner=corner: records.trim(corner), trims) for corner in CORNERS]
        listed += [Task(f"mid-run {corner} {sample}",
                        lambda corner=corner, sample=sample: records.mid_run(corner, sample),
                        needs=("power", f"trim {corner}")) for corner in CORNERS for sample in SAMPLES]
    for corner in CORNERS:
        listed += [Task(f"lo-on off {corner}", lambda corner=corner: records.lo_off(corner), needs=("power",))]
    for corner in CORNERS:
        listed += [
            Task(f"lo-on on {corner}", lambda corner=corner: records.lo_on(corner), needs=("power",)),
            Task(f"selft0 {corner}", lambda corner=corner: records.selft_off(corner), needs=("power",)),
            Task(f"start-up tied {corner}", lambda corner=corner: records.start_up(corner, True), needs=("power",)),
            Task(f"start-up late {corner}", lambda corner=corner: records.start_up(corner, False), needs=("power",)),
            Task(f"slow edges {corner}", lambda corner=corner: records.slow_edges(corner), needs=("power",)),
            Task(f"glitch on {corner}", lambda corner=corner: records.glitch(corner, True), needs=("power",)),
            Task(f"glitch off {corner}", lambda corner=corner: records.glitch(corner, False), needs=("power",)),
            Task(f"mid-level low {corner}", lambda corner=corner: records.mid_level(corner, True), needs=("power",)),
            Task(f"mid-level high {corner}", lambda corner=corner: records.mid_level(corner, False), needs=("power",)),
        ]
    return listed


def dispatch(listed, jobs, records, progress):
    """Start each task, in list order, once its needs have finished and its slots are free."""
    pending = list(listed)
    running = {}
    with ThreadPoolExecutor(len(listed)) as pool:
        while pending or running:
            free = jobs - sum(task.slots for task in running.values())
            for task in list(pending):
                if task.slots <= free and all(need in records.results for need in task.needs):
                    print(f"power-records: {task.key} started", flush=True)
                    running[pool.submit(task.action)] = task
                    pending.remove(task)
                    free -= task.slots
            if not running:
                break
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                task = running.pop(future)
                try:
                    records.results[task.key] = future.result()
                    print(f"power-records: {task.key} done", flush=True)
                except (RecordError, waveform.WaveformError, session.SessionError, ValueError, OSError) as error:
                    records.results[task.key] = error
                    print(f"power-records: {task.key} failed: {error}", flush=True)
                except Exception as error:
                    records.results[task.key] = RecordError(f"{type(error).__name__}: {error}")
                    traceback.print_exc()
                progress()


# the document

def number(value, digits=3):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "not read"
    return f"{value:.{digits}f}"


def verdict(passed):
    return "pass" if passed else "FAIL"


def folder_name(path):
    return f"`{path}`"


class Report:
    def __init__(self, records, commit, finished):
        self.records = records
        self.commit = commit
        self.finished = finished
        self.failures = []
        self.summary = []

    def get(self, key):
        value = self.records.results.get(key)
        if value is None:
            self.fail(f"{key}: {'did not run' if self.finished else 'not finished yet'}")
        elif isinstance(value, Exception):
            self.fail(f"{key}: {relative(value)}")
            return None
        return value

    def fail(self, text):
        if text not in self.failures:
            self.failures.append(text)

    def lo_on(self):
        lines = ["## Off current with the LO on", "",
                 f"EN falls {LO_DOWN * 1e9:g} ns into the run over {EDGE * 1e9:g} ns and stays low for "
                 f"{LO_OFF_SPAN * 1e6:g} us, with 0 dBm at 10 GHz on the input ({LO_STEP * 1e12:g} ps largest step). "
                 f"Each figure is the current into VCC and the IREF pin averaged over the {LO_AVERAGE_CYCLES} LO cycles "
                 f"that end that long after EN starts to fall. The limit is {OFF_LIMIT_UA:g} uA at the last time. "
                 "The current is still falling when the last figure lies more than 1% under the one before.", "",
                 "| Corner | " + " | ".join(f"{after * 1e9:g} ns (uA)" for after in LO_TIMES)
                 + " | Still falling | Result | Run (extracted core, schematic blocks) |",
                 "|---|" + "---|" * (len(LO_TIMES) + 3)]
        finals, falling = {}, []
        for corner in CORNERS:
            result = self.get(f"lo-on off {corner}")
            if result is None:
                lines.append(f"| {corner} | " + " | ".join("not run" for _ in LO_TIMES) + " | | FAIL | |")
                continue
            values = [result["currents"][after] for after in LO_TIMES]
            still = values[-1] < 0.99 * values[-2]
            passed = values[-1] < OFF_LIMIT_UA
            finals[corner] = values[-1]
            if still:
                falling.append(corner)
            if not passed:
                self.fail(f"off current with the LO on at {corner}: {values[-1]:.3f} uA after "
                          f"{LO_TIMES[-1] * 1e9:g} ns, over {OFF_LIMIT_UA:g} uA")
            lines.append(f"| {corner} | " + " | ".join(number(value) for value in values)
                         + f" | {'yes' if still else 'no'} | {verdict(passed)} | {folder_name(result['run'])} |")
        if finals:
            text = ", ".join(f"{value:.2f} uA at {corner}" for corner, value in finals.items())
            self.summary.append(
                f"With 0 dBm of LO at 10 GHz and EN low, the current into VCC and IREF {LO_TIMES[-1] * 1e9:g} ns after "
                f"EN falls is {text}, against a limit of {OFF_LIMIT_UA:g} uA"
                + (f", and it is still falling at {', '.join(falling)}." if falling else ", and it has stopped falling."))

        lines += ["", "The largest forward base-collector (Vbc) and base-emitter (Vbe) voltage of each npn13G2 group, "
                  f"with EN low (from the end of EN's fall to the end of the run above) and in the on state (EN high, the "
                  f"same LO, {LO_ON_FROM * 1e9:g} to {LO_ON_STOP * 1e9:g} ns). The LO must forward-bias no junction "
                  f"further with EN low than in the on state, by more than {JUNCTION_MARGIN * 1e3:g} mV.", "",
                  "| Corner | Group | Vbc on (V) | Vbc off (V) | Vbe on (V) | Vbe off (V) | Result | "
                  "Runs (extracted core, schematic blocks) |",
                  "|---|---|---|---|---|---|---|---|"]
        beyond = []
        for corner in CORNERS:
            off, on = self.get(f"lo-on off {corner}"), self.get(f"lo-on on {corner}")
            if off is None or on is None:
                lines.append(f"| {corner} | every group | | | | | FAIL | |")
                continue
            runs = f"{folder_name(on['run'])}, {folder_name(off['run'])}"
            for group in JUNCTIONS:
                (vbc_on, vbe_on), (vbc_off, vbe_off) = on["peaks"][group], off["peaks"][group]
                passed = vbc_off <= vbc_on + JUNCTION_MARGIN and vbe_off <= vbe_on + JUNCTION_MARGIN
                if not passed:
                    beyond.append(f"{group} at {corner}")
                    self.fail(f"junctions at {corner}: the {group} sees Vbc {vbc_off:.3f} V and Vbe {vbe_off:.3f} V "
                              f"with EN low against {vbc_on:.3f} V and {vbe_on:.3f} V on")
                lines.append(f"| {corner} | {group} | {vbc_on:.3f} | {vbc_off:.3f} | {vbe_on:.3f} | {vbe_off:.3f} | "
                             f"{verdict(passed)} | {runs} |")
        if any(self.records.results.get(f"lo-on {kind} {corner}") is not None for kind in ("on", "off")
               for corner in CORNERS):
            self.summary.append("No npn13G2 junction sees more forward bias from the LO with EN low than in the on state."
                                if not beyond else
                                f"With EN low the LO forward-biases a junction further than in the on state in the "
                                f"{', '.join(beyond)}.")
        return lines

    def mid_run(self):
        if self.records.skip_mid_run:
            return ["## Power-down in the middle of a trimmed run", "",
                    f"Not run in this record: `{SCRIPT} --skip-mid-run` leaves out the trim bench's samples and the "
                    "mid-run power-downs, which take about 3.4 CPU hours a sample at slow_cold. The figures of the last "
                    "record that ran them stand in the pending row wake-lo-on."]
        lines = ["## Power-down in the middle of a trimmed run", "",
                 f"Each mismatch sample runs at the code that the trim bench held for it, at its corner's own "
                 f"temperature and supply, with 0 dBm at 10 GHz ({LO_STEP * 1e12:g} ps largest step). Two windows of "
                 f"{WINDOW_CYCLES} cycles end at {BEFORE_ENDS[0] * 1e9:g} and {BEFORE_ENDS[1] * 1e9:g} ns, EN then falls "
                 f"over {EDGE * 1e9:g} ns and stays low for {MID_OFF * 1e9:g} ns, and the last window of {WINDOW_CYCLES} "
                 "cycles starts after EN's rise by the CI power bench's wake-up at that corner, rounded up to the next "
                 f"{WAKE_ROUNDING * 1e9:g} ns. The trim axis and step are the die's own, as the trim search takes them: "
                 f"f0 at code {AXIS_CODES[1]} less f0 at code {AXIS_CODES[0]}, both read by the search at 27 C and 3.3 V "
                 f"and printed in the trim bench's log, and one step is an eighth of it. The changes are taken against "
                 f"the window just before EN falls, and the change between the two before-windows shows what the "
                 f"comparison can resolve. Limits: 2f0 within {P2_LIMIT_DB:g} dB, f0 at least {F1_LIMIT_DBC:g} dBc "
                 f"under 2f0 after the wake-up, f0 along the trim axis within {ALONG_LIMIT_STEPS:g} step, and each "
                 "before-window change under its limit.", "",
                 "| Corner | Sample | Code | Window after EN rises (ns) | 2f0 before (dBm) | 2f0 change (dB) | "
                 "Between before-windows (dB) | f0 after (dBc) | Along change (steps) | Between before-windows (steps) | "
                 "Result | Run (extracted core, schematic blocks) |",
                 "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        passes, count = 0, 0
        for corner in CORNERS:
            for sample in SAMPLES:
                result = self.get(f"mid-run {corner} {sample}")
                if result is None:
                    lines.append(f"| {corner} | {sample} | | | | | | | | | FAIL | |")
                    continue
                count += 1
                first, before, after = result["first"], result["before"], result["after"]
                step = result["trim"]["step"]
                p2_change = after["p2_dbm"] - before["p2_dbm"]
                p2_noise = before["p2_dbm"] - first["p2_dbm"]
                along_change = (after["along"] - before["along"]) / step
                along_noise = (before["along"] - first["along"]) / step
                checks = {"2f0 change": abs(p2_change) <= P2_LIMIT_DB,
                          "f0 after": after["f1_dbc"] >= F1_LIMIT_DBC,
                          "along change": abs(along_change) <= ALONG_LIMIT_STEPS,
                          "2f0 resolution": abs(p2_noise) < P2_LIMIT_DB,
                          "along resolution": abs(along_noise) < ALONG_LIMIT_STEPS}
                passed = all(checks.values())
                passes += passed
                if not passed:
                    self.fail(f"mid-run power-down at {corner} sample {sample}: "
                              + ", ".join(name for name, good in checks.items() if not good) + " out of limits")
                window = (result["start"] - BEFORE_ENDS[-1] - EDGE - MID_OFF) * 1e9
                lines.append(f"| {corner} | {sample} | {result['trim']['code']} | {window:.1f} | "
                             f"{before['p2_dbm']:.3f} | {p2_change:+.3f} | {p2_noise:+.3f} | {after['f1_dbc']:.1f} | "
                             f"{along_change:+.3f} | {along_noise:+.3f} | {verdict(passed)} | "
                             f"{folder_name(result['run'])} |")
        if count:
            self.summary.append(f"A power-down of {MID_OFF * 1e9:g} ns in the middle of a trimmed run with the LO on "
                                f"leaves 2f0, f0 and f0's part along the trim axis within their limits in {passes} of "
                                f"{count} samples run.")
        lines += ["", "The held codes and the trim axes come from these trim bench runs:", ""]
        for corner in CORNERS:
            found = self.records.results.get(f"trim {corner}")
            if isinstance(found, dict):
                for sample, held in found.items():
                    if isinstance(held, dict):
                        dbc = number(held["held_dbc"], 1)
                        lines.append(f"- {corner} sample {sample}: code {held['code']}, step "
                                     f"{held['step'] * 1e3:.4f} mV along the axis, f0 {dbc} dBc as the bench held it, "
                                     f"in {folder_name(held['run'])}")
                    else:
                        lines.append(f"- {corner} sample {sample}: {held}")
        return lines

    def slow_edges(self):
        lines = ["## Slow EN edges", "",
                 f"With the LO off, EN falls over {SLOW_EDGE * 1e6:g} us from {SLOW_START * 1e6:g} us, stays low "
                 f"{SLOW_LOW * 1e6:g} us, and rises over {SLOW_EDGE * 1e6:g} us, with the run going on "
                 f"{SLOW_AFTER * 1e6:g} us after that ({OFF_STEP * 1e9:g} ns largest step). The Schmitt output "
                 "(v(xdut.xbias.off)) must cross VCC/2 exactly once on each edge. The peak current is the largest "
                 "current into VCC and IREF while EN lies between 0.3 and 0.7 of VCC. The tail current "
                 f"(i(l.xdut.xlep.lcoil)) must fall under {LEAKAGE:.1%} of its on value before EN rises, and end within "
                 f"{BAND:.0%} of it. Each level is a {AVERAGE_SPAN * 1e9:g} ns average.", "",
                 "| Corner | Crossings, fall | Crossings, rise | Peak current, fall (mA) | Peak current, rise (mA) | "
                 "Tail on (mA) | Tail before the rise (nA) | Tail at the end (mA) | Back within 1% after the rise (ns) "
                 "| Result | Run (extracted core, schematic blocks) |",
                 "|---|---|---|---|---|---|---|---|---|---|---|"]
        passes, count = 0, 0
        for corner in CORNERS:
            result = self.get(f"slow edges {corner}")
            if result is None:
                lines.append(f"| {corner} | | | | | | | | | FAIL | |")
                continue
            count += 1
            on = result["tail_on"]
            checks = {"Schmitt crossings": result["flips"] == (1, 1),
                      "tail off": abs(result["tail_low"]) < LEAKAGE * abs(on),
                      "tail back": abs(result["tail_final"] - on) <= BAND * abs(on) and result["tail_entry"] is not None}
            passed = all(checks.values())
            passes += passed
            if not passed:
                self.fail(f"slow edges at {corner}: " + ", ".join(name for name, good in checks.items() if not good))
            entry_ns = number(result["tail_entry"] * 1e9 if result["tail_entry"] is not None else None, 0)
            lines.append(f"| {corner} | {result['flips'][0]} | {result['flips'][1]} | {number(result['peak_ma'][0], 2)} | "
                         f"{number(result['peak_ma'][1], 2)} | {on * 1e3:.4f} | {result['tail_low'] * 1e9:.2f} | "
                         f"{result['tail_final'] * 1e3:.4f} | {entry_ns} | {verdict(passed)} | "
                         f"{folder_name(result['run'])} |")
        if count:
            self.summary.append(f"Slow EN edges of {SLOW_EDGE * 1e6:g} us switch the Schmitt trigger once each, and the "
                                f"tail current leaves and returns as it should, at {passes} of {count} corners run.")
        return lines

    def glitches(self):
        lines = ["## EN glitches", "",
                 f"With the LO off, EN carries a {GLITCH * 1e9:g} ns glitch of full swing with "
                 f"{GLITCH_EDGE * 1e9:g} ns edges: low-going from the on state at {GLITCH_AT * 1e6:g} us, and "
                 f"high-going from the off state at {GLITCH_OFF_AT * 1e6:g} us, after EN fell at {GLITCH_AT * 1e6:g} us. "
                 f"Each run goes on {GLITCH_AFTER * 1e6:g} us after the glitch ({OFF_STEP * 1e9:g} ns largest step). "
                 "The Schmitt output may follow the glitch or not, so it crosses VCC/2 no more than twice from the "
                 f"glitch on. From the on state the tail current must end within {BAND:.0%} of its value before "
                 f"the glitch, and from the off state the current into VCC and IREF must end under {OFF_LIMIT_UA:g} uA. "
                 f"Each level is a {AVERAGE_SPAN * 1e9:g} ns average.", "",
                 "| Corner | Glitch | Crossings | Before | At the end | Back within 1% after (ns) | Result | "
                 "Run (extracted core, schematic blocks) |",
                 "|---|---|---|---|---|---|---|---|"]
        passes, count = 0, 0
        for corner in CORNERS:
            for start_on in (True, False):
                kind = "low-going, from on" if start_on else "high-going, from off"
                result = self.get(f"glitch {'on' if start_on else 'off'} {corner}")
                if result is None:
                    lines.append(f"| {corner} | {kind} | | | | | FAIL | |")
                    continue
                count += 1
                if start_on:
                    on, final = result["tail_on"], result["tail_final"]
                    back = abs(final - on) <= BAND * abs(on) and result["tail_entry"] is not None
                    before = f"tail {on * 1e3:.4f} mA"
                    end = f"tail {final * 1e3:.4f} mA ({(final / on - 1) * 100:+.3f}%)"
                    entry_ns = number(result["tail_entry"] * 1e9 if result["tail_entry"] is not None else None, 0)
                else:
                    back = result["final_ua"] < OFF_LIMIT_UA and result["first_flips"] == 1
                    before = f"{result['before_ua']:.3f} uA"
                    end = f"{result['final_ua']:.3f} uA"
                    entry_ns = ""
                passed = back and result["flips"] in (0, 2)
                passes += passed
                if not passed:
                    self.fail(f"EN glitch {kind} at {corner}: {result['flips']} Schmitt crossings, ends at {end}")
                lines.append(f"| {corner} | {kind} | {result['flips']} | {before} | {end} | {entry_ns} | "
                             f"{verdict(passed)} | {folder_name(result['run'])} |")
        if count:
            self.summary.append(f"After a {GLITCH * 1e9:g} ns EN glitch the bias returns to its prior state without "
                                f"oscillating in {passes} of {count} runs.")
        return lines

    def mid_level(self):
        lines = ["## EN held between the thresholds", "",
                 f"With the LO off, EN is brought to half of VCC over {EDGE * 1e9:g} ns and held "
                 f"{MID_LEVEL_HOLD * 1e6:g} us, "
                 f"from VCC at {GLITCH_AT * 1e6:g} us, or from 0 at {MID_LEVEL_AT * 1e6:g} us after EN fell at "
                 f"{GLITCH_AT * 1e6:g} us ({SLOW_STEP * 1e9:g} ns largest step). The current into VCC and IREF and the "
                 f"tail current are the averages over the hold's last {AVERAGE_SPAN * 1e9:g} ns, beside the current "
                 f"over the {AVERAGE_SPAN * 1e9:g} ns before that. The requirement is a defined state: the Schmitt "
                 "output must sit within 10% of a rail.", "",
                 "| Corner | From | Schmitt output (of VCC) | State | Current (uA) | Current 100 ns earlier (uA) | "
                 "Tail (mA) | Result | Run (extracted core, schematic blocks) |",
                 "|---|---|---|---|---|---|---|---|---|"]
        states = []
        for corner in CORNERS:
            for from_low in (True, False):
                origin = "0" if from_low else "VCC"
                result = self.get(f"mid-level {'low' if from_low else 'high'} {corner}")
                if result is None:
                    lines.append(f"| {corner} | {origin} | | | | | | FAIL | |")
                    continue
                passed = result["state"] is not None
                if not passed:
                    self.fail(f"EN at half VCC from {origin} at {corner}: the Schmitt output sits at "
                              f"{result['schmitt']:.3f} of VCC")
                states.append(f"{result['state'] or 'undefined'} from {origin} at {corner}")
                lines.append(f"| {corner} | {origin} | {result['schmitt']:.3f} | {result['state'] or 'undefined'} | "
                             f"{result['supply_ua']:.2f} | {result['earlier_ua']:.2f} | {result['tail'] * 1e3:.4f} | "
                             f"{verdict(passed)} | {folder_name(result['run'])} |")
        if states:
            self.summary.append("With EN held at half of VCC the bias stays " + ", ".join(states) + ".")
        return lines

    def start_up(self):
        lines = ["## Start-up", "",
                 f"With the LO off, VCC is ramped from 0 to the corner's supply over {RAMP * 1e6:g} us by a source of "
                 "the record's own, which stands in for the bench's supply source and leaves the rest of the bench's "
                 f"circuit as it is. EN is either tied to VCC, or held low and raised over {EDGE * 1e9:g} ns "
                 f"{EN_LATE * 1e6:g} us after VCC is up ({SLOW_STEP * 1e9:g} ns largest step). Every run starts from 0 V, "
                 "so the start-up is shown by the transient alone. Each signal must come within "
                 f"{BAND:.0%} of its level in the CI power bench's settled on state (its last {AVERAGE_SPAN * 1e9:g} ns) "
                 "and stay there. The time is counted from the start of the ramp when EN is tied to VCC, and from EN "
                 "starting to rise otherwise.", "",
                 "| Corner | EN | Signal | CI settled on state | Final level | Within 1% after (ns) | Result | "
                 "Run (extracted core, schematic blocks) |",
                 "|---|---|---|---|---|---|---|---|"]
        units = {"tail": (1e3, "mA", 4), "VBRF": (1.0, "V", 4), "DAC reference": (1e6, "uA", 4)}
        passes, count = 0, 0
        for corner in CORNERS:
            for en_tied in (True, False):
                case = "tied to VCC" if en_tied else "rising late"
                result = self.get(f"start-up {'tied' if en_tied else 'late'} {corner}")
                if result is None:
                    lines.append(f"| {corner} | {case} | every signal | | | | FAIL | |")
                    continue
                count += 1
                good = True
                for label, figures in result["signals"].items():
                    scale, unit, digits = units[label]
                    passed = figures["entry"] is not None
                    good &= passed
                    if not passed:
                        self.fail(f"start-up at {corner}, EN {case}: {label} ends at {figures['final'] * scale:.4f} {unit}, "
                                  f"outside 1% of {figures['target'] * scale:.4f} {unit}")
                    entry_ns = number(figures["entry"] * 1e9 if passed else None, 0)
                    lines.append(f"| {corner} | {case} | {label} | {figures['target'] * scale:.{digits}f} {unit} | "
                                 f"{figures['final'] * scale:.{digits}f} {unit} | {entry_ns} | {verdict(passed)} | "
                                 f"{folder_name(result['run'])} |")
                passes += good
        if count:
            self.summary.append(f"From a supply ramp the tail current, VBRF and the DAC reference reach their settled "
                                f"on-state levels in {passes} of {count} start-up runs.")
        return lines

    def selft(self):
        lines = ["## Off state without self-heating", "",
                 "The CI power bench's deck runs at every corner as signoff wrote it, and again from copies of its deck "
                 "and netlist with selft=0 on every npn13G2 instance. Both are read by the power bench's own post "
                 "(python3 benches/post.py power). The NaN count is the number of times the log says that the kit's "
                 "temperature limiting function received NaN.", "",
                 "| Corner | npn13G2 self-heating | Off current (uA) | Wake-up (ns) | NaN messages | "
                 "Run (extracted core, schematic blocks) |",
                 "|---|---|---|---|---|---|"]
        power = self.get("power")
        rows = []
        for corner in CORNERS:
            if power is not None:
                rows.append((corner, "on (as CI runs it)", power[corner]))
            copy = self.get(f"selft0 {corner}")
            if copy is not None:
                rows.append((corner, f"off, selft=0 on {copy['instances']} instances", copy))
        for corner, kind, figures in rows:
            if "error" in figures:
                self.fail(f"power bench at {corner}, self-heating {kind.split(',')[0]}: {relative(figures['error'])}")
            nan = figures["nan"] if figures.get("nan") is not None else "no log"
            lines.append(f"| {corner} | {kind} | {number(figures.get('off_ua'))} | {number(figures.get('wake_ns'), 1)} | "
                         f"{nan} | {folder_name(figures['run'])} |")
        pairs = []
        for corner in CORNERS:
            copy = self.records.results.get(f"selft0 {corner}")
            if power is None or not isinstance(copy, dict):
                continue
            with_heat = power[corner]
            if "off_ua" in with_heat and "off_ua" in copy:
                wake = (f" and wakes in {number(with_heat.get('wake_ns'), 1)} against {number(copy.get('wake_ns'), 1)} ns"
                        if "wake_ns" in with_heat or "wake_ns" in copy else "")
                pairs.append(f"{with_heat['off_ua']:.3f} against {copy['off_ua']:.3f} uA{wake} at {corner}, with "
                             f"{with_heat['nan']} and {copy['nan']} NaN messages")
        if pairs:
            self.summary.append("With and without the HBTs' self-heating the CI power bench's off state draws "
                                + "; ".join(pairs) + ".")
        return lines

    def runs(self):
        lines = ["## Runs", "",
                 f"Made by `{COMMAND}` (`{SCRIPT} --jobs {self.records.jobs}"
                 f"{' --skip-mid-run' if self.records.skip_mid_run else ''}`) at commit {self.commit}, with at most "
                 f"{self.records.jobs} ngspice runs at once, each on one thread. The netlists come from these signoff "
                 "commands, which also give the CI power bench's figures and the trim codes:", ""]
        for command in self.records.commands:
            status, log = self.records.statuses.get(" ".join(command), (None, None))
            told = f", which exited with status {status} (its output is in {log})" if status else ""
            lines.append(f"- `{' '.join(command)}`{told}")
        lines += ["", "Every other run is a deck of this script's in its own folder under build/power-records, beside "
                  "its log and its waveforms, that includes the header and cells.spice of the signoff run of its "
                  "corner or sample (the CI power bench's for the nominal corners, the trim bench's for a sample), "
                  "the top level, the bench's source and the code drivers, and runs there as `ngspice -b NAME.sp` "
                  "with signoff's .spiceinit."]
        if self.records.reuse:
            lines += ["", f"This document was rewritten by `{SCRIPT} --reuse`, which read the runs that an earlier "
                      f"`{COMMAND}` had left in build/power-records, their decks unchanged, and ran none of them again."]
        elif self.finished:
            usage = resource.getrusage(resource.RUSAGE_CHILDREN)
            lines += ["", f"The target's runs took {(usage.ru_utime + usage.ru_stime) / 60:.0f} CPU minutes."]
        return lines

    def text(self):
        sections = [self.lo_on(), self.mid_run(), self.slow_edges(), self.glitches(), self.mid_level(),
                    self.start_up(), self.selft(), self.runs()]
        opening = [
            "# Power-down records", "",
            "EN low powers the macro down. A Schmitt trigger on EN, with a weak pull-down so that a floating pin "
            "reads low, opens the switch from the IREF pin to the reference, holds every sink gate line at VEE "
            "and every PMOS line at VCC, and cuts the feed of the core's dummy diodes. CI holds the off current and "
            "the wake-up with the LO off. These records cover what takes too long for CI, on the "
            f"{NETLIST_NOTE}, and every figure names the folder of its run.", "",
            " ".join(self.summary) if self.summary else "No record has finished yet.", ""]
        if not self.finished:
            opening += ["This document was written while the target was still running, so some runs are missing.", ""]
        lines = opening
        for section in sections:
            lines += section + [""]
        if self.failures:
            lines += ["## Failures", ""] + [f"- {failure}" for failure in self.failures] + [""]
        return "\n".join(lines)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown (git describe failed)"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the signoff runs in build/power-records, and every run whose deck is unchanged")
    parser.add_argument("--skip-mid-run", action="store_true",
                        help="leave out the trim bench's samples and the power-downs in the middle of a trimmed run")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    records = Records(arguments.jobs, arguments.reuse, arguments.skip_mid_run)
    revision = commit()

    def write(finished=False):
        report = Report(records, revision, finished)
        REPORT.write_text(report.text())
        return report

    dispatch(tasks(records, arguments.jobs), arguments.jobs, records, write)
    report = write(finished=True)
    print(f"power-records: wrote {relative(REPORT)}, {len(report.failures)} failures")
    for failure in report.failures:
        print(f"power-records: {failure}")
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main())
