#!/usr/bin/env python3
"""SAR code of the trim bench against the best of 32 full-length runs, on fixed mismatch samples."""

import argparse
import os
import re
import subprocess
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enkdoubler20 import session, spectrum, trim, waveform

CONFIG = "signoff/enkdoubler20.toml"
OUT = ROOT / "build" / "trim-compare"
REPORT = ROOT / "doc" / "trim-compare.md"
COMMAND = "make trim-compare"

F0 = 10e9
TRIM_TEMP = 27
TRIM_VDD = 3.3

# the search runs at 27 C and 3.3 V on each process's models, so the ss and ff samples
# are taken at the slow_cold and fast_hot corners moved to that temperature and supply
CASES = (("tt", 1), ("tt", 3), ("tt", 9), ("slow_cold", 4), ("fast_hot", 4))
AT = ("--at", f"temp={TRIM_TEMP}", "--at", f"vdd={TRIM_VDD}")
RUNS = {
    "tt": ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", "9", "-j", "3",
           "--out", "build/trim-compare/tt"],
    "other": ["signoff", "sim", CONFIG, "trim", "--corner", "slow_cold,fast_hot", "--samples", "4", *AT, "-j", "4",
              "--out", "build/trim-compare/other"],
}
JOBS = len(CASES)

# every code on its own fresh transient from the operating point at that code: 2 ns of
# settling and 10 cycles, at the bench's own 1 ps step
FULL_STOP = 3e-9
FULL_CYCLES = 10
FULL_STEP = 1e-12


class CompareError(Exception):
    pass


def relative(text):
    return str(text).replace(f"{ROOT}/", "")


def bench_folder(corner, sample):
    run = OUT / ("tt" if corner == "tt" else "other")
    found = sorted((run / "spec" / "trim").glob(f"{corner}*_sample_{sample}"))
    if len(found) != 1:
        raise CompareError(f"expected one trim folder for {corner} sample {sample} under {relative(run)}, "
                           f"found {[path.name for path in found]}")
    return run, found[0]


def bench_figures(corner, sample):
    """Code and figures that the trim bench printed for one sample, and its run folder."""
    run, folder = bench_folder(corner, sample)
    log = folder / "command.log"
    if not log.is_file():
        raise CompareError(f"{relative(log)} is missing, so the bench did not run {corner} sample {sample}")
    text = log.read_text(errors="replace")
    figures = {}
    for name in ("code", "f1_dbc", "f1_untrimmed_dbc"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise CompareError(f"{relative(log)} prints {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise CompareError(f"{relative(log)}: {name} = {found[0]} is not a number") from None
    if figures["code"] != int(figures["code"]) or not 0 <= figures["code"] < trim.CODES:
        raise CompareError(f"{relative(log)}: code {figures['code']} is not a trim code")
    figures["code"] = int(figures["code"])
    decisions = re.findall(r"^\* decisions: (.*)$", text, re.M)
    figures["decisions"] = decisions[0] if len(decisions) == 1 else "not printed"
    return run, folder, figures


def deck(source):
    return f"""enkdoubler20 trim sweep: every code on a fresh full-length run at {TRIM_TEMP} C and {TRIM_VDD} V
.include {source / "header.spice"}
.temp {TRIM_TEMP}
.param vdd={TRIM_VDD}
.include {source / "cells.spice"}
.include {ROOT}/spice/enkdoubler20.spice
.include {ROOT}/spice/inductor.spice
.param fin={F0:g} ain=0.4472 supkick=0 code0=0 code1=0 code2=0 code3=0 code4=0
.include {ROOT}/benches/source.inc
.include {ROOT}/benches/code.inc
.options rshunt=1e12
.end
"""


def sweep(name, run, source):
    """f0 and 2f0 phasors at every code, each from its own transient on the sample's own deck."""
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(source))
    # ngspice finds the kit's compiled models through the start-up file that signoff wrote
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run / "spice"))
    phasors = {}
    with session.Session("sweep.sp", folder, "sweep.log", environment=environment) as ngspice:
        ngspice.run(["set wr_singlescale", "set wr_vecnames"])
        for code in range(trim.CODES):
            # A second tran in one session met "timestep too small" at its first time point,
            # so each code is parsed afresh; reset keeps the sample's mismatch draw.
            ngspice.run([f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(5)]
                        + ["reset", "save v(outp) v(outn)", f"tran {FULL_STEP:g} {FULL_STOP:g} 0 {FULL_STEP:g}",
                           f"wrdata code_{code}.dat v(outp) v(outn)", "destroy all"])
            data = waveform.read(folder / f"code_{code}.dat")
            phasors[code] = spectrum.harmonics(data["time"], data["v(outp)"] - data["v(outn)"], F0, FULL_CYCLES,
                                               orders=(1, 2), source=data.source("v(outp)-v(outn)"))
            print(f"* {name}, code {code:2d}: f0 {abs(phasors[code][1]) * 1e3:.4f} mV", flush=True)
    return phasors


