#!/usr/bin/env python3
"""Run the short benches at the crossings of the specification's ranges and write doc/crossings.md."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
BENCHES = ["dcop", "pole", "dac", "top", "kick", "band"]
ROW = re.compile(r"^row (\w+), (.+?): (\S+) ?([^\s(]*) \((.+?)\) at (.+)$")


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [(corner["name"], corner) for corner in tomllib.load(handle)["corner"]]


def run(corner, jobs):
    out = ROOT / "build" / "crossings" / corner
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
               "--out", str(out.relative_to(ROOT)), "-j", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done.returncode, done.stdout + done.stderr


def rows(text):
    """Each row line that signoff sim printed: name, verdict, value with unit, bound, where."""
    found = []
    for line in text.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise ValueError(f"unparsed row line: {line}")
            found.append(match.groups())
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args()

    sections, failed = [], 0
    for name, corner in corners():
        command, code, text = run(name, args.jobs)
        conditions = (f"{corner['process']} MOS, {corner['vdd']} V, {corner['temp']} C, "
                      f"res {corner['res']}, cap {corner['cap']}, hbt {corner['hbt']}")
        lines = [f"## {name}", "", conditions, "", f"Command: `{' '.join(command)}`", ""]
        found = rows(text)
        if code != 0 or not found:
            failed += 1
            lines += [f"signoff sim exited {code} with {len(found)} rows read. Its last lines:", "", "```"]
            lines += text.strip().splitlines()[-8:] + ["```", ""]
        lines += ["| Row | Value | Bound | Verdict |", "|---|---|---|---|"]
        for row, verdict, value, unit, bound, _ in found:
            lines.append(f"| {row} | {value} {unit} | {bound} | {verdict} |")
            if not verdict.startswith("met"):
                failed += 1
        figures = [line for line in text.splitlines() if re.match(r"^\w+ \w+: \w+=", line)]
        lines += ["", "Figures as printed:", "", "```"] + figures + ["```", ""]
        sections.append("\n".join(lines))
        print(f"crossings: {name} done, exit {code}", flush=True)

    header = ["# Crossings", "",
              "Each block's short bench at the crossings of the supply, temperature and process ranges, "
              "with every row judged by signoff sim at that corner. The runs use whatever netlist the "
              "models configuration names for each cell (the extracted core once it is drawn), so signoff's "
              "'on the schematic' speaks of the bias, level shifter and buffer, which stay schematic. "
              "Made by `make crossings` (benches/crossings.py), which writes this file; "
              "a failed run or a missed row is listed as it came out.", ""]
    (ROOT / args.doc).write_text("\n".join(header + sections))
    print(f"crossings: {failed} missed rows or failed runs, written to {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
