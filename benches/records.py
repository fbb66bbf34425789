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

# npn13G2 emitter-area mismatch, 1 sigma an instance, from the kit's statistical models
SIGMA_AREA = 0.10
QUAD_UNITS = 4
FOLLOWER_UNITS = 8
# At 10 GHz the quad acts as 2.2 to 2.6 times its static offset and the followers as about 1.3
# times theirs (design note Trim search on a rail, samples 1, 3 and 9 at tt)
QUAD_DYNAMIC = 2.3
FOLLOWER_DYNAMIC = 1.3

FIGURES = ("k_lo_model", "vos_model_mv", "v_lo_mv", "dac_step_mv", "tank_rejection_db", "p2f0_model_dbm",
           "p2f0_transistors_dbm", "quad_err_transistors_deg")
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
    for tenths in (95, 100, 105):
        path = run / "spec" / "band" / corner / f"band_{tenths}.dat"
        result = post.large_signal(waveform.read(path), tenths * 1e8)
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


def offset_sigma(temp):
    """LO-referred offset of a die at 1 sigma: quad and followers, each at its dynamic factor.

    A pair of n-unit devices differs by V_T sqrt(2) sigma_A / sqrt(n) in Vbe. The quad's two
    pairs average, and the follower pair counts once.
    """
    v_t = model.thermal_voltage(temp)
    quad = v_t * math.sqrt(2) * SIGMA_AREA / math.sqrt(QUAD_UNITS) / math.sqrt(2)
    followers = v_t * math.sqrt(2) * SIGMA_AREA / math.sqrt(FOLLOWER_UNITS)
    return math.hypot(QUAD_DYNAMIC * quad, FOLLOWER_DYNAMIC * followers)


def leak_function(values, vos, untrimmed):
    rejection = 10 ** (-values["tank_rejection_db"] / 20)

    def leak(code):
        return model.f0_leak(vos, code, values["dac_step_mv"] * 1e-3, values["v_lo_mv"] * 1e-3, values["k_lo_model"],
                             rejection, untrimmed)
    return leak


def dies(corner_values, trim_values, corner_temp, spread, sigma_trim, seed):
    """Trim DIES model dies at 27 C and 3.3 V, then hold each code at the corner.

    A die's random offset scales with V_T from the trim to the corner; the untrimmed part is
    held. The systematic offset of the drawn core is each run's own vos.
    """
    generator = np.random.default_rng(seed)
    normal = generator.standard_normal(DIES)
    across = generator.standard_normal(DIES) * spread
    scale = (corner_temp + 273.15) / (TRIM_TEMP + 273.15)
    codes = np.empty(DIES, dtype=int)
    before = np.empty(DIES)
    after = np.empty(DIES)
    for index in range(DIES):
        random_offset = sigma_trim * normal[index]
        at_trim = leak_function(trim_values, trim_values["vos_model_mv"] * 1e-3 + random_offset, across[index])
        held = leak_function(corner_values, corner_values["vos_model_mv"] * 1e-3 + random_offset * scale, across[index])
        codes[index] = model.trimmed_code(at_trim)
        before[index] = model.suppression_dbc(held(16))
        after[index] = model.suppression_dbc(held(codes[index]))
    return codes, before, after


