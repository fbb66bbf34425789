#!/usr/bin/env python3
"""Figures of the enkdoubler20 benches from the waveforms a run left in its folder."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from enkdoubler20 import model, phase, session, settle, spectrum, trim, waveform

# series resistance of the RF-to-quad wires in the top level, which the benches read the RF current across
WIRE_OHMS = 0.5
# the tank's inductor halves (lhalfa from TKP to the centre tap, lhalfb from the tap to TKN) and
# the bench's copy of its load resistor at TANK_COPY_VOLTS (benches/tank_load.inc)
TANK_INDUCTORS = ("l.xdut.xlt.lhalfa#branch", "l.xdut.xlt.lhalfb#branch")
TANK_COPY = "i(vrtankcopy)"
TANK_COPY_VOLTS = 10e-3

CYCLES = 20

# The top bench runs 4 ns and measures 20 cycles after 2 ns of settling at its 10 GHz. At another
# fin (signoff sim ... top --at fin=F) it keeps the 2 ns and measures the whole cycles of F that
# fit after them, at most 20, and refuses a run with fewer than MIN_CYCLES of them, or with fewer
# than MIN_STEPS time steps in a cycle of 3F
TOP_DECK = ROOT / "benches" / "top.sp"
TOP_SETTLE = 2e-9
MIN_CYCLES = 10
MIN_STEPS = 16
# how far the LO's own frequency in the record may lie from the run's fin
FREQUENCY_TOLERANCE = 0.01
LO = ("v(xdut.lop)", "v(xdut.lon)")
POLE_DECK = ROOT / "benches" / "pole.sp"



def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def run_frequency(environ=None, deck=TOP_DECK):
    """Input frequency of this run and where it was read.

    signoff sets SIGNOFF_FIN in the post command's environment when the run sets fin (--at
    fin=F, or a row's at); otherwise the run kept the deck's own .param fin.
    """
    environ = os.environ if environ is None else environ
    if "SIGNOFF_FIN" in environ:
        return session.frequency(environ["SIGNOFF_FIN"], "SIGNOFF_FIN"), "SIGNOFF_FIN"
    deck = Path(deck)
    try:
        text = deck.read_text()
    except OSError as error:
        raise ValueError(f"SIGNOFF_FIN is not set and {deck} cannot be read ({error})") from None
    found = re.findall(r"(?im)^\.param\b.*?\bfin\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise ValueError(f"SIGNOFF_FIN is not set and {deck} sets fin {len(found)} times, not once")
    return session.frequency(found[0], f"{deck}: fin"), f"{deck.name}'s .param fin"


def lo_frequency(data, start):
    """Frequency of the LO from its rising zero crossings after start."""
    where = data.source(f"{LO[0]}-{LO[1]}")
    time = data["time"]
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise waveform.WaveformError(f"{where}: the record ends at {time[-1]:.4g} s, before {start:.4g} s")
    time = time[late]
    values = data[LO[0]][late] - data[LO[1]][late]
    values = values - values.mean()
    rising = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if rising.size < 3:
        raise waveform.WaveformError(f"{where}: {rising.size} rising zero crossings after {start * 1e9:g} ns, "
                                     "too few to tell the LO's frequency")
    crossings = time[rising] - values[rising] * (time[rising + 1] - time[rising]) / (values[rising + 1] - values[rising])
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.1 * np.mean(periods):
        raise waveform.WaveformError(f"{where}: the LO's periods after {start * 1e9:g} ns run from "
                                     f"{periods.min() * 1e12:.1f} to {periods.max() * 1e12:.1f} ps, so it is no steady tone")
    return float(periods.size / (crossings[-1] - crossings[0]))


def top_window(data, f0, told):
    """Whole cycles of f0 that the top bench measures, after checking f0 against the record."""
    time = data["time"]
    where = data.path
    span = time[-1] - TOP_SETTLE
    cycles = min(CYCLES, int(math.floor(span * f0 * (1 + 1e-6))))
    if cycles < MIN_CYCLES:
        raise waveform.WaveformError(
            f"{where}: fin = {f0 / 1e9:g} GHz ({told}) leaves {max(cycles, 0)} whole cycles after the "
            f"{TOP_SETTLE * 1e9:g} ns of settling in a {time[-1] * 1e9:g} ns record; the top bench needs "
            f"{MIN_CYCLES}, so it does not measure below {MIN_CYCLES / span / 1e9:.3g} GHz")
    step = float(np.max(np.diff(time[time >= time[-1] - cycles / f0])))
    if step * 3 * f0 * MIN_STEPS > 1 + 1e-6:
        raise waveform.WaveformError(
            f"{where}: fin = {f0 / 1e9:g} GHz ({told}) leaves {1 / (3 * f0 * step):.1f} time steps of "
            f"{step * 1e12:.3g} ps in a cycle of 3f0; the top bench needs {MIN_STEPS}")
    measured = lo_frequency(data, TOP_SETTLE)
    if abs(measured / f0 - 1) > FREQUENCY_TOLERANCE:
        raise waveform.WaveformError(
            f"{where}: the LO runs at {measured / 1e9:.4g} GHz, but the run's fin is {f0 / 1e9:g} GHz "
            f"({told}), so the figures would be taken at the wrong frequency")
    return cycles


def rf_currents(data):
    """Current into each RF collector from the quad, positive into the collector."""
    positive = (data["v(xdut.xpq)"] - data["v(xdut.xpr)"]) / WIRE_OHMS
    negative = (data["v(xdut.xnq)"] - data["v(xdut.xnr)"]) / WIRE_OHMS
    return positive, negative


def vce_pairs():
    """Collector and emitter nets of every npn13G2 group; None is VEE, the benches' ground."""
    return {
        "rfpair_p": ("v(xdut.xpr)", "v(xdut.emp)"),
        "rfpair_n": ("v(xdut.xnr)", "v(xdut.emn)"),
        "quad_1": ("v(xdut.tkp)", "v(xdut.xpq)"),
        "quad_2": ("v(xdut.tkn)", "v(xdut.xpq)"),
        "quad_3": ("v(xdut.tkp)", "v(xdut.xnq)"),
        "quad_4": ("v(xdut.tkn)", "v(xdut.xnq)"),
        "loshift_p": ("v(vcc)", "v(xdut.xlo.ep)"),
        "loshift_n": ("v(vcc)", "v(xdut.xlo.en)"),
        "outbuf_p": ("v(xdut.xbuf.cb)", "v(outp)"),
        "outbuf_n": ("v(xdut.xbuf.cb)", "v(outn)"),
        "bias": ("v(xdut.xbias.cb)", "v(xdut.vbrf)"),
        "tank_centre": ("v(vcc)", "v(xdut.tc)"),
        "outbuf_supply": ("v(vcc)", "v(xdut.xbuf.cb)"),
        "core_dummy": ("v(xdut.xcore.dum)", None),
    }


