#!/usr/bin/env python3
"""Phase budget of the quadrature error on the extracted core, written to doc/phase-budget.md."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/phase_budget.toml"
OUT = Path("build/phase-budget")
TOP_LEVEL = Path("spice/enkdoubler20.spice")
SOURCE = Path("benches/source.inc")
BASE = "quadrature"
DECKS = {"top": Path("benches/top.sp"), "pole": Path("benches/pole.sp")}

FREQUENCIES = (9.5e9, 10.5e9)
ENDS = ("slow_cold", "fast_hot")
FLAGS = [
    ("hbt", "tt_hbt_wcs", "tt_hbt_bcs"),
    ("res", "tt_res_wcs", "tt_res_bcs"),
    ("cap", "tt_cap_wcs", "tt_cap_bcs"),
    ("temperature", "tt_cold", "tt_hot"),
    ("supply", "tt_vdd_low", "tt_vdd_high"),
    ("MOS process", "tt_mos_ss", "tt_mos_ff"),
]
FLAG_WORDS = {
    "tt_hbt_wcs": "hbt wcs", "tt_hbt_bcs": "hbt bcs", "tt_res_wcs": "res wcs", "tt_res_bcs": "res bcs",
    "tt_cap_wcs": "cap wcs", "tt_cap_bcs": "cap bcs", "tt_cold": "-40 C", "tt_hot": "125 C",
    "tt_vdd_low": "3.135 V", "tt_vdd_high": "3.465 V", "tt_mos_ss": "ss", "tt_mos_ff": "ff",
}

# element steps, as the corners would take them
IREF_SCALE = 0.1
DIVIDER_SCALE = 0.1
NODE_X_SCALE = 0.2
TAIL_SCALE = 0.05

KEPT = "## Reading the budget"

RUN_LINE = re.compile(r"^(\w+) (\w+) fin=(\S+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b")
SPICE_NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BudgetError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise BudgetError(f"{text!r} is no SPICE number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# signoff sim and its printed figures

def simulate(config, benches, corners, out, jobs):
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--at", "fin=" + ",".join(f"{f:g}" for f in FREQUENCIES), "--samples", "0",
               "--out", str(out), "-j", str(jobs)]
    print("phase-budget: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "sim.log").write_text(done.stdout + done.stderr)
    runs = {}
    for line in done.stdout.splitlines():
        match = RUN_LINE.match(line)
        if not match or match.group(1) not in benches:
            continue
        bench, corner, fin, tail = match.groups()
        key = (bench, corner, round(float(fin)))
        parts = [FIGURE.match(part) for part in tail.split(", ")]
        try:
            runs[key] = {part.group(1): float(part.group(2)) for part in parts}
        except (AttributeError, ValueError):
            runs[key] = tail
    for bench in benches:
        for corner in corners:
            for f0 in FREQUENCIES:
                runs.setdefault((bench, corner, round(f0)), f"no line printed (signoff sim exited {done.returncode})")
    return command, runs


def figure(runs, bench, corner, f0, name):
    """A printed figure, or the reason it is missing."""
    found = runs.get((bench, corner, round(f0)))
    if isinstance(found, dict):
        if name in found:
            return found[name]
        return f"{name} not printed"
    return found


def move(runs, base, other, f0, name="quad_signed_deg"):
    first, second = (figure(runs, *where, f0, name) for where in (base, other))
    for value in (first, second):
        if isinstance(value, str):
            return value
    return second - first


# netlist reading

def subckt(text, name, where):
    for match in SUBCKT.finditer(text):
        if match.group(1).lower() == name:
            return match.group(0)
    raise BudgetError(f"{where} holds no subckt {name}")


def extracted_core(runs_folder):
    """The core netlist that signoff simulated, from a run folder of the first call."""
    found = sorted((ROOT / runs_folder).glob(f"spec/{BASE}/*/cells.spice"))
    if not found:
        raise BudgetError(f"no cells.spice under {runs_folder}/spec/{BASE}, so the extracted core cannot be read")
    text = found[0].read_text()
    if "extracted" not in text.splitlines()[1].lower():
        raise BudgetError(f"{found[0].relative_to(ROOT)}: the core there is not the extracted one")
    return subckt(text, "core", found[0].relative_to(ROOT)), found[0].relative_to(ROOT)


def node_capacitance(netlist, nets):
    """Sum of the plain capacitors from any of nets to the rest of the circuit."""
    nets = {net.lower() for net in nets}
    total = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        ends = {fields[1].lower(), fields[2].lower()}
        if len(ends & nets) == 1:
            total += spice_number(fields[3])
    return total


def mim_area_um2(netlist, first, second):
    """Drawn w times l, in um2, of the cap_cmim devices between two nets."""
    area = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if "cap_cmim" not in (field.lower() for field in fields):
            continue
        if {fields[1].lower(), fields[2].lower()} != {first.lower(), second.lower()}:
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        area += spice_number(values["w"]) * spice_number(values["l"]) * 1e12
    if area == 0:
        raise BudgetError(f"the extracted core has no cap_cmim between {first} and {second}")
    return area


# generated copies

def copy_with_lines(folder, sources, top_lines, heading, root=ROOT):
    """Fresh copies of sources under folder, with lines added at the end of the top level's subckt."""
    if (root / folder).exists():
        shutil.rmtree(root / folder)
    for source in sources:
        (root / folder / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / source, root / folder / source)

    if top_lines:
        path = root / folder / TOP_LEVEL
        text = path.read_text()
        ends = re.search(r"(?im)^\.ends\s+enkdoubler20\b", text)
        if not ends:
            raise BudgetError(f"{TOP_LEVEL} has no .ends enkdoubler20")
        added = f"* {heading}\n" + "\n".join(top_lines) + "\n"
        path.write_text(text[:ends.start()] + added + text[ends.start():])
    return folder


