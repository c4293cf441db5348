"""Blarik model"""

import math

import numpy as np

CELLS = 256
UNSELECTED = 15
T0 = 27.0


class ModelError(ValueError):
    """Inputs the model can't use."""


def phi(x):
    """Standard normal distribution function."""
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


# ---- bit failure ----

def interpolate(supplies, values, v):
    """Value at supply v, linear between measured supplies; v must lie within them."""
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(values, dtype=float)
    if supplies.shape != values.shape or supplies.size < 2:
        raise ModelError("need one value for each of at least two supplies")
    if np.any(np.diff(supplies) <= 0):
        raise ModelError("supplies must rise")
    if not supplies[0] <= v <= supplies[-1]:
        raise ModelError(f"{v} V lies outside the measured supplies {supplies[0]} to {supplies[-1]} V")
    return float(np.interp(v, supplies, values))


def bit_failure(v, supplies, mu_snm, sigma_snm, mu_wm, sigma_wm):
    """Per-bit failure probability at supply v.

    p(V) = Phi(-mu_SNM(V)/sigma_SNM(V)) + Phi(-mu_WM/sigma_WM)
    """
    mu = interpolate(supplies, mu_snm, v)
    sigma = interpolate(supplies, sigma_snm, v)
    if sigma <= 0 or sigma_wm <= 0:
        raise ModelError("a margin's sigma must be positive")
    return phi(-mu / sigma) + phi(-mu_wm / sigma_wm)


# ---- read access ----

def swing_mean(v, y, high, low):
    """Mean of y(v) over the swing from high down to low (trapezoids, ends interpolated).

    The values may fall short of either end by 1% of the swing (a forced node sits a little off
    its source), where the nearest value stands.
    """
    v = np.asarray(v, dtype=float)
    y = np.asarray(y, dtype=float)
    if not low < high:
        raise ModelError(f"swing from {high} V down to {low} V is empty")
    order = np.argsort(v)
    v, y = v[order], y[order]
    slack = 0.01 * (high - low)
    if v[0] > low + slack or v[-1] < high - slack:
        raise ModelError(f"values span {v[0]} to {v[-1]} V, not the swing {low} to {high} V")
    inside = (v > low) & (v < high)
    grid = np.concatenate(([low], v[inside], [high]))
    values = np.interp(grid, v, y)
    return float(np.trapezoid(values, grid) / (high - low))


def trip_point(v, out, level):
    """Input at which a falling input makes the output rise through level (the sense's V_M)."""
    v = np.asarray(v, dtype=float)
    out = np.asarray(out, dtype=float)
    order = np.argsort(v)[::-1]
    v, out = v[order], out[order]
    for k in range(1, len(v)):
        if out[k - 1] < level <= out[k]:
            return float(v[k - 1] + (level - out[k - 1]) * (v[k] - v[k - 1]) / (out[k] - out[k - 1]))
    raise ModelError(f"the output never rises through {level} V as the input falls")


def discharge_time(c_rbl, vdd, v_m, i_read, i_keep, i_leak):
    """RBL from VDD to V_M: C_RBL (VDD - V_M) / (I_read - I_keep - 15 I_leak).

    I_read is drawn from RBL by the selected stack, I_keep and I_leak are fed into RBL by the
    keeper and by each unselected stack (a stack that sinks current feeds a negative I_leak).
    """
    net = i_read - i_keep - UNSELECTED * i_leak
    if net <= 0:
        raise ModelError(f"the read stack ({i_read:.3g} A) does not overcome keeper and leakage")
    return c_rbl * (vdd - v_m) / net


def read_access(t_wl, c_rbl, vdd, v_m, i_read, i_keep, i_leak, t_sense):
    """t = t_WL + C_RBL (VDD - V_M) / (I_read - I_keep - 15 I_leak) + t_sense"""
    return t_wl + discharge_time(c_rbl, vdd, v_m, i_read, i_keep, i_leak) + t_sense


def wordline_delay(time, current, start, end):
    """Wordline delay as a lost time: the integral of (1 - I/I_end) from start (RWL at 50%) to end."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise ModelError("the wordline's window lies outside the run")
    final = float(np.interp(end, time, current))
    if final <= 0:
        raise ModelError("no read current at the end of the wordline's rise")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    lost = 1.0 - np.interp(grid, time, current) / final
    return float(np.trapezoid(lost, grid))


def sense_delay(slopes, delays, slope):
    """Sense delay at an RBL slope, linear in log(slope) between the measured ramps."""
    slopes = np.asarray(slopes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    order = np.argsort(slopes)
    slopes, delays = slopes[order], delays[order]
    if not slopes[0] <= slope <= slopes[-1]:
        raise ModelError(f"RBL slope {slope:.3g} V/s lies outside the ramps {slopes[0]:.3g} to {slopes[-1]:.3g} V/s")
    return float(np.interp(np.log(slope), np.log(slopes), delays))


# ---- retention current ----

def fit_leakage(v, t, current):
    """Fit I0 exp(V/V_d) exp((T - T0)/T_s) to currents; returns (I0, V_d, T_s, worst error)."""
    v = np.asarray(v, dtype=float).ravel()
    t = np.asarray(t, dtype=float).ravel()
    current = np.asarray(current, dtype=float).ravel()
    if not (v.size == t.size == current.size) or v.size < 3:
        raise ModelError("need at least three points of V, T and I")
    if np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise ModelError("leakage currents must be positive and finite")
    basis = np.column_stack([np.ones_like(v), v, t - T0])
    (a, b, c), *_ = np.linalg.lstsq(basis, np.log(current), rcond=None)
    if b <= 0 or c <= 0:
        raise ModelError("leakage must grow with supply and temperature")
    i0, v_d, t_s = math.exp(a), 1.0 / b, 1.0 / c
    error = float(np.max(np.abs(leakage(v, t, (i0, v_d, t_s)) / current - 1.0)))
    return i0, v_d, t_s, error


def leakage(v, t, fit):
    """I0 exp(V/V_d) exp((T - T0)/T_s)"""
    i0, v_d, t_s = fit[:3]
    return i0 * np.exp(np.asarray(v, dtype=float) / v_d) * np.exp((np.asarray(t, dtype=float) - T0) / t_s)


def retention_current(v, t, cell, periphery):
    """I(V, T) = 256 I_cell(V, T) + I_periph(V, T)"""
    return CELLS * leakage(v, t, cell) + leakage(v, t, periphery)