def compare(corner, sample):
    run, source, figures = bench_figures(corner, sample)
    phasors = sweep(f"{corner}_sample_{sample}", run, source)
    best, _ = trim.best_code({code: value[1] for code, value in phasors.items()})
    axis = phasors[31][1] - phasors[0][1]
    dbc = {code: spectrum.suppression_db(value[1], value[2]) for code, value in phasors.items()}
    along = {code: trim.trim_axis_component(value[1], axis) for code, value in phasors.items()}
    return {"figures": figures, "best": best, "dbc": dbc, "along": along, "f0": {c: abs(v[1]) for c, v in phasors.items()}}


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown (git describe failed)"


def report(results, failures, reused):
    names = ", ".join(f"{corner} sample {sample}" for corner, sample in CASES)
    lines = ["# Trim search against a full sweep", "",
             f"Made by `{COMMAND}` (`python3 benches/trim_compare.py`) at commit {commit()}, on the extracted core "
             "with the schematic bias, level shifter and buffer. It runs the trim bench with "
             f"`{' '.join(RUNS['tt'])}` and `{' '.join(RUNS['other'])}`, then runs every trim code of {names} "
             f"on its own fresh transient of {FULL_STOP * 1e9:g} ns at {FULL_STEP * 1e12:g} ps steps "
             f"(f0 over the last {FULL_CYCLES} cycles) at {TRIM_TEMP} C and {TRIM_VDD} V, on the header and cells "
             "that signoff wrote for each sample. The slow_cold and fast_hot samples use those corners' process, "
             "resistor, capacitor and HBT models. "
             "The SAR passes when its code lies within one code of the code with the smallest f0.", ""]
    if reused:
        lines[-2] += (" This record was written by `python3 benches/trim_compare.py --reuse`, which ran the sweeps "
                      "alone on the trim bench's runs that an earlier `make trim-compare` had left in "
                      "build/trim-compare.")
    if results:
        lines += ["| Models | Sample | SAR code | Best code | Apart | f0 at SAR code (dBc) | f0 at best code (dBc) | "
                  "f0 at code 16 (dBc) | Bench, held (dBc) | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for (corner, sample), result in results.items():
            code, best = result["figures"]["code"], result["best"]
            verdict = "pass" if abs(code - best) <= 1 else "FAIL"
            lines.append(f"| {corner} | {sample} | {code} | {best} | {abs(code - best)} | {result['dbc'][code]:.1f} | "
                         f"{result['dbc'][best]:.1f} | {result['dbc'][16]:.1f} | "
                         f"{result['figures']['f1_dbc']:.1f} | {verdict} |")
        lines += ["", "The bench's decisions, as code and the way the bit went:", ""]
        lines += [f"- {corner} sample {sample}: {result['figures']['decisions']}"
                  for (corner, sample), result in results.items()]
        lines += ["", "f0 by code on the full-length runs, as its magnitude and its part along the trim axis "
                      "(f0 at code 31 less f0 at code 0), in mV:", ""]
        cases = list(results)
        lines.append("| Code | " + " | ".join(f"{corner} {sample} | along" for corner, sample in cases) + " |")
        lines.append("|---|" + "---|---|" * len(cases))
        for code in range(trim.CODES):
            cells = [f"{results[case]['f0'][code] * 1e3:.3f} | {results[case]['along'][code] * 1e3:+.3f}"
                     for case in cases]
            lines.append(f"| {code} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "## Failures", ""]
        lines += [f"- {relative(failure)}" for failure in failures]
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="keep the trim bench's runs already in build/trim-compare and run the sweeps alone")
    arguments = parser.parse_args()
    failures = []
    results = {}
    OUT.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(RUNS)) as pool:
        done = {name: pool.submit(subprocess.run, command, cwd=ROOT, stdout=open(OUT / f"{name}.log", "w"),
                                  stderr=subprocess.STDOUT)
                for name, command in RUNS.items() if not arguments.reuse}
    for name, future in done.items():
        if future.result().returncode != 0:
            failures.append(f"`{' '.join(RUNS[name])}` exited with status {future.result().returncode} "
                            f"(see build/trim-compare/{name}.log)")

    with ThreadPoolExecutor(JOBS) as pool:
        futures = {case: pool.submit(compare, *case) for case in CASES}
    for case, future in futures.items():
        try:
            results[case] = future.result()
        except (CompareError, session.SessionError, waveform.WaveformError, ValueError) as error:
            failures.append(f"{case[0]} sample {case[1]}: {error}")
        except Exception as error:
            failures.append(f"{case[0]} sample {case[1]}: {type(error).__name__}: {error}")
            traceback.print_exc()
    for (corner, sample), result in results.items():
        apart = abs(result["figures"]["code"] - result["best"])
        if apart > 1:
            failures.append(f"{corner} sample {sample}: the SAR chose code {result['figures']['code']}, "
                            f"{apart} codes from the best code {result['best']}")
    report(results, failures, arguments.reuse)
    print(REPORT.read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
