#!/usr/bin/env python3
"""Largest npn13G2 Vce through wake-ups and supply ramps at 3.465 V, into doc/wake-vce.md.

The power bench's netlists at tt, slow_cold and fast_hot's models, each at -40 and 125 C and
3.465 V, come from one signoff sim run. On each, with the LO off and code 31: the power bench
itself (EN from a source, 1 ns edges), EN through 1 kohm with 10 ns and with 1 us edges, and VCC
ramped from 0 V over 20 ns and over 1 us with EN and the code pins on VCC and no initial
condition (the transient starts from the operating point with VCC at 0 V). Each run gives the
largest Vce of every npn13G2 group over the whole record, and the runs that wake or start the
bias give VBRF and the tail current at their end against the power bench's settled levels.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from enkdoubler20 import settle, waveform  # noqa: E402
import post  # noqa: E402
import power_records  # noqa: E402
# the power-down record's configuration, corners, 1% band and 100 ns average serve here too
from power_records import (AVERAGE_SPAN, BAND, CONFIG, CORNERS, Deck, RecordError, corner_header,  # noqa: E402
                           header_value, pwl, relative, simulate)

OUT = Path("build/wake-vce")
REPORT = ROOT / "doc" / "wake-vce.md"
COMMAND = "make wake-vce"
SCRIPT = "python3 benches/wake_vce.py"
TEMPS = (-40.0, 125.0)
VDD = 3.465
VCE_LIMIT = 1.6

# the power bench's timing: EN falls at 0.1 us and rises at 3.1 us
DOWN = 0.1e-6
UP = 3.1e-6
AWAKE = 1.5e-6
EN_OHMS = 1e3
# the power bench's 2 ns largest step stops ngspice at the Schmitt trigger's flip on a 1 us EN
# edge through 1 kohm ("timestep too small" in VBRF's follower), so these runs take 0.5 ns
STEP = 0.5e-9
RAMP_AFTER = 3e-6
TAIL = "i(l.xdut.xlep.lcoil)"
VBRF = "v(xdut.vbrf)"


@dataclass
class Case:
    name: str
    title: str
    edge: float = 0.0
    ramp: float = 0.0


CASES = (
    Case("en_1k_10ns", "EN through 1 kohm, 10 ns edges", edge=10e-9),
    Case("en_1k_1us", "EN through 1 kohm, 1 us edges", edge=1e-6),
    Case("ramp_20ns", "VCC from 0 V over 20 ns, EN and code pins on VCC", ramp=20e-9),
    Case("ramp_1us", "VCC from 0 V over 1 us, EN and code pins on VCC", ramp=1e-6),
)


def vce_probes():
    nodes = {net for pair in post.vce_pairs().values() for net in pair if net is not None}
    return tuple(sorted(nodes))


def probes():
    return ("v(en)", "i(vcc)", TAIL, *vce_probes())


def deck(case, source):
    if case.ramp:
        return Deck(case.title, source, probes(), case.ramp + RAMP_AFTER, STEP, codes_on_vcc=True,
                    lines={"vcc": f"vcc vccs 0 {pwl([(0, 0), (case.ramp, VDD)])}", "ven": "ven en vcc 0"})
    points = [(0, VDD), (DOWN, VDD), (DOWN + case.edge, 0), (UP, 0), (UP + case.edge, VDD)]
    return Deck(case.title, source, probes(), UP + case.edge + AWAKE, STEP,
                lines={"ven": f"ven ens 0 {pwl(points)}\nren ens en {EN_OHMS:g}"})


def peaks(data, origin):
    """Largest Vce of every group, with its time from origin."""
    return {group: (vce, at - origin) for group, (vce, at) in post.vce_peak_times(data).items()}


def settled(data):
    time = data["time"]
    end = (time[-1] - AVERAGE_SPAN, time[-1])
    return {name: settle.time_average(time, data[name], *end, data.source(name)) for name in (TAIL, VBRF)}


@dataclass
class Result:
    corner: str
    temp: float
    case: str
    run: Path
    peaks: dict = None
    final: dict = None
    error: str = ""


def bench_folder(corner, temp):
    return OUT / "power" / "spec" / "power" / f"{corner}_temp_{temp:.1f}_vdd_{VDD}"


def bench_result(corner, temp):
    folder = bench_folder(corner, temp)
    try:
        data = waveform.read(ROOT / folder / "power.dat")
        up = post.edges(data["time"], data["v(en)"], data.source("v(en)"))[1]
        return Result(corner, temp, "power bench: EN from a source, 1 ns edges", folder, peaks(data, up), settled(data))
    except (waveform.WaveformError, ValueError) as error:
        return Result(corner, temp, "power bench", folder, error=relative(error))


def case_result(corner, temp, case, reuse):
    source = bench_folder(corner, temp)
    folder = OUT / f"{corner}_temp_{temp:.0f}" / case.name
    try:
        if header_value(corner_header(source), "vdd") != VDD:
            raise RecordError(f"{relative(source)} is not at {VDD} V")
        data = simulate(folder, case.name, deck(case, source), reuse)
        origin = 0.0 if case.ramp else UP
        return Result(corner, temp, case.title, folder, peaks(data, origin), settled(data))
    except (RecordError, waveform.WaveformError, ValueError, OSError) as error:
        return Result(corner, temp, case.title, folder, error=relative(error))


def verdicts(result, reference):
    """What fails in one result: a Vce over the limit, or a level not back within 1% of the bench's."""
    if result.error:
        return [result.error]
    failed = []
    group, (vce, _) = max(result.peaks.items(), key=lambda item: item[1][0])
    if vce >= VCE_LIMIT:
        failed.append(f"{group} reaches {vce:.3f} V")
    if reference is not None and reference.final is not None:
        for name, target in reference.final.items():
            if abs(result.final[name] - target) > BAND * abs(target):
                failed.append(f"{name} ends at {result.final[name]:.5g}, outside 1% of {target:.5g}")
    return failed