def write_variant(name, top_lines=(), iref_scale=None):
    """A copy of the benches and top level under build, with lines added or the IREF resistor scaled."""
    includes = sorted(path.relative_to(ROOT) for path in (ROOT / "benches").glob("*.inc"))
    sources = (*DECKS.values(), *includes, TOP_LEVEL, Path("spice/inductor.spice"))
    folder = copy_with_lines(OUT / "variants" / name, sources, top_lines, "phase budget step")

    if iref_scale is not None:
        path = ROOT / folder / SOURCE
        text = path.read_text()
        pattern = re.compile(r"(?im)^(xrref\b.*?\bl=)(\S+)")
        found = pattern.findall(text)
        if len(found) != 1:
            raise BudgetError(f"{SOURCE} holds {len(found)} xrref lines with an l, not one")
        length = spice_number(found[0][1]) * 1e6 * iref_scale
        path.write_text(pattern.sub(lambda match: f"{match.group(1)}{length:.6g}u", text))
    return folder


def variants(core, tail_ma):
    """Element steps as (name, label, top-level lines, IREF scale)."""
    steps = [
        ("iref_long", f"IREF resistor length x{1 + IREF_SCALE:g}", [], 1 + IREF_SCALE),
        ("iref_short", f"IREF resistor length x{1 - IREF_SCALE:g}", [], 1 - IREF_SCALE),
    ]

    # divider: a parallel capacitor of a tenth of each cap's area part, at the run's own cap corner
    lines = []
    for index, (first, second) in enumerate((("INP", "BP"), ("INN", "BN"), ("BP", "VEE"), ("BN", "VEE"))):
        area = mim_area_um2(core, first, second)
        lines.append(f"cbudgetdiv{index} {first} {second} {{{DIVIDER_SCALE:g}*cap_carea*{area:.6g}}}")
    steps.append(("divider", f"drive divider caps +{DIVIDER_SCALE:.0%}", lines, None))

    # the step for both sides of the 0.5 ohm sense wire goes on the RF collectors' side, where
    # the pin phase sees it as well as the output DC term
    lines = []
    for side, nets in (("p", ("XPR", "XPQ")), ("n", ("XNR", "XNQ"))):
        farads = NODE_X_SCALE * node_capacitance(core, nets)
        lines.append(f"cbudgetx{side} {nets[0]} VEE {farads:.4g}")
    steps.append(("node_x", f"node X wire capacitance +{NODE_X_SCALE:.0%}", lines, None))

    # a DC sink on each tail node adds to the RF current that the tail device holds
    step = TAIL_SCALE * tail_ma * 1e-3
    steps.append(("tail_up", f"tail current +{TAIL_SCALE:.0%}", [f"ibudget{net} {net} VEE dc {step:.4g}" for net in ("TP", "TN")], None))
    steps.append(("tail_down", f"tail current -{TAIL_SCALE:.0%}", [f"ibudget{net} {net} VEE dc {-step:.4g}" for net in ("TP", "TN")], None))
    return steps