def vce_traces(data):
    """Collector-emitter voltage of every npn13G2 group over the whole record."""
    traces = {}
    for group, (collector, emitter) in vce_pairs().items():
        vce = data[collector] - (0 if emitter is None else data[emitter])
        if not np.all(np.isfinite(vce)):
            raise waveform.WaveformError(f"{data.source(collector)}: {group}'s Vce is not finite")
        traces[group] = vce
    return traces


def tank_resistance(data):
    """The tank load resistor's value at the run's corner, from the bench's copy of it."""
    current = data[TANK_COPY]
    if not np.all(np.isfinite(current)):
        raise waveform.WaveformError(f"{data.source(TANK_COPY)}: the tank resistor copy's current is not finite")
    mean = abs(float(np.mean(current)))
    if not TANK_COPY_VOLTS / 10e3 < mean < TANK_COPY_VOLTS / 10.0:
        raise waveform.WaveformError(f"{data.source(TANK_COPY)}: the tank resistor copy reads {mean:.4g} A "
                                     f"at {TANK_COPY_VOLTS * 1e3:g} mV")
    return TANK_COPY_VOLTS / mean


def quad_output_dc(data, f0, cycles):
    """DC of the quad's differential collector current, drawn from TKP less that drawn from TKN.

    Over whole cycles the tank's capacitance carries no DC, so the quad draws what the inductor
    halves and the load resistors feed into TKP and TKN from the centre tap.
    """
    into_p = -data[TANK_INDUCTORS[0]]
    into_n = data[TANK_INDUCTORS[1]]
    resistors = (data["v(xdut.tkn)"] - data["v(xdut.tkp)"]) / tank_resistance(data)
    return spectrum.harmonics(data["time"], into_p - into_n + resistors, f0, cycles, orders=(0,),
                              source=data.source("quad output DC"))[0].real


def dc_term_quadrature(i_rf, i_rf3, i_dc, v_lo, temp_c):
    """Signed quadrature error from the quad's output DC term, in degrees.

    i_rf and i_rf3 are the RF current's fundamental and third harmonic referred to the LO's
    fundamental and its cube; a1 and a3 are the switching function's at |v_lo| and temp_c.
    Positive when the current lags the quad's switching by more than 90 deg.
    """
    a1, a3 = model.switching_coefficients(abs(v_lo), temp_c)
    return model.quadrature_error_from_output(i_dc, i_rf, i_rf3, a1, a3)


