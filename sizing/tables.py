#!/usr/bin/env python3
"""Lookups in the npn13G2 and sg13_hv MOS sizing tables made by sizing/sweep.py."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NPN_CSV = HERE / "npn13g2.csv"
MOS_CSV = HERE / "sg13_hv_mos.csv"

# quantities interpolated on a log scale
NPN_LOG = ("beta", "ft_hz", "cbe_f", "cbc_f", "gm_s")
NPN_LINEAR = ("vbe_v", "dtj_k")
# whole-device quantities, interpolated across Nx per emitter
NPN_PER_EMITTER = ("cbe_f", "cbc_f", "gm_s", "ib_a")
MOS_FIELDS = ("vgs_v", "vth_v", "vov_v", "gm_over_id", "id_per_w_over_l_a", "gds_over_id", "vdsat_v")

DEVICE_ALIASES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}


def read_csv(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        rows.append({key: value if key == "device" else float(value) for key, value in row.items()})
    return rows


def bracket(values, x, what):
    """Neighbours of x in sorted values and the weight of the upper one."""
    values = sorted(values)
    tolerance = 1e-9 * max(1.0, abs(x))
    if x < values[0] - tolerance or x > values[-1] + tolerance:
        raise ValueError(f"{what} {x:g} is outside the table ({values[0]:g} to {values[-1]:g})")
    for value in values:
        if abs(value - x) <= tolerance:
            return value, value, 0.0
    upper = next(value for value in values if value > x)
    lower = max(value for value in values if value < x)
    return lower, upper, (x - lower) / (upper - lower)


def blend(low, high, weight, log_keys=()):
    if weight == 0.0:
        return dict(low)
    mixed = {}
    for key in low:
        if key in log_keys:
            mixed[key] = math.exp((1 - weight) * math.log(low[key]) + weight * math.log(high[key]))
        else:
            mixed[key] = (1 - weight) * low[key] + weight * high[key]
    return mixed


def interpolate_curve(x, xs, columns, log_keys, what):
    if x < xs[0] * (1 - 1e-9) or x > xs[-1] * (1 + 1e-9):
        raise ValueError(f"{what} {x:g} is outside the table ({xs[0]:g} to {xs[-1]:g})")
    position = math.log(x)
    logs = np.log(xs)
    result = {}
    for key, values in columns.items():
        if key in log_keys:
            result[key] = float(np.exp(np.interp(position, logs, np.log(values))))
        else:
            result[key] = float(np.interp(position, logs, values))
    return result


class Tables:
    def __init__(self, npn_rows=None, mos_rows=None):
        self._npn = self._group(npn_rows or [], ("nx", "temp_c", "vce_v"), "ic_per_emitter_a")
        self._mos = self._group(mos_rows or [], ("device", "l_um", "temp_c"), "id_per_w_over_l_a")
        for curve in self._mos.values():
            curve["gds_over_id"] = curve["gds_s"] / curve["id_a"]

    @staticmethod
    def _group(rows, keys, axis):
        groups = {}
        for row in rows:
            groups.setdefault(tuple(row[key] for key in keys), []).append(row)
        curves = {}
        for key, members in groups.items():
            members.sort(key=lambda row: row[axis])
            curves[key] = {name: np.array([row[name] for row in members])
                           for name in members[0] if name not in keys and name != "device"}
        return curves

    # npn13G2

    def _npn_curve(self, nx, ic_per_emitter, temp, vce):
        curve = self._npn[(nx, temp, vce)]
        columns = {key: curve[key] for key in NPN_LOG + NPN_LINEAR + ("ib_a", "ic_a")}
        for key in NPN_PER_EMITTER:
            columns[key] = columns[key] / nx
        point = interpolate_curve(ic_per_emitter, curve["ic_per_emitter_a"], columns,
                                  NPN_LOG + ("ib_a",), "ic per emitter")
        point.pop("ic_a")
        return point

    def npn(self, nx, ic_per_emitter, temp, vce=1.0):
        """Vbe, beta, fT, Cbe, Cbc and gm of an npn13G2 with nx emitters at ic_per_emitter (A)."""
        if not self._npn:
            raise ValueError("no npn13G2 table loaded")
        nxs = {key[0] for key in self._npn}
        temps = {key[1] for key in self._npn}
        vces = {key[2] for key in self._npn}
        nx_low, nx_high, nx_weight = bracket(nxs, nx, "Nx")
        temp_low, temp_high, temp_weight = bracket(temps, temp, "temperature")
        vce_low, vce_high, vce_weight = bracket(vces, vce, "Vce")

        def at_nx(table_nx):
            def at_temp(table_temp):
                low = self._npn_curve(table_nx, ic_per_emitter, table_temp, vce_low)
                high = self._npn_curve(table_nx, ic_per_emitter, table_temp, vce_high)
                return blend(low, high, vce_weight, NPN_LOG)
            return blend(at_temp(temp_low), at_temp(temp_high), temp_weight, NPN_LOG)

        point = blend(at_nx(nx_low), at_nx(nx_high), nx_weight, NPN_LOG)
        for key in NPN_PER_EMITTER:
            point[key] *= nx
        return {
            "vbe": point["vbe_v"], "beta": point["beta"], "ft": point["ft_hz"],
            "cbe": point["cbe_f"], "cbc": point["cbc_f"], "gm": point["gm_s"],
            "ib": point["ib_a"], "dtj": point["dtj_k"],
        }

    # sg13_hv MOS

    def _mos_curves(self, device, l_um, temp):
        device = DEVICE_ALIASES.get(device, device)
        keys = [key for key in self._mos if key[0] == device]
        if not keys:
            raise ValueError(f"no table for device {device}")
        l_low, l_high, l_weight = bracket({key[1] for key in keys}, l_um, "L (um)")
        temp_low, temp_high, temp_weight = bracket({key[2] for key in keys}, temp, "temperature")
        if l_weight:
            # interpolate between lengths on log L
            l_weight = math.log(l_um / l_low) / math.log(l_high / l_low)
        return device, ((l_low, l_high, l_weight), (temp_low, temp_high, temp_weight))

    def _mos_lookup(self, device, l_um, temp, axis, value):
        device, ((l_low, l_high, l_weight), (temp_low, temp_high, temp_weight)) = \
            self._mos_curves(device, l_um, temp)

        def at(length, table_temp):
            curve = self._mos[(device, length, table_temp)]
            order = np.argsort(curve[axis])
            xs = curve[axis][order]
            columns = {key: curve[key][order] for key in MOS_FIELDS}
            if axis == "id_per_w_over_l_a":
                return interpolate_curve(value, xs, columns, ("id_per_w_over_l_a",), "Id W/L density")
            if value < xs[0] or value > xs[-1]:
                raise ValueError(f"overdrive {value:g} V is outside the table ({xs[0]:.3g} to {xs[-1]:.3g})")
            point = {key: float(np.interp(value, xs, values)) for key, values in columns.items()}
            point["id_per_w_over_l_a"] = float(np.exp(np.interp(value, xs, np.log(columns["id_per_w_over_l_a"]))))
            return point

        def at_length(length):
            return blend(at(length, temp_low), at(length, temp_high), temp_weight, ("id_per_w_over_l_a",))

        point = blend(at_length(l_low), at_length(l_high), l_weight, ("id_per_w_over_l_a",))
        return {
            "vgs": point["vgs_v"], "vth": point["vth_v"], "vov": point["vov_v"],
            "gm_over_id": point["gm_over_id"], "id_per_w_over_l": point["id_per_w_over_l_a"],
            "gds_over_id": point["gds_over_id"],
            "vdsat": point["vdsat_v"],
        }

    def mos(self, device, l_um, id_per_w_over_l, temp):
        """Vgs, threshold, overdrive and gm/Id of a sg13_hv device at a drain current density Id/(W/L) (A)."""
        return self._mos_lookup(device, l_um, temp, "id_per_w_over_l_a", id_per_w_over_l)

    def mos_at_overdrive(self, device, l_um, vov, temp):
        """The same, at an overdrive above the constant-current threshold (V)."""
        return self._mos_lookup(device, l_um, temp, "vov_v", vov)


_default = None


def default_tables():
    global _default
    if _default is None:
        _default = Tables(read_csv(NPN_CSV), read_csv(MOS_CSV))
    return _default


def npn(nx, ic_per_emitter, temp, vce=1.0):
    return default_tables().npn(nx, ic_per_emitter, temp, vce)


def mos(device, l_um, id_per_w_over_l, temp):
    return default_tables().mos(device, l_um, id_per_w_over_l, temp)


def mos_at_overdrive(device, l_um, vov, temp):
    return default_tables().mos_at_overdrive(device, l_um, vov, temp)


def main():
    parser = argparse.ArgumentParser(
        description="Print npn13G2 figures for each nx:ic_per_emitter:temp, e.g. 10:30e-6:27 4:0.5e-3:-40, "
                    "or sg13_hv figures for each nmos|pmos:l_um:id_per_w_over_l:temp.")
    parser.add_argument("points", nargs="+")
    parser.add_argument("--vce", type=float, default=1.0, help="npn Vce in V, 0.6 to 1.0 (default 1.0)")
    args = parser.parse_args()

    npn_points, mos_points = [], []
    for text in args.points:
        fields = text.split(":")
        try:
            if len(fields) == 3:
                npn_points.append((int(fields[0]), float(fields[1]), float(fields[2])))
            elif len(fields) == 4:
                mos_points.append((fields[0], float(fields[1]), float(fields[2]), float(fields[3])))
            else:
                raise ValueError
        except ValueError:
            parser.error(f"cannot read {text!r}")

    try:
        if npn_points:
            print(f"npn13G2 at Vce {args.vce:g} V")
            print(f"{'Nx':>3} {'Ic/emitter (A)':>15} {'T (C)':>6} {'Vbe (V)':>8} {'beta':>6} "
                  f"{'fT (GHz)':>9} {'Cbe (fF)':>9} {'Cbc (fF)':>9} {'gm (mS)':>8}")
            for nx, current, temp in npn_points:
                point = npn(nx, current, temp, args.vce)
                print(f"{nx:>3} {current:>15.4g} {temp:>6g} {point['vbe']:>8.4f} {point['beta']:>6.0f} "
                      f"{point['ft'] / 1e9:>9.1f} {point['cbe'] * 1e15:>9.2f} {point['cbc'] * 1e15:>9.2f} "
                      f"{point['gm'] * 1e3:>8.2f}")
        if mos_points:
            if npn_points:
                print()
            print("sg13_hv at |Vds| 1 V, W = 10 um (magnitudes)")
            print(f"{'device':>13} {'L (um)':>7} {'Id/(W/L) (A)':>13} {'T (C)':>6} {'Vgs (V)':>8} "
                  f"{'Vth (V)':>8} {'Vov (V)':>8} {'gm/Id (1/V)':>12} {'Vdsat (V)':>10}")
            for device, length, density, temp in mos_points:
                point = mos(device, length, density, temp)
                print(f"{DEVICE_ALIASES.get(device, device):>13} {length:>7g} {density:>13.4g} {temp:>6g} "
                      f"{point['vgs']:>8.4f} {point['vth']:>8.4f} {point['vov'] + 0.0:>8.4f} "
                      f"{point['gm_over_id']:>12.2f} {point['vdsat']:>10.4f}")
    except (ValueError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
