#!/usr/bin/env python3
"""Drawn RF tracks' series resistance against the capacitance-only extraction; writes doc/rc-record.md."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/enkdoubler20.toml")
CORE_CONFIG = Path("signoff/core.toml")
TOP_LEVEL = Path("spice/enkdoubler20.spice")
BUILD = Path("build/rc")
DOC = "doc/rc-record.md"
CORNERS = ("tt", "slow_cold", "fast_hot")
FREQUENCIES = ("9.5", "10", "10.5")
RF_NETS = ("EP", "EN", "BP", "BN", "XPR", "XNR", "XPQ", "XNQ")

# agreement that lets CI's capacitance-only extraction stand for the drawn RF tracks
PHASE_DEG = 1.0
POWER_DB = 0.2

# series resistance of each RF net from the core's pin to its units, ohm, from the drawn widths
# and lengths and the kit's sheet and cut resistances (design note Series resistance of the RF
# array's tracks). BP and BN meet the divider inside the core, so theirs has no pin to sit at.
ESTIMATES = {"EP": 0.57, "EN": 0.57, "XPR": 1.7, "XNR": 1.7, "XPQ": 1.2, "XNQ": 1.2}

POINT = re.compile(r"^\* ([\d.]+) GHz: p2f0 (\S+) dBm, .*quadrature error (\S+) deg")


class RecordError(Exception):
    pass


def rc_core_config(text):
    """The core's own configuration with its cell extracted with resistance as well."""
    cell = re.search(r'(?m)^\[\[cell\]\]\nname = "core"\n', text)
    if not cell:
        raise RecordError(f"{CORE_CONFIG} has no [[cell]] for core")
    if "parasitics" in text:
        raise RecordError(f"{CORE_CONFIG} already sets parasitics")
    return text[:cell.end()] + 'parasitics = "rc"\n' + text[cell.end():]


def resistors_on(netlist, nets=RF_NETS):
    """Resistors of the extracted core that touch each net, as (count, ohms in all)."""
    found = {net: [0, 0.0] for net in nets}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("r"):
            continue
        value = re.match(r"([\d.eE+-]+)", fields[3])
        for net in nets:
            if net in (fields[1].upper(), fields[2].upper()) and value:
                found[net][0] += 1
                found[net][1] += float(value.group(1))
    return found


def core_ports(path=ROOT / "spice" / "core.spice"):
    """The core's pins in the order of its .subckt line."""
    found = re.search(r"(?im)^\.subckt\s+core\s+(.*(?:\n\+.*)*)", path.read_text())
    if not found:
        raise RecordError(f"{path.name} has no .subckt core line")
    return found.group(1).replace("\n+", " ").upper().split()


def with_track_resistance(text, estimates=ESTIMATES, ports=None):
    """The top level with each estimated resistance in series between a core pin and the net on it."""
    ports = core_ports() if ports is None else ports
    line = re.search(r"(?m)^xcore .*(?:\n\+.*)*", text)
    if not line:
        raise RecordError(f"{TOP_LEVEL} has no xcore instance")
    fields = line.group(0).replace("\n+", " ").split()
    if len(fields) != len(ports) + 2:
        raise RecordError(f"xcore in {TOP_LEVEL} has {len(fields) - 2} connections for the core's {len(ports)} pins")
    added = []
    for pin, ohms in estimates.items():
        if pin not in ports:
            raise RecordError(f"the core has no pin {pin}")
        index = ports.index(pin) + 1
        net = fields[index]
        fields[index] = f"{net}_PIN"
        added.append(f"rtrack{pin.lower()} {net}_PIN {net} {ohms:g}")
    ends = re.search(r"(?im)^\.ends\s+enkdoubler20\b", text)
    if not ends:
        raise RecordError(f"{TOP_LEVEL} has no .ends enkdoubler20")
    body = text[:line.start()] + " ".join(fields) + text[line.end():ends.start()]
    return body + "* drawn track resistance, estimated\n" + "\n".join(added) + "\n" + text[ends.start():]


def write_variant():
    folder = BUILD / "tracks"
    if (ROOT / folder).exists():
        shutil.rmtree(ROOT / folder)
    includes = sorted(path.relative_to(ROOT) for path in (ROOT / "benches").glob("*.inc"))
    for source in (Path("benches/band.sp"), *includes, TOP_LEVEL, Path("spice/inductor.spice")):
        (ROOT / folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, ROOT / folder / source)
    path = ROOT / folder / TOP_LEVEL
    path.write_text(with_track_resistance(path.read_text()))
    return folder


def write_config(variant):
    # both runs under names that feed no row, so that signoff sim adds no runs of its own
    lines = [f"# band bench with and without the drawn tracks' resistance, written by benches/rc_record.py",
             f'include = "{CONFIG}"', ""]
    for name, deck in (("band_c", Path("benches/band.sp")), ("band_tracks", variant / "benches/band.sp")):
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck}"', 'post = "python3 benches/post.py band"', ""]
    path = BUILD / "tracks.toml"
    (ROOT / path).write_text("\n".join(lines))
    return path


