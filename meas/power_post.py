"""Compression, efficiency and stress figures from the power bench's stepped sweep."""

import os

import numpy as np

import rfmeas
from rfmeas import (MeasurementError, available_power_dbm, average, interpolate, op1db, pae_pct,
                    read_wrdata, tone_phasor, tone_power_dbm)

F0 = 10e9
CYCLES = 5
REFERENCES_A = 100e-6
COLUMNS = ["t", "envelope", "src", "rf_out", "vdd_chip", "vsup", "i_sup", "drv_gp", "drv_gn", "drv_dp",
           "drv_dn", "pwr_dp", "pwr_dn", "i_lp", "i_ln", "i_rqp", "i_rqn"]

# a level is a stretch of constant envelope at least this long; the ramps between levels are shorter
LEAST_HOLD = 1e-9
# the 1 dB point must lie between two levels at most this far apart
LEVEL_STEP_DB = 1.0

# the last CYCLES of a level against the CYCLES before them; a level that still moves more than
# this gives figures that depend on the hold time, so the sweep fails instead
MOST_GAIN_DRIFT_DB = 0.02
MOST_SUPPLY_DRIFT_PCT = 1.0


def read_sweep(path):
    return dict(zip(COLUMNS, read_wrdata(path, len(COLUMNS))))


def held_levels(t, envelope, least=LEAST_HOLD):
    """Start and end times of every stretch in which the envelope stays constant for least seconds or more."""
    t, envelope = rfmeas._check_series(t, envelope)
    scale = np.max(np.abs(envelope))
    if scale == 0:
        raise MeasurementError("the envelope is zero throughout")
    still = np.abs(np.diff(envelope)) <= 1e-9 * scale

    # edges of each run of still intervals
    edges = np.diff(np.concatenate([[0], still.astype(int), [0]]))
    starts = np.nonzero(edges == 1)[0]
    ends = np.nonzero(edges == -1)[0]
    return [(float(t[a]), float(t[b])) for a, b in zip(starts, ends) if t[b] - t[a] >= least]


def record_until(w, end):
    """The record cut at end, with a sample interpolated there if it falls between two."""
    t = w["t"]
    if not t[0] < end <= t[-1]:
        raise MeasurementError(f"{end:g} s lies outside the record")
    names = [name for name in w if name != "t"]
    cut = rfmeas.segment(t, [w[name] for name in names], t[0], end)
    return {"t": cut[0], **dict(zip(names, cut[1:]))}


def level_figures(w):
    """Figures of the last CYCLES of the record."""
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
    last = t >= window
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


def settled_level(w, start, end):
    """Figures of a level held from start to end, with their drift over its last CYCLES."""
    span = CYCLES / F0
    if end - start < 2 * span:
        raise MeasurementError(f"the level from {start:g} s is held for less than {2 * CYCLES} cycles")
    now = level_figures(record_until(w, end))
    before = level_figures(record_until(w, end - span))
    now["level_drift_db"] = (now["pout"] - now["pin"]) - (before["pout"] - before["pin"])
    now["driver_drift_db"] = now["driver_gain_db"] - before["driver_gain_db"]
    now["supply_drift_pct"] = 100 * (now["pdc_mw"] / before["pdc_mw"] - 1)
    return now


def sweep(folder):
    w = read_sweep(os.path.join(folder, "power.txt"))
    levels = held_levels(w["t"], w["envelope"])
    if len(levels) < 3:
        raise MeasurementError(f"{folder}: {len(levels)} held input levels, expected at least 3")
    measured = [settled_level(w, start, end) for start, end in levels]
    return {name: np.array([level[name] for level in measured]) for name in measured[0]}


def largest_drifts(s):
    drifts = {name: float(np.max(np.abs(s[name])))
              for name in ("level_drift_db", "driver_drift_db", "supply_drift_pct")}
    if max(drifts["level_drift_db"], drifts["driver_drift_db"]) > MOST_GAIN_DRIFT_DB:
        raise MeasurementError(f"a level's gain still drifts by more than {MOST_GAIN_DRIFT_DB} dB")
    if drifts["supply_drift_pct"] > MOST_SUPPLY_DRIFT_PCT:
        raise MeasurementError(f"a level's supply power still drifts by more than {MOST_SUPPLY_DRIFT_PCT} %")
    return drifts


def figures(s):
    pin_1db, pout_1db = op1db(s["pin"], s["pout"])
    above = int(np.searchsorted(s["pin"], pin_1db))
    if s["pin"][above] - s["pin"][above - 1] > LEVEL_STEP_DB + 0.01:
        raise MeasurementError(f"the 1 dB point at {pin_1db:.2f} dBm in lies between levels "
                               f"{s['pin'][above - 1]:.2f} and {s['pin'][above]:.2f} dBm, too far apart")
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
    s = sweep(rfmeas.run_folder())
    return {**figures(s), "power_levels": len(s["pin"]), **largest_drifts(s)}


if __name__ == "__main__":
    rfmeas.run_post(main, "power_post")