def large_signal(data, f0, temp_c, cycles=CYCLES):
    """Spurs, quadrature error and headroom figures over the last cycles of f0 in one transient record."""
    time = data["time"]
    start = time[-1] - cycles / f0
    late = time >= start
    source = data.source("v(outp)-v(outn)")

    figures = spectrum.spurs(time, data["v(outp)"] - data["v(outn)"], f0, cycles, source=source)

    # quadrature from the output DC term; i_RF is the differential current into the RF collectors
    # from the quad emitters. The phase of i_RF against V(LOP, LON) is printed beside it
    current_p, current_n = rf_currents(data)
    rf = spectrum.harmonics(time, current_p - current_n, f0, cycles, orders=(1, 3), source=data.source("i_rf"))
    v_lo = spectrum.harmonics(time, data["v(xdut.lop)"] - data["v(xdut.lon)"], f0, cycles, orders=(1,),
                              source=data.source("v(lop)-v(lon)"))[1]
    lo = abs(v_lo) / v_lo
    signed = dc_term_quadrature(rf[1] * lo, rf[3] * lo ** 3, quad_output_dc(data, f0, cycles), v_lo, temp_c)
    figures["quad_err_deg"] = abs(signed)
    figures["quad_signed_deg"] = signed
    figures["quad_pin_deg"] = phase.quadrature_error_deg(rf[1], v_lo)
    figures["quad_pin_signed_deg"] = phase.signed_quadrature_error_deg(rf[1], v_lo)
    figures["lo_mv"] = abs(v_lo) * 1e3

    # headroom
    figures["irf_min_ma"] = min(current_p[late].min(), current_n[late].min()) * 1e3
    figures["irf_bias_ma"] = 0.5 * (current_p[late].mean() + current_n[late].mean()) * 1e3
    figures["tank_swing_v"] = max(np.ptp(data[node][late]) / 2 for node in ("v(xdut.tkp)", "v(xdut.tkn)"))
    figures["quad_vbc_max_v"] = quad_vbc_max(data, late)
    return figures


def vce_peak_times(data):
    """Largest Vce of every npn13G2 group over the whole record, with the time it is reached."""
    time = data["time"]
    return {group: (float(vce.max()), float(time[vce.argmax()])) for group, vce in vce_traces(data).items()}


def largest_vce_from(data, up):
    """Largest Vce of any npn13G2 group over the whole record, printing each group's peak and its
    time from EN rising at up."""
    peaks = vce_peak_times(data)
    print("* largest Vce by group: " + ", ".join(f"{group} {vce:.3f} V at {(at - up) * 1e9:+.1f} ns"
                                                 for group, (vce, at) in peaks.items()) + " from EN rising")
    return max(vce for vce, _ in peaks.values())


def vce_peaks(data, cycles, f0):
    """Largest Vce of every npn13G2 group over the last cycles of f0."""
    late = data["time"] >= data["time"][-1] - cycles / f0
    return {name: float(np.max(vce[late])) for name, vce in vce_traces(data).items()}


def quad_vbc_max(data, late):
    """Largest base-collector forward bias of the quad, each LO base against both collectors."""
    return float(max(np.max(data[base][late] - data[collector][late])
                     for base in LO for collector in ("v(xdut.tkp)", "v(xdut.tkn)")))


def run_temperature(folder, environ=None):
    """Temperature of a run: SIGNOFF_TEMP where signoff set it, else the .temp line of the run's deck."""
    environ = os.environ if environ is None else environ
    if "SIGNOFF_TEMP" in environ:
        text, where = environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"
    else:
        deck = Path(folder) / "run.sp"
        try:
            found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", deck.read_text())
        except OSError as error:
            raise ValueError(f"SIGNOFF_TEMP is not set and {deck} cannot be read ({error})") from None
        if len(found) != 1:
            raise ValueError(f"SIGNOFF_TEMP is not set and {deck} sets .temp {len(found)} times, not once")
        text, where = found[0], f"{deck}: .temp"
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where} reads {text!r}, not a temperature") from None
    if not -273.15 < value < 1000:
        raise ValueError(f"{where} reads {value} C")
    return value