def corner_temps():
    import tomllib
    with open(ROOT / "signoff" / "enkdoubler20.limits.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RecordError(f"the limits file has no corner {', '.join(missing)}")
    return {name: float(corners[name]["temp"]) for name in CORNERS}


def write_failure(path, title, command, text):
    text = text.replace(f"{ROOT}/", "")
    path.write_text(f"# {title}\n\nThe record did not complete. `{COMMAND}` ran `{command}`, which printed:\n\n"
                    f"```\n{text.strip()[-3000:]}\n```\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=DEFAULT_RUN,
                        help="folder of the sign-off run whose band points and trim samples the records use")
    arguments = parser.parse_args()
    run = (ROOT / arguments.run).resolve()
    named = run_name(arguments.run)

    # model runs at the corners, and at 27 C and 3.3 V for the trim of each process
    runs = {}
    for name, corners, at in (("corner", CORNERS, ()),
                              ("trim", CORNERS[1:], (f"temp={TRIM_TEMP}", f"vdd={TRIM_VDD}"))):
        command, code, text = simulate(corners, OUT / name, at)
        print(text, end="")
        if code != 0:
            for report in (BAND_REPORT, YIELD_REPORT):
                write_failure(report, "Model records", command, text)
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
             f"(`{COMMAND}`, which ran `{runs['corner']}`). The quad's conversion is taken at 10 GHz and held, "
             "and the RF current's phase follows the AC run from the large-signal phase of the model bench's "
             f"own top transient at 10 GHz. Where the sign-off run ({named}) has a band point, its figures "
             "(transistors, extracted core) stand beside the model's.",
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
                  f"{values[corner]['quad_err_transistors_deg']:.1f} deg.", ""]
    BAND_REPORT.write_text("\n".join(lines))
    with open(OUT / "model_band.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "freq_ghz", "p2f0_dbm", "quad_err_deg"])
        for corner in CORNERS:
            writer.writerows([corner, f"{row['freq_ghz']:g}", f"{row['p2f0_dbm']:.4f}", f"{row['quad_err_deg']:.3f}"]
                             for row in band(folders[corner]))

    # trim yield
    lines = ["# Trim yield over 10,000 model dies", "",
             f"Each die is trimmed by the SAR on the model at {TRIM_TEMP} C and {TRIM_VDD} V and its code is held "
             f"at the corner (`{COMMAND}`, seed {SEED}). The model's k_LO, V_LO, DAC step, tank rejection and the "
             f"drawn core's own offset come from the model bench at each corner ({runs['corner']}) and at "
             f"{TRIM_TEMP} C and {TRIM_VDD} V for each process ({runs['trim']}).", "",
             f"A die's random LO offset is normal with {offset_sigma(TRIM_TEMP) * 1e3:.2f} mV at 1 sigma at "
             f"{TRIM_TEMP} C: the quad (4 units a device) at {QUAD_DYNAMIC} times and the followers (8 units a "
             f"side) at {FOLLOWER_DYNAMIC} times their static offset from the npn13G2's {SIGMA_AREA:.0%} area "
             "mismatch, and it scales with V_T to the corner. The part across the trim axis has no block-level "
             f"origin that we have isolated, so its spread is the RMS over the trim samples of the sign-off run "
             f"({named}) at the same corner.", "",
             "Because that offset model rests on dynamic factors measured on three samples, each corner is also "
             "run with the offset spread of the sign-off samples themselves (standard deviation of their f0 null).",
             "",
             "| Corner | Offset spread (mV, 1 sigma) | k_LO | Untrimmed spread (dBc, RMS) | Dies on a rail | "
             "f0 before trim, worst (dBc) | f0 after trim, worst (dBc) | 0.1% point after trim (dBc) | Below 35 dBc |",
             "|---|---|---|---|---|---|---|---|---|"]
    for number, corner in enumerate(CORNERS):
        v_step = trim_values[corner]["dac_step_mv"] * 1e-3
        spread, null_sigma, samples = sample_statistics(run, corner, v_step)
        for label, sigma in ((f"{offset_sigma(TRIM_TEMP) * 1e3:.2f} (block statistics)", offset_sigma(TRIM_TEMP)),
                             (f"{null_sigma * 1e3:.2f} (sign-off samples)", null_sigma)):
            codes, before, after = dies(values[corner], trim_values[corner], temps[corner], spread, sigma,
                                        SEED + number)
            rails = int(np.count_nonzero((codes == 0) | (codes == 31)))
            lines.append(f"| {corner} | {label} | {values[corner]['k_lo_model']:.2f} | {-20 * math.log10(spread):.1f} "
                         f"({samples} samples) | {rails} | {before.min():.1f} | {after.min():.1f} | "
                         f"{np.percentile(after, 0.1):.1f} | {int(np.count_nonzero(after < LIMIT_DBC))} |")
    YIELD_REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {BAND_REPORT.relative_to(ROOT)} and {YIELD_REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, model.ModelError, trim.TrimError, ValueError, OSError) as error:
        sys.exit(f"records.py: {error}")
