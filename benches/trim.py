#!/usr/bin/env python3
"""Production trim of one die: SAR at 27 C and 3.3 V, then the code held at the corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from enkdoubler20 import session, spectrum, transient, trim, waveform

F0 = 10e9
TRIM_TEMP = 27
TRIM_VDD = 3.3
UNTRIMMED = 16

# One transient a session, with the code changed while the run is paused. The LO settles
# 1.5 ns after the start (0.5 ns soft start). After a code step V(LOP,LON) settles within
# 0.3 ns, but f0 keeps a tail for some ns that grows with the step (0.3 mV after the
# 0 to 31 to 16 swing, ss at 27 C). So the search restarts from power-up at code 16 after
# the axis, and the held figure comes from a session that starts at the held code.
STEP = 0.5e-12
START_SETTLE = 1.5e-9
CODE_SETTLE = 0.2e-9
UNTRIMMED_SETTLE = 0.5e-9
DECISION_CYCLES = 4
HELD_CYCLES = 10


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"trim.py: {name} is not set; run this bench through signoff")
    return value


def deck(name, temp, vdd, code):
    bits = " ".join(f"code{bit}={(code >> bit) & 1}" for bit in range(5))
    return f"""enkdoubler20 trim session {name}: {temp} C and {vdd} V
.include {environment("SIGNOFF_HEADER")}
.temp {temp}
.param vdd={vdd}
.include {environment("SIGNOFF_NETLIST")}
.include {ROOT}/spice/enkdoubler20.spice
.include {ROOT}/spice/inductor.spice
.param fin={F0:g} ain=0.4472 supkick=0 {bits}
.include {ROOT}/benches/source.inc
.include {ROOT}/benches/code.inc
.options rshunt=1e12
.end
"""


class Run:
    """The trim deck run in segments, with the f0 and 2f0 of each segment."""

    def __init__(self, name, temp, vdd, code):
        self.name = name
        self.temp = temp
        self.vdd = vdd
        self.transient = transient.Transient(environment("SIGNOFF_DIR"), name, deck(name, temp, vdd, code), code, vdd,
                                             ["v(outp)", "v(outn)"], step=STEP)

    def segment(self, label, code, settle, cycles, fresh=False):
        """Hold the code for settle, then measure the last cycles; phasors of v(outp,outn)."""
        data, end = self.transient.segment(code, settle, cycles / F0, fresh=fresh)
        phasors = spectrum.harmonics(data["time"], data["v(outp)"] - data["v(outn)"], F0, cycles, orders=(1, 2),
                                     end=end, source=data.source(f"v(outp)-v(outn) of {label}"))
        print(f"* {label}: code {code:2d}, {self.temp} C, {self.vdd} V, {cycles} cycles to {end * 1e9:.2f} ns: "
              f"f0 {phasors[1].real * 1e3:+.4f}{phasors[1].imag * 1e3:+.4f}j mV, 2f0 {abs(phasors[2]) * 1e3:.1f} mV",
              flush=True)
        return phasors

    def close(self):
        self.transient.close()

    def kill(self):
        self.transient.kill()


def search(run):
    """SAR along the trim axis, which this die's own codes 0 and 31 give."""
    low = run.segment("axis_0", 0, START_SETTLE, DECISION_CYCLES)[1]
    high = run.segment("axis_31", 31, CODE_SETTLE, DECISION_CYCLES)[1]
    axis = high - low
    readings = {0: low, 31: high}
    readings[16] = run.segment("sar_16", 16, START_SETTLE, DECISION_CYCLES, fresh=True)[1]

    # a positive projection on the axis means the code is already too high
    def decide(code):
        if code not in readings:
            readings[code] = run.segment(f"sar_{code}", code, CODE_SETTLE, DECISION_CYCLES)[1]
        return -trim.trim_axis_component(readings[code], axis)

    decisions = []
    code = trim.sar(decide, bits=5, decisions=decisions)
    print("* decisions: " + ", ".join(f"{step.code}:{'up' if step.kept else 'down'}" for step in decisions))
    print(f"* along the axis, mV: " + ", ".join(f"{step.code}:{-step.reading * 1e3:+.4f}" for step in decisions))
    return code


def main():
    temp, vdd = float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD"))
    runs = []
    try:
        trimming = Run("trim", TRIM_TEMP, TRIM_VDD, 0)
        runs.append(trimming)
        code = search(trimming)
        trimming.close()

        # held at the corner from power-up, then the untrimmed die for comparison
        corner = Run("corner", temp, vdd, code)
        runs.append(corner)
        held = corner.segment("held", code, START_SETTLE, HELD_CYCLES)
        untrimmed = corner.segment("untrimmed", UNTRIMMED, UNTRIMMED_SETTLE, HELD_CYCLES)
        corner.close()
    except BaseException:
        for run in runs:
            run.kill()
        raise

    print(f"code = {code}")
    print(f"f1_dbc = {spectrum.suppression_db(held[1], held[2]):.6g}")
    print(f"f1_untrimmed_dbc = {spectrum.suppression_db(untrimmed[1], untrimmed[2]):.6g}")
    print(f"p2f0_held_dbm = {spectrum.dbm(held[2]):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (session.SessionError, waveform.WaveformError, trim.TrimError, ValueError) as error:
        sys.exit(f"trim.py: {error}")
