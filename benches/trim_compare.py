#!/usr/bin/env python3
"""SAR code of the trim bench against the best of 32 full-length runs, on fixed mismatch samples at tt."""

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
SAMPLES = (1, 3, 9)
SIM_SAMPLES = 10
JOBS = 3
OUT = ROOT / "build" / "trim-compare"
REPORT = ROOT / "doc" / "trim-compare.md"

F0 = 10e9
TRIM_TEMP = 27
TRIM_VDD = 3.3
# every code on its own fresh transient, 3 ns of settling and 20 cycles
FULL_STOP = 5e-9
FULL_CYCLES = 20

SIGNOFF = ["signoff", "sim", CONFIG, "trim", "--corner", "tt", "--samples", str(SIM_SAMPLES), "-j", str(JOBS),
           "--out", str(OUT.relative_to(ROOT) / "signoff")]
COMMAND = "make trim-compare"


class CompareError(Exception):
    pass


def bench_figures(sample):
    """Code and figures that the trim bench printed for one sample."""
    folder = OUT / "signoff" / "spec" / "trim" / f"tt_sample_{sample}"
    log = folder / "command.log"
    if not log.is_file():
        raise CompareError(f"{log.relative_to(ROOT)} is missing, so the bench did not run sample {sample}")
    figures = {}
    for name in ("code", "f1_dbc", "f1_untrimmed_dbc"):
        found = re.findall(rf"^{name} = (\S+)$", log.read_text(errors="replace"), re.M)
        if len(found) != 1:
            raise CompareError(f"{log.relative_to(ROOT)} prints {name} {len(found)} times, not once")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise CompareError(f"{log.relative_to(ROOT)}: {name} = {found[0]} is not a number") from None
    if figures["code"] != int(figures["code"]) or not 0 <= figures["code"] < trim.CODES:
        raise CompareError(f"{log.relative_to(ROOT)}: code {figures['code']} is not a trim code")
    figures["code"] = int(figures["code"])
    return folder, figures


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


def sweep(sample, source):
    """f0 and 2f0 phasors at every code, each from its own transient on the sample's own deck."""
    folder = OUT / f"sample_{sample}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(source))
    # ngspice finds the kit's compiled models through the start-up file that signoff wrote
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(OUT / "signoff" / "spice"))
    phasors = {}
    with session.Session("sweep.sp", folder, "sweep.log", environment=environment) as ngspice:
        ngspice.run(["save v(outp) v(outn)", "set wr_singlescale", "set wr_vecnames"])
        for code in range(trim.CODES):
            ngspice.run([f"alter vt{bit} dc={TRIM_VDD * ((code >> bit) & 1):g}" for bit in range(5)]
                        + [f"tran 0.5p {FULL_STOP:g} 0 0.5p", f"wrdata code_{code}.dat v(outp) v(outn)", "destroy all"])
            data = waveform.read(folder / f"code_{code}.dat")
            phasors[code] = spectrum.harmonics(data["time"], data["v(outp)"] - data["v(outn)"], F0, FULL_CYCLES,
                                               orders=(1, 2), source=data.source("v(outp)-v(outn)"))
            print(f"* sample {sample}, code {code:2d}: f0 {abs(phasors[code][1]) * 1e3:.4f} mV", flush=True)
    return phasors


def compare(sample):
    source, figures = bench_figures(sample)
    phasors = sweep(sample, source)
    best, _ = trim.best_code({code: value[1] for code, value in phasors.items()})
    axis = phasors[31][1] - phasors[0][1]
    dbc = {code: spectrum.suppression_db(value[1], value[2]) for code, value in phasors.items()}
    along = {code: trim.trim_axis_component(value[1], axis) for code, value in phasors.items()}
    return {"figures": figures, "best": best, "dbc": dbc, "along": along, "f0": {c: abs(v[1]) for c, v in phasors.items()}}


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown (git describe failed)"


def report(results, failures):
    lines = ["# Trim search against a full sweep", "",
             f"Made by `{COMMAND}` (`python3 benches/trim_compare.py`) at commit {commit()}, on the extracted core "
             "with the schematic bias, level shifter and buffer. "
             f"It runs `{' '.join(SIGNOFF)}`, then runs every trim code of samples "
             f"{', '.join(map(str, SAMPLES))} on its own fresh transient of {FULL_STOP * 1e9:g} ns "
             f"(f0 over the last {FULL_CYCLES} cycles) at {TRIM_TEMP} C and {TRIM_VDD} V, "
             "on the header and cells that signoff wrote for each sample. "
             "The SAR passes when its code lies within one code of the code with the smallest f0.", ""]
    if results:
        lines += ["| Sample | SAR code | Best code | Apart | f0 at SAR code (dBc) | f0 at best code (dBc) | "
                  "f0 at code 16 (dBc) | Bench, held (dBc) | Result |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for sample, result in sorted(results.items()):
            code, best = result["figures"]["code"], result["best"]
            verdict = "pass" if abs(code - best) <= 1 else "FAIL"
            lines.append(f"| {sample} | {code} | {best} | {abs(code - best)} | {result['dbc'][code]:.1f} | "
                         f"{result['dbc'][best]:.1f} | {result['dbc'][16]:.1f} | "
                         f"{result['figures']['f1_dbc']:.1f} | {verdict} |")
        lines += ["", "f0 by code on the full-length runs, as its magnitude and its part along the trim axis "
                      "(f0 at code 31 less f0 at code 0), in mV:", ""]
        samples = sorted(results)
        lines.append("| Code | " + " | ".join(f"Sample {sample} | along" for sample in samples) + " |")
        lines.append("|---|" + "---|---|" * len(samples))
        for code in range(trim.CODES):
            cells = [f"{results[s]['f0'][code] * 1e3:.3f} | {results[s]['along'][code] * 1e3:+.3f}" for s in samples]
            lines.append(f"| {code} | " + " | ".join(cells) + " |")
    if failures:
        lines += ["", "## Failures", ""]
        lines += [f"- {failure}" for failure in failures]
    REPORT.write_text("\n".join(lines) + "\n")


def main():
    failures = []
    results = {}
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "signoff.log", "w") as log:
        done = subprocess.run(SIGNOFF, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        failures.append(f"`{' '.join(SIGNOFF)}` exited with status {done.returncode} "
                        f"(see build/trim-compare/signoff.log)")
    else:
        with ThreadPoolExecutor(JOBS) as pool:
            futures = {sample: pool.submit(compare, sample) for sample in SAMPLES}
        for sample, future in futures.items():
            try:
                results[sample] = future.result()
            except (CompareError, session.SessionError, waveform.WaveformError, ValueError) as error:
                failures.append(f"sample {sample}: {error}")
            except Exception as error:
                failures.append(f"sample {sample}: {type(error).__name__}: {error}")
                traceback.print_exc()
        for sample, result in sorted(results.items()):
            apart = abs(result["figures"]["code"] - result["best"])
            if apart > 1:
                failures.append(f"sample {sample}: the SAR chose code {result['figures']['code']}, "
                                f"{apart} codes from the best code {result['best']}")
    report(results, failures)
    print(REPORT.read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