def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-8:])
        raise RecordError(f"{' '.join(map(str, command))} exited {done.returncode}:\n{tail}")
    return done.stdout


def extraction_attempt():
    """Extract the core with resistance once, count the resistors on its RF nets, then restore."""
    config = BUILD / "core_rc.toml"
    (ROOT / config).write_text(rc_core_config((ROOT / CORE_CONFIG).read_text()))
    command = ["signoff", "extract", str(config), "core"]
    run(command)
    netlist = (ROOT / "build/extracted/core.spice").read_text()
    shutil.copy(ROOT / "build/extracted/core.spice", ROOT / BUILD / "core_rc.spice")
    run(["signoff", "extract", str(CORE_CONFIG), "core"])
    return command, resistors_on(netlist)


def points(out, bench):
    """p2f0 and quadrature error at each corner and frequency, from the band bench's post logs."""
    found = {}
    for corner in CORNERS:
        log = ROOT / out / "spec" / bench / corner / "post.log"
        if not log.is_file():
            raise RecordError(f"{out}/spec/{bench}/{corner}/post.log is missing")
        for line in log.read_text().splitlines():
            match = POINT.match(line)
            if match:
                found[(corner, match.group(1))] = (float(match.group(2)), float(match.group(3)))
        for frequency in FREQUENCIES:
            if (corner, frequency) not in found:
                raise RecordError(f"{out}/spec/{bench}/{corner}/post.log has no line for {frequency} GHz")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args()

    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)
    out = BUILD / "runs"
    try:
        extract_command, resistors = extraction_attempt()
        config = write_config(write_variant())
        command = ["signoff", "sim", str(config), "band_c", "band_tracks", "--corner", ",".join(CORNERS),
                   "--samples", "0", "-j", str(args.jobs), "--out", str(out)]
        run(command)
        plain, tracks = points(out, "band_c"), points(out, "band_tracks")
    except RecordError as error:
        sys.exit(f"rc_record.py: {error}")

    lines = ["# Drawn RF tracks' series resistance", "",
             "CI extracts the drawn core's capacitance only, so the RF tracks' resistance is never simulated there. "
             "This record first extracts the core with resistance, then runs the band bench on the "
             "capacitance-only core as CI does and again with each RF net's estimated series resistance "
             f"placed between the core's pin and the rest of the top level. The two must agree within {PHASE_DEG:g} deg "
             f"of quadrature error and {POWER_DB:g} dB of 2f0 at every point. The bias, level shifter and buffer are "
             "schematic in both runs.", "",
             f"Made by `make rc-record` (benches/rc_record.py), which writes this file.", "",
             "## Extraction with resistance", "",
             f"`{' '.join(extract_command)}` (the core's configuration with `parasitics = \"rc\"`, written to {BUILD}) "
             "returns these resistors on the RF nets:", "",
             "| Net | Resistors | Ohms in all |", "|---|---|---|"]
    lines += [f"| {net} | {count} | {ohms:.3g} |" for net, (count, ohms) in resistors.items()]
    lines += ["", "Every npn13G2 terminal sits on its net's port node in that netlist, so the extraction cannot show "
              "the tracks between the units and the pins. The estimates below stand in for it.", "",
              "## Band bench with the estimated resistance", "",
              "| Net | Estimated series resistance (ohm) |", "|---|---|"]
    lines += [f"| {net} | {ohms:g} |" for net, ohms in ESTIMATES.items()]
    lines += ["", "BP and BN (about 1.1 ohm each) meet the drive divider inside the core, so they have no pin at "
              "which to place it and are left out.", "",
              f"Run: `{' '.join(command)}`, the second bench on a copy of the top level written to {BUILD}/tracks.", "",
              "| Corner | fin (GHz) | p2f0 C (dBm) | p2f0 with R (dBm) | moved (dB) | error C (deg) | error with R (deg) | moved (deg) |",
              "|---|---|---|---|---|---|---|---|"]
    worst_db = worst_deg = 0.0
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            (p_c, e_c), (p_r, e_r) = plain[(corner, frequency)], tracks[(corner, frequency)]
            worst_db, worst_deg = max(worst_db, abs(p_r - p_c)), max(worst_deg, abs(e_r - e_c))
            lines.append(f"| {corner} | {frequency} | {p_c:.2f} | {p_r:.2f} | {p_r - p_c:+.2f} | "
                         f"{e_c:.1f} | {e_r:.1f} | {e_r - e_c:+.1f} |")
    agree = worst_db <= POWER_DB and worst_deg <= PHASE_DEG
    lines += ["", f"The largest moves are {worst_db:.2f} dB and {worst_deg:.1f} deg, so the two "
              + ("agree within the record's bounds." if agree else "do not agree within the record's bounds."), ""]
    (ROOT / DOC).write_text("\n".join(lines))
    print(f"rc_record.py: {worst_db:.2f} dB, {worst_deg:.1f} deg at worst, written to {DOC}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