def write_config(corner, steps):
    lines = [f"# phase budget steps at {corner}, written by benches/phase_budget.py", f'include = "{CONFIG}"', ""]
    for name, _, top_lines, iref_scale in steps:
        folder = write_variant(f"{corner}/{name}", top_lines, iref_scale)
        for bench in ("top", "pole") if name.startswith("tail") else ("top",):
            lines += ["[[bench]]", f'name = "{bench}_{name}"', f'deck = "{folder / DECKS[bench]}"',
                      f'post = "python3 benches/post.py {bench}"', ""]
    path = OUT / f"steps_{corner}.toml"
    (ROOT / path).write_text("\n".join(lines))
    return path


# document

def cell(value, digits=2):
    if isinstance(value, str):
        return "failed"
    return f"{value:+.{digits}f}"


def reasons(runs):
    return [(key, value) for key, value in sorted(runs.items()) if isinstance(value, str)]


def columns():
    return [(end, f0) for end in ENDS for f0 in FREQUENCIES]


def heading_row(first):
    names = [f"{end} {f0 / 1e9:g} GHz" for end, f0 in columns()]
    return [f"| {first} | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--doc", default="doc/phase-budget.md")
    args = parser.parse_args()
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs runs from 1 to {os.cpu_count()}, the machine's cores")
    started = time.time()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)

    with open(ROOT / CONFIG, "rb") as handle:
        flag_corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    commands = []

    # corners: tt, the two ends and every flag alone
    command, corner_runs = simulate(CONFIG, [BASE], ["tt", *ENDS, *flag_corners], OUT / "corners", args.jobs)
    commands.append(command)

    core, core_source = extracted_core(OUT / "corners")
    node_x = {side: node_capacitance(core, nets) for side, nets in (("P", ("XPR", "XPQ")), ("N", ("XNR", "XNQ")))}

    # element steps at each end, the tail step from that end's own RF current
    step_runs, tails, step_labels = {}, {}, {}
    for end in ENDS:
        currents = [figure(corner_runs, BASE, end, f0, "irf_bias_ma") for f0 in FREQUENCIES]
        if any(isinstance(value, str) for value in currents):
            raise BudgetError(f"the top bench at {end} gave no irf_bias_ma ({currents}), so the tail step is unknown")
        tails[end] = sum(currents) / len(currents)
        steps = variants(core, tails[end])
        step_labels = {name: label for name, label, _, _ in steps}
        config = write_config(end, steps)
        benches = ["pole"] + [f"{bench}_{name}" for name, *_ in steps
                              for bench in (("top", "pole") if name.startswith("tail") else ("top",))]
        command, runs = simulate(config, benches, [end], OUT / f"steps_{end}", args.jobs)
        commands.append(command)
        step_runs.update(runs)

    signed = {}
    for corner in ("tt", *ENDS):
        for f0 in FREQUENCIES:
            signed[corner, f0] = figure(corner_runs, BASE, corner, f0, "quad_signed_deg")

    lines = ["# Phase budget of the quadrature error", ""]
    lines += [
        "The quadrature row holds the RF current within 10 deg of quadrature with the quad's switching, "
        "as the quad's output DC term reads it. This budget splits the signed error (positive when the RF "
        "current lags the switching by more than 90 deg) "
        "into the moves of the corner flags and of single elements, so that a design change can be aimed at "
        "the largest ones. The figures are from the extracted core with the schematic bias, level shifter "
        "and buffer, each from a single-frequency run of the top bench at 9.5 or 10.5 GHz.", "",
        "Made by `make phase-budget` (benches/phase_budget.py), which runs every simulation through "
        f"`signoff sim` on {args.jobs} jobs and writes this file. Each call's runs are in a folder of "
        f"{OUT}/, and a run that failed is listed as failed, never as a move of zero.", "",
        "## Baseline", "",
        "| Corner | " + " | ".join(f"{f0 / 1e9:g} GHz" for f0 in FREQUENCIES) + " |",
        "|---" * (len(FREQUENCIES) + 1) + "|",
    ]
    for corner in ("tt", *ENDS):
        lines.append(f"| {corner} | " + " | ".join(cell(signed[corner, f0], 1) for f0 in FREQUENCIES) + " |")
    lines.append("")

    # flags
    lines += [
        "## Corner flags", "",
        "Each flag is moved alone from tt, to slow_cold's end for the first two columns and to fast_hot's end "
        "for the last two. The share of the spread is the slow_cold end's move less the fast_hot end's, at "
        "the same frequency.", "",
        "| Flag | slow_cold end | fast_hot end | " + " | ".join(f"{end} {f0 / 1e9:g} GHz" for end, f0 in columns())
        + " | " + " | ".join(f"share {f0 / 1e9:g} GHz" for f0 in FREQUENCIES) + " |",
        "|---" * (3 + 2 * len(FREQUENCIES) + len(FREQUENCIES)) + "|",
    ]
    sums = {f0: 0.0 for f0 in FREQUENCIES}
    for label, slow, fast in FLAGS:
        moves = {(end, f0): move(corner_runs, (BASE, "tt"), (BASE, name), f0)
                 for end, name in zip(ENDS, (slow, fast)) for f0 in FREQUENCIES}
        shares = {}
        for f0 in FREQUENCIES:
            first, second = moves["slow_cold", f0], moves["fast_hot", f0]
            shares[f0] = first if isinstance(first, str) else second if isinstance(second, str) else first - second
            if isinstance(shares[f0], str) or isinstance(sums[f0], str):
                sums[f0] = "failed"
            else:
                sums[f0] += shares[f0]
        lines.append(f"| {label} | {FLAG_WORDS[slow]} | {FLAG_WORDS[fast]} | "
                     + " | ".join(cell(moves[key]) for key in columns()) + " | "
                     + " | ".join(cell(shares[f0]) for f0 in FREQUENCIES) + " |")
    spreads = {}
    for f0 in FREQUENCIES:
        first, second = signed["slow_cold", f0], signed["fast_hot", f0]
        spreads[f0] = "failed" if isinstance(first, str) or isinstance(second, str) else first - second
    lines += [f"| sum of the flags | | | | | | | " + " | ".join(cell(sums[f0]) for f0 in FREQUENCIES) + " |",
              f"| slow_cold less fast_hot | | | | | | | " + " | ".join(cell(spreads[f0]) for f0 in FREQUENCIES) + " |", ""]

    # elements
    lines += [
        "## Elements and mechanisms", "",
        "Each step is a generated copy of the top level or of benches/source.inc under "
        f"{OUT}/variants, run at each end against that end's own baseline. The extracted core "
        f"({core_source.parent.relative_to(OUT)}/cells.spice) gives node X's wire capacitance, "
        f"{node_x['P'] * 1e15:.1f} fF on XPR and XPQ and {node_x['N'] * 1e15:.1f} fF on XNR and XNQ, "
        "counting the extracted capacitors only and not the devices' own junctions. The tail step is "
        f"{TAIL_SCALE:.0%} of the RF current that the top bench reads ({tails['slow_cold']:.3f} mA a side at "
        f"slow_cold, {tails['fast_hot']:.3f} mA at fast_hot), drawn from or fed into TP and TN by a DC source.", "",
    ] + heading_row("Step (switching run)")
    for name, label in step_labels.items():
        lines.append(f"| {label} | " + " | ".join(
            cell(move(step_runs | corner_runs, (BASE, end), (f"top_{name}", end), f0)) for end, f0 in columns()) + " |")
    lines += ["", "The pole bench (LO off, quad balanced) gives the emitter loop alone. Its move is of the lag "
              "of i_RF behind v_b, so positive is more lag, as in the signed error.", ""]
    lines += heading_row("Step (pole bench)")
    for name in ("tail_up", "tail_down"):
        values = [move(step_runs, ("pole", end), (f"pole_{name}", end), f0, "phase_fin_deg") for end, f0 in columns()]
        lines.append(f"| {step_labels[name]} | " + " | ".join(cell(-v if not isinstance(v, str) else v) for v in values) + " |")
    baseline = [figure(step_runs, "pole", end, f0, "phase_fin_deg") for end, f0 in columns()]
    lines.append("| baseline lag (deg) | " + " | ".join(cell(-v if not isinstance(v, str) else v, 1) for v in baseline) + " |")
    lines.append("")

    failures = reasons(corner_runs) + reasons(step_runs)
    if failures:
        lines += ["## Failed runs", "", "| Bench | Corner | fin (GHz) | What signoff sim printed |", "|---|---|---|---|"]
        lines += [f"| {bench} | {corner} | {fin / 1e9:g} | {text.replace('|', '/')} |" for (bench, corner, fin), text in failures]
        lines.append("")
    lines += ["## Commands", "", "```"] + [" ".join(command) for command in commands] + ["```", ""]

    # the hand-written reading of the figures stays across runs
    doc = ROOT / args.doc
    kept = doc.read_text().partition(f"\n{KEPT}\n") if doc.exists() else ("", "", "")
    if kept[1]:
        lines += [KEPT + "\n" + kept[2].rstrip("\n"), ""]
    doc.write_text("\n".join(lines))
    print(f"phase-budget: {len(failures)} failed runs, {time.time() - started:.0f} s, written to {args.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BudgetError as error:
        sys.exit(f"phase-budget: {error}")