def top():
    """Figures of the top bench at the run's own input frequency."""
    f0, told = run_frequency()
    data = waveform.read(run_folder() / "top.dat")
    cycles = top_window(data, f0, told)
    figures = large_signal(data, f0, run_temperature(run_folder()), cycles)
    late = data["time"] >= data["time"][-1] - cycles / f0
    figures["icc_ma"] = -float(np.mean(data["i(vcc)"][late])) * 1e3
    groups = vce_peaks(data, cycles, f0)
    figures["vce_max_v"] = max(groups.values())
    figures["p2f0_dbm"] = figures.pop("p2_dbm")
    print(f"* fin {f0 / 1e9:g} GHz ({told}), measured over the last {cycles} cycles")
    print("* largest Vce by group: " + ", ".join(f"{name} {value:.3f}" for name, value in groups.items()))
    return figures


def band():
    temp_c = run_temperature(run_folder())
    runs = {}
    for f0 in (9.5e9, 10e9, 10.5e9):
        data = waveform.read(run_folder() / f"band_{round(f0 / 1e8)}.dat")
        runs[f0] = large_signal(data, f0, temp_c)
        runs[f0]["vce_max_v"] = max(vce_peaks(data, CYCLES, f0).values())
    for f0, figures in runs.items():
        print(f"* {f0 / 1e9:g} GHz: p2f0 {figures['p2_dbm']:.2f} dBm, f0 {figures['f1_dbc']:.1f} dBc, "
              f"3f0 {figures['f3_dbc']:.1f} dBc, quadrature error {figures['quad_signed_deg']:+.1f} deg from the "
              f"DC term ({figures['quad_pin_signed_deg']:+.1f} deg at the quad's pins), "
              f"vce_max {figures['vce_max_v']:.3f} V, quad Vbc {figures['quad_vbc_max_v']:.3f} V")
    powers = [figures["p2_dbm"] for figures in runs.values()]
    return {
        "p2f0_min_dbm": min(powers),
        "p2f0_var_db": max(powers) - min(powers),
        "f3_min_dbc": min(figures["f3_dbc"] for figures in runs.values()),
        "quad_err_max_deg": max(figures["quad_err_deg"] for figures in runs.values()),
        "quad_pin_max_deg": max(figures["quad_pin_deg"] for figures in runs.values()),
        "vce_max_v": max(figures["vce_max_v"] for figures in runs.values()),
        "quad_vbc_max_v": max(figures["quad_vbc_max_v"] for figures in runs.values()),
    }


def dac():
    """Trim reach and steps from V(LOP) - V(LON) at the 32 codes."""
    path = run_folder() / "dac.dat"
    data = waveform.read(path, scale="code")
    levels = data["lo"]
    # the code and the code read back from the bit drivers must both count 0 to 31
    codes = np.arange(32)
    if data["code"].size != 32 or np.any(np.abs(data["code"] - codes) > 0.01) or np.any(np.abs(data["bits"] - codes) > 0.01):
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
    f0, _ = run_frequency(deck=POLE_DECK)
    if not frequency[0] <= f0 <= frequency[-1]:
        raise ValueError(f"{path}: fin = {f0 / 1e9:g} GHz lies outside the sweep")
    return {
        "q": float(abs(np.radians(slope)) / 2),
        "f90_ghz": float(np.exp(log_f90) / 1e9),
        "phase_10g_deg": float(np.interp(10e9, frequency, phase_deg)),
        "phase_fin_deg": float(np.interp(f0, frequency, phase_deg)),
    }


# power bench: EN's edges are found in the record; the off current is the time average over
# OFF_SPAN ending EDGE_GUARD before the rising edge, and every level after the edge is taken
# against its time average over the record's last FINAL_SPAN
OFF_SPAN = 100e-9
EDGE_GUARD = 10e-9
FINAL_SPAN = 100e-9
HOLD = 300e-9
BAND = 0.01
DAC_BAND_STEPS = 0.1
DAC_CODE = 31
POWER_CURRENTS = {
    "tail_p": "i(l.xdut.xlep.lcoil)",
    "tail_n": "i(l.xdut.xlen.lcoil)",
    "tank_p": "i(l.xdut.xlt.lhalfa)",
    "tank_n": "i(l.xdut.xlt.lhalfb)",
    "loshift_p": "@n.xdut.xlo.xmsp.nsg13_hv_nmos[ids]",
    "loshift_n": "@n.xdut.xlo.xmsn.nsg13_hv_nmos[ids]",
    "outbuf_p": "@n.xdut.xbuf.xmsp.nsg13_hv_nmos[ids]",
    "outbuf_n": "@n.xdut.xbuf.xmsn.nsg13_hv_nmos[ids]",
    "dac_reference": "@n.xdut.xbias.xmpic.nsg13_hv_pmos[ids]",
    "vbrf": "v(xdut.vbrf)",
}


