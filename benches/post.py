#!/usr/bin/env python3
"""Figures of the enkdoubler20 benches from the waveforms a run left in its folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from enkdoubler20 import phase, settle, spectrum, trim, waveform

# series resistance of the RF-to-quad wires in the top level, which the benches read the RF current across
WIRE_OHMS = 0.5

CYCLES = 20


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def rf_currents(data):
    """Current into each RF collector from the quad, positive into the collector."""
    positive = (data["v(xdut.xpq)"] - data["v(xdut.xpr)"]) / WIRE_OHMS
    negative = (data["v(xdut.xnq)"] - data["v(xdut.xnr)"]) / WIRE_OHMS
    return positive, negative


def vce_pairs(data):
    """Collector and emitter nets of every npn13G2 group."""
    return {
        "rfpair_p": ("v(xdut.xpr)", "v(xdut.ep)"),
        "rfpair_n": ("v(xdut.xnr)", "v(xdut.en)"),
        "quad_1": ("v(xdut.tkp)", "v(xdut.xpq)"),
        "quad_2": ("v(xdut.tkn)", "v(xdut.xpq)"),
        "quad_3": ("v(xdut.tkp)", "v(xdut.xnq)"),
        "quad_4": ("v(xdut.tkn)", "v(xdut.xnq)"),
        "loshift_p": ("v(vcc)", "v(xdut.xlo.ep)"),
        "loshift_n": ("v(vcc)", "v(xdut.xlo.en)"),
        "outbuf_p": ("v(xdut.xbuf.cb)", "v(outp)"),
        "outbuf_n": ("v(xdut.xbuf.cb)", "v(outn)"),
        "bias": ("v(xdut.xbias.cb)", "v(xdut.vbrf)"),
    }


def large_signal(data, f0):
    """Spurs, quadrature error and headroom figures of one transient record."""
    time = data["time"]
    start = time[-1] - CYCLES / f0
    late = time >= start
    source = data.source("v(outp)-v(outn)")

    figures = spectrum.spurs(time, data["v(outp)"] - data["v(outn)"], f0, CYCLES, source=source)

    # quadrature: i_RF is the differential current into the RF collectors from the quad emitters
    current_p, current_n = rf_currents(data)
    i_rf = spectrum.harmonics(time, current_p - current_n, f0, CYCLES, orders=(1,), source=data.source("i_rf"))[1]
    v_lo = spectrum.harmonics(time, data["v(xdut.lop)"] - data["v(xdut.lon)"], f0, CYCLES, orders=(1,),
                              source=data.source("v(lop)-v(lon)"))[1]
    figures["quad_err_deg"] = phase.quadrature_error_deg(i_rf, v_lo)
    figures["lo_mv"] = abs(v_lo) * 1e3

    # headroom
    figures["irf_min_ma"] = min(current_p[late].min(), current_n[late].min()) * 1e3
    figures["irf_bias_ma"] = 0.5 * (current_p[late].mean() + current_n[late].mean()) * 1e3
    figures["tank_swing_v"] = max(np.ptp(data[node][late]) / 2 for node in ("v(xdut.tkp)", "v(xdut.tkn)"))
    worst = {name: float(np.max(data[c][late] - data[e][late])) for name, (c, e) in vce_pairs(data).items()}
    figures["vce_max_v"] = max(worst.values())
    figures["vce_groups"] = worst
    return figures


def top():
    data = waveform.read(run_folder() / "top.dat")
    figures = large_signal(data, 10e9)
    late = data["time"] >= data["time"][-1] - CYCLES / 10e9
    figures["icc_ma"] = -float(np.mean(data["i(vcc)"][late])) * 1e3
    groups = figures.pop("vce_groups")
    figures["p2f0_dbm"] = figures.pop("p2_dbm")
    print("* largest Vce by group: " + ", ".join(f"{name} {value:.3f}" for name, value in groups.items()))
    return figures


def band():
    runs = {f0: large_signal(waveform.read(run_folder() / f"band_{round(f0 / 1e8)}.dat"), f0)
            for f0 in (9.5e9, 10e9, 10.5e9)}
    for figures in runs.values():
        figures.pop("vce_groups")
    for f0, figures in runs.items():
        print(f"* {f0 / 1e9:g} GHz: p2f0 {figures['p2_dbm']:.2f} dBm, f0 {figures['f1_dbc']:.1f} dBc, "
              f"3f0 {figures['f3_dbc']:.1f} dBc, quadrature error {figures['quad_err_deg']:.1f} deg")
    powers = [figures["p2_dbm"] for figures in runs.values()]
    return {
        "p2f0_min_dbm": min(powers),
        "p2f0_var_db": max(powers) - min(powers),
        "f3_min_dbc": min(figures["f3_dbc"] for figures in runs.values()),
        "quad_err_max_deg": max(figures["quad_err_deg"] for figures in runs.values()),
    }


def dac():
    """Trim reach and steps from V(LOP) - V(LON) at the 32 codes."""
    path = run_folder() / "dac.dat"
    data = waveform.read(path, scale="v-sweep")
    levels = data["lo"]
    # the sweep and the code read back from the bit drivers must both count 0 to 31
    codes = np.arange(32)
    if data["v-sweep"].size != 32 or np.any(np.abs(data["v-sweep"] - codes) > 0.01) or np.any(np.abs(data["bits"] - codes) > 0.01):
        raise waveform.WaveformError(f"{path}: codes do not run 0 to 31 on the bit drivers")
    steps = trim.steps_mv(levels)
    print("* V(LOP,LON) by code, mV: " + " ".join(f"{level * 1e3:.3f}" for level in levels))
    return {
        "trim_range_mv": trim.reach_mv(levels),
        "trim_step_max_mv": trim.max_step_mv(levels),
        "trim_step_min_mv": float(min(steps)),
        "carry_step_mv": trim.carry_step_mv(levels),
        "offset_mv": 0.5 * (levels[15] + levels[16]) * 1e3,
    }


KICK_AT = 0.5e-9


def kick():
    """Settling after each kick: every watched signal taken about its own final value.

    The differential and common-mode kicks at the input give settle_ns. The supply
    kick is printed apart, because its tail is the recovery of the bias RCs
    (R_BE with C_LO, R_CM with the centre-tap capacitor), not a ringing mode.
    """
    runs = (("kick_dm", "dm", "settle"), ("kick_cm", "cm", "settle"), ("kick_supply", "cm", "supply"))
    settled = {"settle": {}, "supply": {}}
    for run, mode, figure in runs:
        data = waveform.read(run_folder() / f"{run}.dat")
        time = data["time"]
        current_p, current_n = rf_currents(data)
        if mode == "dm":
            signals = {
                "v(outp,outn)": data["v(outp)"] - data["v(outn)"],
                "v(lop,lon)": data["v(xdut.lop)"] - data["v(xdut.lon)"],
                "i_rf": current_p - current_n,
            }
        else:
            signals = {
                "tank_cm": 0.5 * (data["v(xdut.tkp)"] + data["v(xdut.tkn)"]),
                "out_cm": 0.5 * (data["v(outp)"] + data["v(outn)"]),
                "lo_cm": 0.5 * (data["v(xdut.lop)"] + data["v(xdut.lon)"]),
            }
        tail = time >= time[-1] - 0.2e-9
        for name, values in signals.items():
            final = float(np.mean(values[tail]))
            settled[figure][f"{run}:{name}"] = settle.settle_time(
                time, values, start=KICK_AT, baseline=final, source=data.source(name)) * 1e9
    figures = {}
    for figure, times in settled.items():
        for name, value in times.items():
            print(f"* {name} settles in {value:.3f} ns")
        name, value = settle.worst(times)
        print(f"* slowest for {figure}: {name}")
        figures["settle_ns" if figure == "settle" else "supply_settle_ns"] = value
    return figures


def pole():
    """Quadrature frequency and Q of the L_E and Cbe pole pair from the AC ratio i_RF / v_b.

    i_RF lags v_b through -90 deg at f90. For a second-order denominator the phase
    slope there is 2 Q a unit of ln f, which stays true with the Cbc feedthrough and
    node X added, where a fit of the whole denominator does not.
    """
    path = run_folder() / "pole.dat"
    data = waveform.read(path, scale="frequency")
    frequency = data["frequency"]
    phase_deg = np.degrees(np.unwrap(np.angle(data["ratio_re"] + 1j * data["ratio_im"])))
    below = np.flatnonzero((phase_deg[:-1] > -90) & (phase_deg[1:] <= -90))
    if below.size != 1:
        raise ValueError(f"{path}: the phase of i_RF / v_b crosses -90 deg {below.size} times between "
                         f"{frequency[0] / 1e9:g} and {frequency[-1] / 1e9:g} GHz, not once")
    index = int(below[0])
    share = (phase_deg[index] + 90) / (phase_deg[index] - phase_deg[index + 1])
    log_f90 = np.log(frequency[index]) + share * (np.log(frequency[index + 1]) - np.log(frequency[index]))
    slope = (phase_deg[index + 1] - phase_deg[index]) / (np.log(frequency[index + 1]) - np.log(frequency[index]))
    return {
        "q": float(abs(np.radians(slope)) / 2),
        "f90_ghz": float(np.exp(log_f90) / 1e9),
        "phase_10g_deg": float(np.interp(10e9, frequency, phase_deg)),
    }


def main(argv):
    benches = {"top": top, "band": band, "dac": dac, "kick": kick, "pole": pole}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit(f"usage: post.py {{{'|'.join(benches)}}}")
    try:
        figures = benches[argv[1]]()
    except (waveform.WaveformError, ValueError) as error:
        sys.exit(f"post.py {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