def report(results, command, status, revision, reuse=False):
    lines = ["# Largest Vce through wake-ups and supply ramps", "",
             "No npn13G2 may see 1.6 V collector-emitter at 3.465 V. The power bench's rows hold that through the "
             "power-down and the wake-up from EN at fast_hot and on fast_hot's models at -40 C. This record adds "
             "the tt and ss models, EN driven through 1 kohm with slow edges, and the supply ramped from 0 V, all "
             "at 3.465 V and at -40 and 125 C, with the LO off and code 31. Each figure is the largest Vce of any "
             "npn13G2 group over the whole run, on the extracted core with the schematic bias, level shifter and "
             "buffer. The time is counted from EN starting to rise, or from the start of the supply ramp. A run "
             "passes when that Vce stays under 1.6 V and, at its end, the tail current and VBRF are within 1% of "
             "the power bench's settled levels (its last 100 ns).", "",
             "| Models | Temperature (C) | Case | Largest Vce (V) | Group | At (ns) | VBRF at the end (V) | "
             "Result | Run |", "|---|---|---|---|---|---|---|---|---|"]
    failures, passed = [], 0
    for result in results:
        reference = next((other for other in results if other.corner == result.corner
                          and other.temp == result.temp and other.case.startswith("power bench")), None)
        failed = verdicts(result, None if reference is result else reference)
        failures += [f"{result.corner}, {result.temp:.0f} C, {result.case}: {text}" for text in failed]
        passed += not failed
        if result.error:
            lines.append(f"| {result.corner} | {result.temp:.0f} | {result.case} | not read | | | | FAIL | "
                         f"`{result.run}` |")
            continue
        group, (vce, at) = max(result.peaks.items(), key=lambda item: item[1][0])
        lines.append(f"| {result.corner} | {result.temp:.0f} | {result.case} | {vce:.3f} | {group} | {at * 1e9:.1f} | "
                     f"{result.final[VBRF]:.4f} | {'FAIL' if failed else 'pass'} | `{result.run}` |")
    lines += ["", f"{passed} of {len(results)} runs pass.", ""]
    if failures:
        lines += ["## Failures", ""] + [f"- {text}" for text in failures] + [""]
    lines += ["## Runs", "",
              f"Made by `{COMMAND}` (`{SCRIPT}`) at commit {revision}. The netlists and the power bench's own runs "
              f"come from `{' '.join(command)}`"
              + (f", which exited with status {status}" if status else "") + ". Every other run is a deck of this "
              "script's in its own folder under build/wake-vce, beside its log and waveforms, that includes the "
              "header and cells.spice of the signoff run of its models and temperature, the top level, the bench's "
              f"source with its own EN or supply lines, and runs as `ngspice -b NAME.sp` on one thread with a "
              f"{STEP * 1e9:g} ns largest step; the power bench's own runs take 2 ns.", ""]
    if reuse:
        lines += [f"This document was written by `{SCRIPT} --reuse`, which kept the runs that an earlier `{COMMAND}` "
                  "had left in build/wake-vce wherever their decks were unchanged, and ran the rest.", ""]
    return "\n".join(lines), failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true", help="keep every run whose deck is unchanged")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    command = ["signoff", "sim", CONFIG, "power", "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in TEMPS), "--at", f"vdd={VDD}",
               "-j", str(arguments.jobs), "--out", str(OUT / "power")]
    status = 0
    if not (arguments.reuse and all((ROOT / bench_folder(c, t) / "power.dat").is_file()
                                    for c in CORNERS for t in TEMPS)):
        (ROOT / OUT).mkdir(parents=True, exist_ok=True)
        with open(ROOT / OUT / "power.log", "w") as log:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    results = [bench_result(corner, temp) for corner in CORNERS for temp in TEMPS]
    jobs = [(corner, temp, case) for corner in CORNERS for temp in TEMPS for case in CASES]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results += list(pool.map(lambda job: case_result(*job, arguments.reuse), jobs))
    results.sort(key=lambda result: (CORNERS.index(result.corner), result.temp))
    revision = power_records.commit()
    text, failures = report(results, command, status, revision, arguments.reuse)
    REPORT.write_text(text)
    print(f"wake-vce: wrote {relative(REPORT)}, {len(failures)} failures")
    for failure in failures:
        print(f"wake-vce: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
