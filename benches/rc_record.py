#!/usr/bin/env python3
"""Band bench on the core extracted with resistance, beside the capacitance-only run; writes doc/rc-record.md."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "enkdoubler20.toml"
BUILD = ROOT / "build" / "rc"
DOC = "doc/rc-record.md"
CORNERS = ("tt", "slow_cold", "fast_hot")
FREQUENCIES = ("9.5", "10", "10.5")

# agreement that lets CI's capacitance-only extraction stand for the drawn RF tracks
PHASE_DEG = 1.0
POWER_DB = 0.2

POINT = re.compile(r"^\* ([\d.]+) GHz: p2f0 (\S+) dBm, .*quadrature error (\S+) deg")


class RecordError(Exception):
    pass


def rc_config(text):
    """The models configuration with the core's [[cell]] extracted with resistance as well."""
    cell = re.search(r'(?m)^\[\[cell\]\]\nname = "core"\n', text)
    if not cell:
        raise RecordError(f"{CONFIG.name} has no [[cell]] for core")
    if "parasitics" in text:
        raise RecordError(f"{CONFIG.name} already sets parasitics")
    return text[:cell.end()] + 'parasitics = "rc"\n' + text[cell.end():]


def run(config, out, jobs):
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "band", "--corner", ",".join(CORNERS),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-8:])
        raise RecordError(f"{' '.join(command)} exited {done.returncode}:\n{tail}")
    return command


def points(out):
    """p2f0 and quadrature error at each corner and frequency, from the band bench's post logs."""
    found = {}
    for corner in CORNERS:
        log = out / "spec" / "band" / corner / "post.log"
        if not log.is_file():
            raise RecordError(f"{log.relative_to(ROOT)} is missing")
        for line in log.read_text().splitlines():
            match = POINT.match(line)
            if match:
                found[(corner, match.group(1))] = (float(match.group(2)), float(match.group(3)))
        for frequency in FREQUENCIES:
            if (corner, frequency) not in found:
                raise RecordError(f"{log.relative_to(ROOT)} has no line for {frequency} GHz")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()

    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / "enkdoubler20_rc.toml"
    try:
        config.write_text(rc_config(CONFIG.read_text()))
        commands = {name: run(path, BUILD / name, args.jobs)
                    for name, path in (("c", CONFIG), ("rc", config))}
        c_points, rc_points = points(BUILD / "c"), points(BUILD / "rc")
    except RecordError as error:
        sys.exit(f"rc_record.py: {error}")

    lines = ["# Band bench with the core's track resistance", "",
             "CI extracts the drawn core's capacitance only, so the RF tracks' resistance is never simulated there. "
             "This record runs the band bench twice on the extracted core, once as CI does and once with "
             f"`parasitics = \"rc\"` on the core, and holds the two within {PHASE_DEG:g} deg of quadrature error and "
             f"{POWER_DB:g} dB of 2f0 at every point. The bias, level shifter and buffer are schematic in both.", "",
             f"Made by `make rc-record` (benches/rc_record.py), which writes this file. Runs: "
             f"`{' '.join(commands['c'])}` and `{' '.join(commands['rc'])}`, the second on a copy of the "
             "models configuration written to build/rc.", "",
             "| Corner | fin (GHz) | p2f0 C (dBm) | p2f0 RC (dBm) | moved (dB) | error C (deg) | error RC (deg) | moved (deg) |",
             "|---|---|---|---|---|---|---|---|"]
    worst_db = worst_deg = 0.0
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            (p_c, e_c), (p_rc, e_rc) = c_points[(corner, frequency)], rc_points[(corner, frequency)]
            worst_db, worst_deg = max(worst_db, abs(p_rc - p_c)), max(worst_deg, abs(e_rc - e_c))
            lines.append(f"| {corner} | {frequency} | {p_c:.2f} | {p_rc:.2f} | {p_rc - p_c:+.2f} | "
                         f"{e_c:.1f} | {e_rc:.1f} | {e_rc - e_c:+.1f} |")
    agree = worst_db <= POWER_DB and worst_deg <= PHASE_DEG
    lines += ["", f"The largest moves are {worst_db:.2f} dB and {worst_deg:.1f} deg, so the two "
              + ("agree within the record's bounds." if agree else "do not agree within the record's bounds."), ""]
    (ROOT / DOC).write_text("\n".join(lines))
    print(f"rc_record.py: {worst_db:.2f} dB, {worst_deg:.1f} deg at worst, written to {DOC}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
