#!/usr/bin/env python3
"""Model records too long for CI: 2f0 and quadrature over 9 to 11 GHz, and the trim yield of 10,000 dies."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from enkdoubler20 import model, session, trim, waveform

sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

CONFIG = "signoff/enkdoubler20.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
TRIM_TEMP = 27
TRIM_VDD = 3.3
OUT = ROOT / "build" / "records"
BAND_REPORT = ROOT / "doc" / "model-band.md"
YIELD_REPORT = ROOT / "doc" / "trim-yield.md"
COMMAND = "make model-records"
DEFAULT_RUN = "build/signoff/enkdoubler20"

DIES = 10000
SEED = 2026
LIMIT_DBC = 35.0
RAIL_SHARE = 0.01

# npn13G2 emitter-area mismatch, 1 sigma an instance, from the kit's statistical models
SIGMA_AREA = 0.10
# At 10 GHz the quad acts as 2.2 to 2.6 times its static offset and the followers as about 1.3
# times theirs (design note Trim search on a rail, samples 1, 3 and 9 at tt)
QUAD_DYNAMIC = 2.3
FOLLOWER_DYNAMIC = 1.3

# units a device, counted in the block netlists: each of the quad's four devices (collector,
# base and emitter), each follower (emitter) and each side of the RF pair (collector)
BLOCKS = {"quad": ("quad.spice", (0, 1, 2), 4),
          "followers": ("loshift.spice", (2,), 2),
          "rf_pair": ("rfpair.spice", (0,), 2)}
UNIT = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13G2((?:\s+\w+=\S+)*)\s*$", re.IGNORECASE)

# RF pair's offset, LO-referred, along and across the trim axis, measured by make rf-pair
# (doc/rf-pair.md): top runs with 2% more emitter area on one side and then the other, through
# model.rf_pair_factor. Each is the largest part over tt, slow_cold and fast_hot. The sign of the
# part across the axis does not matter to the yield, and the part along it enters as a spread.
RF_PAIR_ALONG = 0.59
RF_PAIR_ACROSS = 0.51
RF_PAIR_SOURCE = (
    "Both come from `make rf-pair` (doc/rf-pair.md), top runs on the extracted core with 2% more emitter "
    "area on one side of the RF pair and then the other: {along:g} is the largest part along the axis over "
    "tt, slow_cold and fast_hot (slow_cold) and {across:g} the largest across it (tt).")

FIGURES = ("k_lo_model", "vos_model_mv", "v_lo_mv", "dac_step_mv", "tank_rejection_db", "p2f0_model_dbm",
           "p2f0_transistors_dbm", "quad_err_transistors_deg", "quad_err_dc_model_deg", "quad_delay_model_ps")
READING = re.compile(r"^\* (sar_16|sar_24): .*f0 ([+-][\d.]+)([+-][\d.]+)j mV, 2f0 ([\d.]+) mV")


class RecordError(Exception):
    pass


def run_name(run, root=ROOT):
    """How the records name the sign-off run whose folder is run: its command and its folder in its project.

    The folder is written relative to the project that made the run, the nearest folder above it
    that holds the configuration, so a run made in another clone (CI's) reads as it does in this
    one and no absolute path of the machine gets into a record.
    """
    folder = (Path(root) / run).resolve()
    project = next((parent for parent in folder.parents if (parent / CONFIG).is_file()), None)
    if project is None:
        raise RecordError(f"{run} lies in no project (no folder above it holds {CONFIG}), "
                          "so the records cannot name the run")
    relative = folder.relative_to(project).as_posix()
    command = f"signoff run {CONFIG}"
    if relative != DEFAULT_RUN:
        command += f" --out {relative}"
    return f"`{command}`, in `{relative}`"


def simulate(corners, out, at=()):
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "--out", str(out.relative_to(ROOT)),
               "-j", str(len(corners))]
    for setting in at:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return " ".join(command), done.returncode, done.stdout + done.stderr


def figures(folder):
    """Figures that one model run printed."""
    log = folder / "command.log"
    if not log.is_file():
        raise RecordError(f"{log} is missing, so the model did not run there")
    try:
        return session.printed_values(log.read_text(errors="replace"), FIGURES, where=str(log))
    except session.SessionError as error:
        raise RecordError(str(error)) from None


def band(folder):
    path = folder / "model_band.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = [{name: float(value) for name, value in row.items()} for row in csv.DictReader(handle)]
    if len(rows) < 2:
        raise RecordError(f"{path} holds {len(rows)} frequencies")
    return rows


def transistor_band(run, corner):
    """2f0 power and quadrature error of the sign-off run's band bench at this corner, by input frequency."""
    figures = {}
    temp_c = post.run_temperature(run / "spec" / "band" / corner, {})
    for tenths in (95, 100, 105):
        path = run / "spec" / "band" / corner / f"band_{tenths}.dat"
        result = post.large_signal(waveform.read(path), tenths * 1e8, temp_c)
        figures[tenths / 10] = (result["p2_dbm"], result["quad_err_deg"])
    return figures


def sample_statistics(run, corner, v_step):
    """Spread of the sign-off run's trim samples at this corner: the untrimmed part and the offset.

    Each sample's trim log holds its f0 at codes 16 and 24 at 27 C and 3.3 V, the search's
    first two readings. The part of f0(16) across the axis f0(24) - f0(16), over 2f0, is the
    part that no code reaches, and the part along it puts the null at 16 - along / (|axis| / 8)
    codes. Returns the RMS of the first, the standard deviation of the null in volts at v_step
    a code, and the count.
    """
    logs = sorted((run / "spec" / "trim").glob(f"{corner}_sample_*/command.log"))
    if not logs:
        raise RecordError(f"{run}/spec/trim holds no {corner} sample, so the untrimmed spread is unknown")
    parts = []
    nulls = []
    for log in logs:
        readings = {}
        for line in log.read_text(errors="replace").splitlines():
            match = READING.match(line)
            if match and match.group(1) not in readings:
                readings[match.group(1)] = (complex(float(match.group(2)), float(match.group(3))),
                                            float(match.group(4)))
        if len(readings) != 2:
            raise RecordError(f"{log}: found {sorted(readings)} of sar_16 and sar_24")
        f0, second = readings["sar_16"]
        axis = readings["sar_24"][0] - f0
        parts.append(trim.trim_axis_component(f0 * 1j, axis) / second)
        nulls.append(16 - trim.trim_axis_component(f0, axis) / (abs(axis) / 8))
    return float(np.sqrt(np.mean(np.square(parts)))), float(np.std(nulls, ddof=1)) * v_step, len(parts)


def block_units(path, nodes, devices):
    """npn13G2 units a device in one block netlist, refused unless every device has the same count.

    Units are grouped by the nodes at the given places of (collector, base, emitter), and every
    unit must be one Nx=1 instance, because each instance draws its own area mismatch.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path.name} is missing, so its unit count is unknown")
    counts = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.lstrip().startswith("*") or "npn13g2" not in line.lower():
            continue
        match = UNIT.match(line.strip())
        if match is None:
            raise RecordError(f"{path.name} line {number} is not an npn13G2 unit: {line.strip()}")
        settings = dict(setting.lower().split("=", 1) for setting in match.group(5).split())
        if settings.get("nx") != "1":
            raise RecordError(f"{path.name} line {number}: {match.group(1)} is not one Nx=1 unit")
        key = tuple(match.group(2 + place) for place in nodes)
        counts[key] = counts.get(key, 0) + 1
    if not counts:
        raise RecordError(f"{path.name} holds no npn13G2 unit")
    if len(counts) != devices or len(set(counts.values())) != 1:
        found = ", ".join(f"{' '.join(key)}: {count}" for key, count in sorted(counts.items()))
        raise RecordError(f"{path.name}: expected {devices} devices of equal unit count, found {found}")
    return next(iter(counts.values()))


def unit_counts(folder=ROOT / "spice"):
    return {block: block_units(Path(folder) / name, nodes, devices)
            for block, (name, nodes, devices) in BLOCKS.items()}


def pair_sigma(units, temp):
    """Vbe offset at 1 sigma between two devices of n units: V_T sqrt(2) sigma_A / sqrt(n)."""
    return model.thermal_voltage(temp) * math.sqrt(2) * SIGMA_AREA / math.sqrt(units)


def offset_parts(temp, units, along=RF_PAIR_ALONG):
    """LO-referred offsets at 1 sigma along the trim axis, each block at its own factor.

    The quad's two pairs average, and the follower pair and the RF pair count once.
    """
    return {"quad": QUAD_DYNAMIC * pair_sigma(units["quad"], temp) / math.sqrt(2),
            "followers": FOLLOWER_DYNAMIC * pair_sigma(units["followers"], temp),
            "rf_pair": abs(along) * pair_sigma(units["rf_pair"], temp)}


def leak_function(values, vos, untrimmed, vos_rf=0.0, rf_factor=0j):
    rejection = 10 ** (-values["tank_rejection_db"] / 20)
    v_lo = values["v_lo_mv"] * 1e-3
    rf_pair = model.rf_pair_leak(vos_rf, rf_factor, v_lo, values["k_lo_model"], rejection)

    def leak(code):
        return model.f0_leak(vos, code, values["dac_step_mv"] * 1e-3, v_lo, values["k_lo_model"], rejection,
                             untrimmed) + rf_pair
    return leak


def dies(corner_values, trim_values, corner_temp, spread, lo_sigma, seed, rf_sigma=0.0, rf_factor=0j, count=DIES):
    """Trim model dies at 27 C and 3.3 V, then hold each code at the corner.

    The LO offset (quad and followers) and the RF pair's offset are drawn apart, because the RF
    pair's parts along and across the axis come from one offset. Both scale with V_T from the
    trim to the corner, and the sign-off samples' untrimmed part is held. The systematic offset
    of the drawn core is each run's own vos.
    """
    generator = np.random.default_rng(seed)
    lo_offsets = generator.standard_normal(count) * lo_sigma
    across = generator.standard_normal(count) * spread
    rf_offsets = generator.standard_normal(count) * rf_sigma
    scale = (corner_temp + 273.15) / (TRIM_TEMP + 273.15)
    codes = np.empty(count, dtype=int)
    before = np.empty(count)
    after = np.empty(count)
    for index in range(count):
        at_trim = leak_function(trim_values, trim_values["vos_model_mv"] * 1e-3 + lo_offsets[index], across[index],
                                rf_offsets[index], rf_factor)
        held = leak_function(corner_values, corner_values["vos_model_mv"] * 1e-3 + lo_offsets[index] * scale,
                             across[index], rf_offsets[index] * scale, rf_factor)
        codes[index] = model.trimmed_code(at_trim)
        before[index] = model.suppression_dbc(held(16))
        after[index] = model.suppression_dbc(held(codes[index]))
    return codes, before, after


def corner_rows(corner, seed, run, values, trim_values, temp, units, rf_factor, count=DIES):
    """One corner's dies, once with the block statistics and once with the sign-off samples' own null spread.

    The sign-off samples already hold the RF pair's part along the axis in their null and its
    part across it in their untrimmed spread, so their run draws no RF pair offset.
    """
    spread, null_sigma, samples = sample_statistics(run, corner, trim_values["dac_step_mv"] * 1e-3)
    parts = offset_parts(TRIM_TEMP, units, rf_factor.real)
    rf_sigma = pair_sigma(units["rf_pair"], TRIM_TEMP)
    scale = (temp + 273.15) / (TRIM_TEMP + 273.15)
    rejection = 10 ** (-values["tank_rejection_db"] / 20)
    across = abs(model.rf_pair_leak(rf_sigma * scale, 1j * rf_factor.imag, values["v_lo_mv"] * 1e-3,
                                    values["k_lo_model"], rejection))
    rows = []
    for source, lo_sigma, rf in (("block statistics", math.hypot(parts["quad"], parts["followers"]), rf_sigma),
                                 ("sign-off samples", null_sigma, 0.0)):
        codes, before, after = dies(values, trim_values, temp, spread, lo_sigma, seed, rf, rf_factor, count)
        rails = int(np.count_nonzero((codes == 0) | (codes == 31)))
        rows.append({"corner": corner, "source": source, "parts": parts if rf else None,
                     "null": math.hypot(lo_sigma, parts["rf_pair"]) if rf else null_sigma,
                     "rf_across": across if rf else None, "untrimmed": spread, "samples": samples,
                     "k_lo": values["k_lo_model"], "rails": rails, "rail_share": rails / count,
                     "before": float(before.min()), "after": float(after.min()),
                     "point": float(np.percentile(after, 0.1)), "under": int(np.count_nonzero(after < LIMIT_DBC))})
    return rows


def dbc(ratio):
    return f"{-20 * math.log10(ratio):.1f}" if ratio > 0 else "none"


def yield_table(rows):
    """The record's table and its two aims, with every miss kept."""
    lines = ["| Corner | Offsets from | Null spread (mV, 1 sigma) | Quad (mV) | Followers (mV) | RF pair along (mV) | "
             "RF pair across (dBc, 1 sigma) | Untrimmed spread of the samples (dBc, RMS) | k_LO | Dies on a rail | "
             "f0 before trim, worst (dBc) | f0 after trim, worst (dBc) | 0.1% point after trim (dBc) | "
             f"Below {LIMIT_DBC:g} dBc |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["parts"]:
            parts = " | ".join(f"{row['parts'][name] * 1e3:.2f}" for name in ("quad", "followers", "rf_pair"))
            across = dbc(row["rf_across"])
        else:
            parts = "in the null | in the null | in the null"
            across = "in the samples"
        lines.append(f"| {row['corner']} | {row['source']} | {row['null'] * 1e3:.2f} | {parts} | {across} | "
                     f"{dbc(row['untrimmed'])} ({row['samples']} samples) | {row['k_lo']:.2f} | "
                     f"{row['rails']} ({row['rail_share']:.1%}) | {row['before']:.1f} | {row['after']:.1f} | "
                     f"{row['point']:.1f} | {row['under']} |")

    under = [f"{row['under']} at {row['corner']} ({row['source']})" for row in rows if row["under"]]
    rails = [f"{row['rail_share']:.1%} at {row['corner']} ({row['source']})" for row in rows
             if row["rail_share"] > RAIL_SHARE]
    lines += ["", f"No model die may read below {LIMIT_DBC:g} dBc at any corner. " +
              (f"Missed, with dies below it: {', '.join(under)}." if under else "Met."),
              f"At most {RAIL_SHARE:.0%} of the dies should end on a rail. " +
              (f"Missed: {', '.join(rails)}." if rails else "Met.")]
    return lines


def corner_temps():
    import tomllib
    with open(ROOT / "signoff" / "enkdoubler20.limits.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RecordError(f"the limits file has no corner {', '.join(missing)}")
    return {name: float(corners[name]["temp"]) for name in CORNERS}


def write_failure(path, title, named, command, text):
    text = text.replace(f"{ROOT}/", "")
    path.write_text(f"# {title}\n\nThe record did not complete. `{COMMAND}`, beside the sign-off run ({named}), "
                    f"ran `{command}`, which printed:\n\n```\n{text.strip()[-3000:]}\n```\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=DEFAULT_RUN,
                        help="folder of the sign-off run whose band points and trim samples the records use")
    parser.add_argument("--rf-pair-along", type=float, default=RF_PAIR_ALONG,
                        help="RF pair's offset along the trim axis, LO-referred, as a factor of its static offset")
    parser.add_argument("--rf-pair-across", type=float, default=RF_PAIR_ACROSS,
                        help="RF pair's offset across the trim axis, LO-referred, as a factor of its static offset")
    arguments = parser.parse_args()
    run = (ROOT / arguments.run).resolve()
    named = run_name(arguments.run)
    units = unit_counts()
    rf_factor = complex(arguments.rf_pair_along, arguments.rf_pair_across)
    if rf_factor == complex(RF_PAIR_ALONG, RF_PAIR_ACROSS):
        rf_source = RF_PAIR_SOURCE.format(along=RF_PAIR_ALONG, across=RF_PAIR_ACROSS)
    else:
        rf_source = "Both were given to this record with --rf-pair-along and --rf-pair-across."

    # model runs at the corners, and at 27 C and 3.3 V for the trim of each process
    runs = {}
    for name, corners, at in (("corner", CORNERS, ()),
                              ("trim", CORNERS[1:], (f"temp={TRIM_TEMP}", f"vdd={TRIM_VDD}"))):
        command, code, text = simulate(corners, OUT / name, at)
        print(text, end="")
        if code != 0:
            for report in (BAND_REPORT, YIELD_REPORT):
                write_failure(report, "Model records", named, command, text)
            raise RecordError(f"{command} exited with {code}")
        runs[name] = command

    folders = {corner: OUT / "corner" / "spec" / "model" / corner for corner in CORNERS}
    trim_folders = {"tt": folders["tt"]}
    for corner in CORNERS[1:]:
        found = sorted((OUT / "trim" / "spec" / "model").glob(f"{corner}*"))
        if len(found) != 1:
            raise RecordError(f"expected one trim run folder for {corner}, found {[path.name for path in found]}")
        trim_folders[corner] = found[0]
    values = {corner: figures(folder) for corner, folder in folders.items()}
    trim_values = {corner: figures(folder) for corner, folder in trim_folders.items()}
    temps = corner_temps()

    # 2f0 and quadrature over the band
    lines = ["# 2f0 power and quadrature error over 9 to 11 GHz (model)", "",
             "Every figure here comes from the model, on block runs of the extracted core at each corner "
             f"(`{COMMAND}`, which ran `{runs['corner']}`). The quad's conversion is taken at 10 GHz and held. "
             "The RF current's phase at the quad's pins follows the AC run from the large-signal phase of the "
             "model bench's own top transient at 10 GHz, and the quad switches later than its base voltage by "
             "the delay that the same transient's output DC term gives, held as a time. The quadrature error "
             "is the current's departure from quadrature with that switching, as the output DC term reads it. "
             f"Where the sign-off run ({named}) has a band point, its figures (transistors, extracted core, "
             "quadrature error from the band bench's output DC term) stand beside the model's.",
             ""]
    for corner in CORNERS:
        rows = band(folders[corner])
        transistors = transistor_band(run, corner)
        lines += [f"## {corner}", "", "| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | "
                  "Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |",
                  "|---|---|---|---|---|---|"]
        for row in rows:
            measured = transistors.get(round(row["freq_ghz"], 1))
            extra = f"{measured[0]:.2f} | {measured[1]:.1f}" if measured else " | "
            lines.append(f"| {row['freq_ghz']:.1f} | {row['p2f0_dbm']:.2f} | {row['quad_err_deg']:.1f} | "
                         f"{row['quad_err_ac_deg']:.1f} | {extra} |")
        powers = [row["p2f0_dbm"] for row in rows]
        errors = [row["quad_err_deg"] for row in rows]
        lines += ["", f"Over 9 to 11 GHz the model gives 2f0 from {min(powers):.2f} to {max(powers):.2f} dBm "
                  f"({max(powers) - min(powers):.2f} dB) and a quadrature error of at most {max(errors):.1f} deg. "
                  f"The top transient at 10 GHz reads {values[corner]['p2f0_transistors_dbm']:.2f} dBm and "
                  f"{values[corner]['quad_err_dc_model_deg']:.1f} deg from its output DC term "
                  f"({values[corner]['quad_err_transistors_deg']:.1f} deg at the quad's pins, so the quad switches "
                  f"{values[corner]['quad_delay_model_ps']:.2f} ps late).", ""]
    BAND_REPORT.write_text("\n".join(lines))
    with open(OUT / "model_band.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "freq_ghz", "p2f0_dbm", "quad_err_deg"])
        for corner in CORNERS:
            writer.writerows([corner, f"{row['freq_ghz']:g}", f"{row['p2f0_dbm']:.4f}", f"{row['quad_err_deg']:.3f}"]
                             for row in band(folders[corner]))

    # trim yield
    parts = offset_parts(TRIM_TEMP, units, rf_factor.real)
    lines = ["# Trim yield over 10,000 model dies", "",
             f"Each die is trimmed by the SAR on the model at {TRIM_TEMP} C and {TRIM_VDD} V and its code is held "
             f"at the corner (`{COMMAND}`, seed {SEED}). The model's k_LO, V_LO, DAC step, tank rejection and the "
             f"drawn core's own offset come from the model bench at each corner ({runs['corner']}) and at "
             f"{TRIM_TEMP} C and {TRIM_VDD} V for each process ({runs['trim']}).", "",
             f"A die's random offset along the trim axis is normal with "
             f"{math.hypot(*parts.values()) * 1e3:.2f} mV at 1 sigma at {TRIM_TEMP} C, LO-referred, and it scales "
             f"with V_T to the corner. The npn13G2's {SIGMA_AREA:.0%} area mismatch gives it three parts, "
             f"counted in the netlists: the quad ({units['quad']} units a device) at {QUAD_DYNAMIC} times its "
             f"static offset, the followers ({units['followers']} units a side) at {FOLLOWER_DYNAMIC} times, and "
             f"the RF pair ({units['rf_pair']} units a side) at {rf_factor.real:g} times. The same RF pair "
             f"offset also leaks across the axis at {rf_factor.imag:g} times, and no code reaches that part. "
             f"{rf_source}", "",
             "The rest of the part across the axis has no block-level origin that we have isolated, so its "
             f"spread is the RMS over the trim samples of the sign-off run ({named}) at the same corner. Those "
             "samples already hold the RF pair's own part across the axis, so the block statistics count it twice.",
             "",
             "Because that offset model rests on dynamic factors measured on three samples, each corner is also "
             "run with the offset spread of the sign-off samples themselves (standard deviation of their f0 null).",
             ""]
    rows = []
    for number, corner in enumerate(CORNERS):
        rows += corner_rows(corner, SEED + number, run, values[corner], trim_values[corner], temps[corner], units,
                            rf_factor)
    lines += yield_table(rows)
    print("\n".join(lines[-2:]))
    YIELD_REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {BAND_REPORT.relative_to(ROOT)} and {YIELD_REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, model.ModelError, trim.TrimError, ValueError, OSError) as error:
        sys.exit(f"records.py: {error}")
