#!/usr/bin/env python3
"""The RF pair's mismatch factor d along and across the trim axis, into doc/rf-pair.md."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from enkdoubler20 import model, spectrum, waveform  # noqa: E402
import phase_budget  # noqa: E402
import post  # noqa: E402

OUT = Path("build/rf-pair")
REPORT = ROOT / "doc" / "rf-pair.md"
COMMAND = "make rf-pair"
TOP_LEVEL = Path("spice/enkdoubler20.spice")
COPIED = (Path("benches/top.sp"), Path("benches/source.inc"), Path("benches/code.inc"), TOP_LEVEL,
          Path("spice/inductor.spice"))
CORNERS = ("tt", "slow_cold", "fast_hot")
TEMPS = {"tt": 27.0, "slow_cold": -40.0, "fast_hot": 125.0}
RATIO = 0.02
UNITS = re.compile(r"(?im)^x\S+\s+XP\s+BP\s+EP\s+VEE\s+npn13G2\b")
SIDES = {"p": "XPR BP EP", "n": "XNR BN EN"}
F0 = 10e9


class PairError(Exception):
    pass


def side_units():
    """Units a side, counted in the RF pair's netlist."""
    count = len(UNITS.findall((ROOT / "spice" / "rfpair.spice").read_text()))
    if not count:
        raise PairError("spice/rfpair.spice holds no P-side npn13G2 unit")
    return count


def write_variant(name, line):
    return phase_budget.copy_with_lines(OUT / "variants" / name, COPIED, [line], "RF pair area step", root=ROOT)


def write_config(units):
    # With a sink on each side an area difference moves no DC current, so a voltage in series
    # with a base would measure nothing. The step is an extra unit of 2% of the side's area on P,
    # then on N, whose static equivalent is V_T ln 1.02
    nx = RATIO * units
    lines = ["# RF pair area steps, written by benches/rf_pair.py", 'include = "signoff/enkdoubler20.toml"', "",
             "[[bench]]", 'name = "rfpair_base"', 'deck = "benches/top.sp"', 'post = "python3 benches/post.py top"', ""]
    for side, pins in SIDES.items():
        folder = write_variant(side, f"xrfpairstep {pins} VEE npn13G2 Nx={nx:g} le=0.9u we=0.07u")
        lines += ["[[bench]]", f'name = "rfpair_{side}"', f'deck = "{folder / "benches/top.sp"}"',
                  'post = "python3 benches/post.py top"', ""]
    path = OUT / "rf_pair.toml"
    (ROOT / path).write_text("\n".join(lines))
    return path, nx


def simulate(config, benches, out, jobs, at=()):
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(CORNERS), "--samples", "0",
               "--out", str(out), "-j", str(jobs), *[item for pair in at for item in ("--at", pair)]]
    print("rf-pair: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(done.stdout + done.stderr)
    return command


def reading(out, bench, corner, tag=""):
    """f0 phasor of the output and DC of V(LOP, LON) in one run, or the reason there is none."""
    found = sorted((ROOT / out / "spec" / bench).glob(f"{corner}{tag}/top.dat"))
    if len(found) != 1:
        return f"{len(found)} top.dat files for {bench} at {corner}{tag}"
    try:
        data = waveform.read(found[0])
        cycles = post.top_window(data, F0, "the deck")
        time = data["time"]
        f0 = spectrum.harmonics(time, data["v(outp)"] - data["v(outn)"], F0, cycles, orders=(1,))[1]
        lo = spectrum.harmonics(time, data["v(xdut.lop)"] - data["v(xdut.lon)"], F0, cycles, orders=(0,))[0]
    except (OSError, ValueError, waveform.WaveformError) as error:
        return f"{found[0].relative_to(ROOT)}: {error}"
    return complex(f0), float(lo.real)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    units = side_units()
    config, nx = write_config(units)
    codes = OUT / "codes"
    steps = OUT / "steps"
    commands = [simulate(config, ["rfpair_base"], codes, args.jobs, at=("code3=0,1",)),
                simulate(config, ["rfpair_p", "rfpair_n"], steps, args.jobs)]

    rows, failures, factors = [], [], {}
    for corner in CORNERS:
        got = {"16": reading(codes, "rfpair_base", corner, "_code3_0*"),
               "24": reading(codes, "rfpair_base", corner, "_code3_1*"),
               "p": reading(steps, "rfpair_p", corner),
               "n": reading(steps, "rfpair_n", corner)}
        missing = {key: value for key, value in got.items() if isinstance(value, str)}
        if missing:
            failures += [f"{corner}, {key}: {value}" for key, value in missing.items()]
            rows.append(f"| {corner} | not measured | | | | |")
            continue
        vos = model.thermal_voltage(TEMPS[corner]) * math.log(1 + RATIO)
        axis, moved = got["24"][0] - got["16"][0], got["24"][1] - got["16"][1]
        if moved < 0:
            axis, moved = -axis, -moved
        axis_per_volt = axis / moved
        d = model.rf_pair_factor(got["p"][0], got["n"][0], vos, axis, moved / 8, codes=8)
        factors[corner] = d
        rows.append(f"| {corner} | {vos * 1e3:.3f} | {abs(got['p'][0] - got['n'][0]) * 1e3:.4f} | "
                    f"{abs(axis_per_volt):.4f} | {d.real:+.2f} | {d.imag:+.2f} |")

    lines = [
        "# RF pair mismatch factor", "",
        f"Made by `{COMMAND}` (`python3 benches/rf_pair.py`), on the extracted core with the schematic bias, "
        "level shifter and buffer, with no mismatch draw. It gives the factor d of the model record's RF-pair "
        "term: the f0 that an area difference between the RF pair's sides leaks, LO-referred, along the trim "
        "axis (real part) and across it (imaginary part), per volt of the difference's static equivalent.", "",
        f"Each side has {units} units. One run adds an npn13G2 of Nx = {nx:g} ({RATIO:.0%} of the side) in "
        "parallel with the P side at the top level, the other the same on the N side, both at code 16. Their "
        f"static equivalent is Vos = V_T ln {1 + RATIO:g}. The kit's card scales Is and the junction capacitances with Nx "
        "(the substrate capacitance as Nx^0.8), close to the area draw of its mismatch models. Two runs at codes 16 and 24 give the trim axis: "
        "the change of the output's f0 phasor over the change of the DC of V(LOP, LON). Every run is the top "
        "bench's 4 ns transient at 10 GHz and 0 dBm, f0 over the measured window.", "",
        "Commands:", "", *[f"- `{' '.join(command)}`" for command in commands], "",
        "| Corner | Vos (mV) | abs f0(P) - f0(N) (mV) | abs axis (V/V) | d along | d across |",
        "|---|---|---|---|---|---|", *rows, ""]
    if failures:
        lines += ["## Failed runs", "", *[f"- {failure}" for failure in failures], ""]
    REPORT.write_text("\n".join(lines))
    print(f"rf-pair: wrote {REPORT.relative_to(ROOT)}")
    for corner, d in factors.items():
        print(f"rf-pair: {corner}: d = {d.real:+.3f} {d.imag:+.3f}j")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
