"""Compression, efficiency and stress figures from the power bench's sweep."""

import glob
import os
import re

import numpy as np

import rfmeas
from rfmeas import (MeasurementError, available_power_dbm, average, interpolate, op1db, pae_pct,
                    read_wrdata, tone_phasor, tone_power_dbm)

F0 = 10e9
CYCLES = 10
REFERENCES_A = 100e-6
COLUMNS = ["t", "src", "rf_out", "vdd_chip", "vsup", "i_sup", "drv_gp", "drv_gn", "drv_dp", "drv_dn",
           "pwr_dp", "pwr_dn", "i_lp", "i_ln", "i_rqp", "i_rqn"]


def read_level(path):
    return dict(zip(COLUMNS, read_wrdata(path, len(COLUMNS))))


def level_figures(w):
    t = w["t"]
    window = t[-1] - CYCLES / F0
    phasor = lambda name: tone_phasor(t, w[name], F0, CYCLES)
    second = lambda wave: abs(tone_phasor(t, wave, 2 * F0, 2 * CYCLES))
    pin = available_power_dbm(abs(phasor("src")))
    pout = tone_power_dbm(t, w["rf_out"], F0, CYCLES)
    # the references are drawn from vdd as well
    pdc_mw = 1e3 * average(t, w["vsup"] * (REFERENCES_A - w["i_sup"]), window)

    # power into transformer_inter at each drain, relative to its vdd tap
    vdd = phasor("vdd_chip")
    into_p = phasor("i_lp") + phasor("i_rqp")
    into_n = -(phasor("i_ln") + phasor("i_rqn"))
    pinter_w = 0.5 * ((phasor("drv_dp") - vdd) * np.conj(into_p) + (phasor("drv_dn") - vdd) * np.conj(into_n)).real

    gate = phasor("drv_gp") - phasor("drv_gn")
    drain = phasor("drv_dp") - phasor("drv_dn")
    drain_dc = average(t, 0.5 * (w["pwr_dp"] + w["pwr_dn"]), window)
    last = t >= t[-1] - 2 * CYCLES / F0
    return {
        "pin": pin,
        "pout": pout,
        # output phase against the source EMF, for AM/PM
        "phase_deg": float(np.degrees(np.angle(phasor("rf_out") / phasor("src")))),
        "pdc_mw": pdc_mw,
        "pae": pae_pct(pout, pin, pdc_mw),
        "pinter_dbm": 10 * np.log10(pinter_w / 1e-3) if pinter_w > 0 else -np.inf,
        "driver_gain_db": 20 * np.log10(abs(drain) / abs(gate)),
        "vd_drop_mv": 1e3 * (average(t, w["vdd_chip"], window) - drain_dc),
        "vds_peak": float(max(w["pwr_dp"][last].max(), w["pwr_dn"][last].max())),
        # even harmonics are common mode: the drains' mean, and what reaches the rail
        "vdd_2f0_mv": 1e3 * second(w["vdd_chip"]),
        "drv_cm_2f0_mv": 1e3 * second(0.5 * (w["drv_dp"] + w["drv_dn"])),
        "pwr_cm_2f0_mv": 1e3 * second(0.5 * (w["pwr_dp"] + w["pwr_dn"])),
    }


def sweep(folder):
    paths = glob.glob(os.path.join(folder, "power_*.txt"))
    index = sorted(int(re.search(r"power_(\d+)\.txt$", p).group(1)) for p in paths)
    if len(index) < 3 or index != list(range(len(index))):
        raise MeasurementError(f"{folder}: expected power_0.txt onwards, found {len(index)} levels")
    levels = [level_figures(read_level(os.path.join(folder, f"power_{k}.txt"))) for k in index]
    return {name: np.array([level[name] for level in levels]) for name in levels[0]}


def figures(s):
    pin_1db, pout_1db = op1db(s["pin"], s["pout"])
    at_1db = lambda name: interpolate(s["pin"], s[name], pin_1db)
    return {
        "op1db_dbm": pout_1db,
        "pae_op1db_pct": at_1db("pae"),
        "pae_peak_pct": float(np.max(s["pae"])),
        "vds_peak_v": float(np.max(s["vds_peak"])),
        "pinter_dbm": at_1db("pinter_dbm"),
        "driver_comp_db": float(s["driver_gain_db"][0]) - at_1db("driver_gain_db"),
        "vd_drop_mv": at_1db("vd_drop_mv"),
        "vds_op1db_v": at_1db("vds_peak"),
        "vdd_20g_mv": at_1db("vdd_2f0_mv"),
        "drv_cm_20g_mv": at_1db("drv_cm_2f0_mv"),
        "pwr_cm_20g_mv": at_1db("pwr_cm_2f0_mv"),
    }


def main():
    return figures(sweep(rfmeas.run_folder()))


if __name__ == "__main__":
    rfmeas.run_post(main, "power_post")
