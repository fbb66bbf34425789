#!/usr/bin/env python3
"""Production trim of one die: SAR at 27 C and 3.3 V, then the code held at the corner."""

import math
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

# One transient a session, with the code changed while the run is paused. The search
# starts from power-up at code 16. After a code step the DAC's steering nodes return over
# about 1 ns, more for larger steps, so each reading waits in proportion to the step. A
# reading needs only enough cycles to tell the sign of half a step along the trim axis
# (about 0.11 mV of f0) from its own errors (design note Trim search on the extracted core)
STEP = 1e-12
POWER_UP_SETTLE = 1.0e-9
STEP_SETTLE = 0.6e-9
SETTLE_PER_CODE = 0.05e-9
DECISION_CYCLES = 2
HELD_CYCLES = 4


def settle_after(previous, code):
    return STEP_SETTLE + SETTLE_PER_CODE * abs(code - previous)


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
    """SAR along this die's own trim axis; the first reading, at code 16, is from power-up."""
    phasors = {}

    def read(code):
        settle = settle_after(run.transient.code, code) if phasors else POWER_UP_SETTLE
        phasors[code] = run.segment(f"sar_{code}", code, settle, DECISION_CYCLES)
        return phasors[code][1]

    code, readings, decisions = trim.search_on_axis(read)
    axis = readings[24] - readings[UNTRIMMED]
    print("* decisions: " + ", ".join(f"{step.code}:{'up' if step.kept else 'down'}" for step in decisions))
    print("* along the axis, mV: " + ", ".join(
        f"{number}:{trim.trim_axis_component(value, axis) * 1e3:+.4f}" for number, value in readings.items()))
    return code, phasors


def at_trim_condition(temp, vdd):
    return math.isclose(temp, TRIM_TEMP) and math.isclose(vdd, TRIM_VDD)


def main():
    temp, vdd = float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD"))
    session.only_at(F0, "the trim bench")
    runs = []
    try:
        trimming = Run("trim", TRIM_TEMP, TRIM_VDD, UNTRIMMED)
        runs.append(trimming)
        code, phasors = search(trimming)

        # at the trim's own temperature and supply the session goes on at the held code, and the
        # search's power-up reading at code 16 is the untrimmed one; elsewhere the held code
        # starts from power-up at the corner, and code 16 follows it
        if at_trim_condition(temp, vdd):
            held = trimming.segment("held", code, settle_after(trimming.transient.code, code), HELD_CYCLES)
            untrimmed = phasors[UNTRIMMED]
            trimming.close()
        else:
            trimming.close()
            corner = Run("corner", temp, vdd, code)
            runs.append(corner)
            held = corner.segment("held", code, POWER_UP_SETTLE, HELD_CYCLES)
            untrimmed = corner.segment("untrimmed", UNTRIMMED, settle_after(code, UNTRIMMED), DECISION_CYCLES)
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
