#!/usr/bin/env python3
"""Production trim of one die: SAR at 27 C and 3.3 V on short runs, then the code held at the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enkdoubler20 import spectrum, trim, waveform

F0 = 10e9
TRIM_TEMP = 27
TRIM_VDD = 3.3

# decision runs: 1 ns of settling, then 10 cycles; held and untrimmed runs: 3 ns and 20 cycles
SHORT = {"stop": 2e-9, "cycles": 10}
FULL = {"stop": 5e-9, "cycles": 20}

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|transient op", re.I | re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim.py: {name} is not set; run this bench through signoff")
    return value


def deck(name, code, temp, vdd, run):
    bits = {f"code{bit}": (code >> bit) & 1 for bit in range(5)}
    params = " ".join(f"{key}={value}" for key, value in bits.items())
    return f"""enkdoubler20 trim run {name}: code {code} at {temp} C and {vdd} V
.include {environment("SIGNOFF_HEADER")}
.temp {temp}
.param vdd={vdd}
.include {environment("SIGNOFF_NETLIST")}
.include {ROOT}/spice/enkdoubler20.spice
.include {ROOT}/spice/inductor.spice
.param fin={F0:g} ain=0.4472 supkick=0 {params}
.include {ROOT}/benches/source.inc
.include {ROOT}/benches/code.inc
.control
save v(outp) v(outn)
tran 0.5p {run["stop"]:g} 0 0.5p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(outp) v(outn)
.endc
.end
"""


def simulate(name, code, temp, vdd, run):
    """f0 and 2f0 phasors of v(outp,outn) at one code."""
    folder = Path(environment("SIGNOFF_DIR"))
    (folder / f"{name}.sp").write_text(deck(name, code, temp, vdd, run))
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text):
        raise RuntimeError(f"ngspice run {name} failed, see {folder / name}.log")
    data = waveform.read(folder / f"{name}.dat")
    phasors = spectrum.harmonics(data["time"], data["v(outp)"] - data["v(outn)"], F0, run["cycles"],
                                 orders=(1, 2), source=data.source("v(outp)-v(outn)"))
    print(f"* {name}: code {code:2d}, {temp} C, {vdd} V: f0 {abs(phasors[1]) * 1e3:.4f} mV, "
          f"2f0 {abs(phasors[2]) * 1e3:.1f} mV", flush=True)
    return phasors


def main():
    # trim axis: the f0 that the full DAC span moves, at the trim conditions
    low = simulate("axis_0", 0, TRIM_TEMP, TRIM_VDD, SHORT)[1]
    high = simulate("axis_31", 31, TRIM_TEMP, TRIM_VDD, SHORT)[1]
    axis = high - low

    # SAR; a positive projection on the axis means the code is already too high
    def decide(code):
        return -trim.trim_axis_component(simulate(f"sar_{code}", code, TRIM_TEMP, TRIM_VDD, SHORT)[1], axis)

    decisions = []
    code = trim.sar(decide, bits=5, decisions=decisions)
    print("* decisions: " + ", ".join(f"{step.code}:{'up' if step.kept else 'down'}" for step in decisions))

    # held at the corner, and the untrimmed die for comparison
    temp, vdd = float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD"))
    held = simulate("held", code, temp, vdd, FULL)
    untrimmed = simulate("untrimmed", 16, temp, vdd, FULL)
    print(f"code = {code}")
    print(f"f1_dbc = {spectrum.suppression_db(held[1], held[2]):.6g}")
    print(f"f1_untrimmed_dbc = {spectrum.suppression_db(untrimmed[1], untrimmed[2]):.6g}")
    print(f"p2f0_held_dbm = {spectrum.dbm(held[2]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, waveform.WaveformError, trim.TrimError, ValueError) as error:
        sys.exit(f"trim.py: {error}")