def edges(time, enable, source):
    """Times at which EN falls through and then rises through half its high level, once each."""
    half = 0.5 * float(np.max(enable))
    found = settle.crossings(time, enable, half)
    if found.size != 2 or not enable[0] > half:
        raise waveform.WaveformError(f"{source}: EN does not fall once and rise once ({found.size} crossings)")
    return [float(found[0]), float(found[1])]


def power():
    """Current with EN low, and the wake-up: the slowest of the bias currents, VBRF and the DAC."""
    path = run_folder() / "power.dat"
    data = waveform.read(path)
    time = data["time"]
    down, up = edges(time, data["v(en)"], data.source("v(en)"))
    if up - down < 10 * OFF_SPAN:
        raise waveform.WaveformError(f"{path}: EN is low for {up - down:.3e} s, too short to read the off current")
    span = (up - EDGE_GUARD - OFF_SPAN, up - EDGE_GUARD)
    supply_ua = -settle.time_average(time, data["i(vcc)"], *span, data.source("i(vcc)")) * 1e6
    iref_ua = settle.time_average(time, data["i(viref)"], *span, data.source("i(viref)")) * 1e6
    print(f"* EN low: {supply_ua:.4f} uA from VCC, {iref_ua:.4f} uA into IREF")

    end = (time[-1] - FINAL_SPAN, time[-1])
    wake = {}
    for name, vector in POWER_CURRENTS.items():
        values = data[vector]
        final = settle.time_average(time, values, *end, data.source(vector))
        wake[name] = settle.band_entry(time, values, up, BAND * abs(final), FINAL_SPAN, HOLD, data.source(vector))
    difference = (data["v(xdut.xlo.ep)"] - data["v(xdut.lop)"]) - (data["v(xdut.xlo.en)"] - data["v(xdut.lon)"])
    final = settle.time_average(time, difference, *end, f"{path}: DAC output difference")
    step = 2 * abs(final) / DAC_CODE
    wake["dac_difference"] = settle.band_entry(time, difference, up, DAC_BAND_STEPS * step, FINAL_SPAN, HOLD,
                                               f"{path}: DAC output difference")
    for name, value in wake.items():
        print(f"* {name} settles {value * 1e9:.1f} ns after EN rises")
    name, value = settle.worst(wake)
    print(f"* slowest: {name}; DAC output difference {final * 1e3:.4f} mV at code {DAC_CODE}")

    # largest Vce of every npn13G2 group over the whole record: on, powered down and waking
    return {"off_ua": supply_ua + iref_ua, "off_supply_ua": supply_ua, "off_iref_ua": iref_ua,
            "wake_ns": value * 1e9, "on_ma": -settle.time_average(time, data["i(vcc)"], *end) * 1e3,
            "vce_max_v": largest_vce_from(data, up)}


# wake bench: the record is over once VBRF and the supply current, each averaged over its last
# WAKE_END_CYCLES of the LO, lie within WAKE_END_BAND of the on-state operating point
WAKE_END_CYCLES = 10
WAKE_END_BAND = 0.01


def wake():
    """Largest Vce of every npn13G2 group through a wake-up from EN with the LO on."""
    folder = run_folder()
    data = waveform.read(folder / "wake.dat")
    on = waveform.read(folder / "wake_on.dat", scale="v-sweep")
    time = data["time"]
    enable = data["v(en)"]
    rises = settle.crossings(time, enable, 0.5 * float(np.max(enable)))
    if rises.size != 1 or not enable[0] < enable[-1]:
        raise waveform.WaveformError(f"{data.source('v(en)')}: EN does not rise once from low "
                                     f"({rises.size} crossings)")
    up = float(rises[0])

    f0, _ = run_frequency(deck=ROOT / "benches" / "wake.sp")
    end = (time[-1] - WAKE_END_CYCLES / f0, time[-1])
    for vector in ("v(xdut.vbrf)", "i(vcc)"):
        level = float(on[vector][0])
        final = settle.time_average(time, data[vector], *end, data.source(vector))
        off = abs(final / level - 1)
        print(f"* {vector} over the last {WAKE_END_CYCLES} cycles: {final:.6g} against {level:.6g} "
              f"with EN high at the operating point ({off * 100:.2f}%)")
        if not off <= WAKE_END_BAND:
            raise waveform.WaveformError(f"{data.source(vector)}: the record ends {(time[-1] - up) * 1e9:.0f} ns "
                                         f"after EN rises, {off * 100:.2f}% from the on state, so the wake-up "
                                         f"is not over")

    return {"vce_max_v": largest_vce_from(data, up)}


def main(argv):
    benches = {"top": top, "band": band, "dac": dac, "kick": kick, "pole": pole, "power": power, "wake": wake}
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
