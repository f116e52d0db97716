"""Linear model of the dual-path loop: open-loop gain, bandwidth, phase margin and transfers.

L(s) = Kvp·Ip·R / (N·s·(1 + s/ωp)) + Kvi·Ii / (N·Ci·s²), times exp(−s·delay), with K in Hz/V,
s in rad/s and ωp = 1/(R·Cp). The bandwidth is the unity-gain frequency of L, where the phase
margin is read.
"""
from dataclasses import dataclass
import math

import numpy as np
from scipy.optimize import brentq


class LoopError(Exception):
    pass


@dataclass
class LoopParams:
    kvp_hz_per_v: float
    kvi_hz_per_v: float
    ip_a: float
    ii_a: float
    r_ohm: float
    cp_f: float
    ci_f: float
    n: float
    fref_hz: float = 80e6
    delay_s: float = 0.0


def open_loop(params, f_hz):
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    p = params
    proportional = p.kvp_hz_per_v * p.ip_a * p.r_ohm / (p.n * s * (1 + s * p.r_ohm * p.cp_f))
    integral = p.kvi_hz_per_v * p.ii_a / (p.n * p.ci_f * s**2)
    return (proportional + integral) * np.exp(-s * p.delay_s)


def closed_loop(params, f_hz):
    gain = open_loop(params, f_hz)
    return gain / (1 + gain)


def error_transfer(params, f_hz):
    return 1 / (1 + open_loop(params, f_hz))


def crossover(params, f_low=1e3, f_high=1e9):
    """Unity-gain frequency of L and the phase margin there, in Hz and degrees."""
    if min(params.kvp_hz_per_v, params.ip_a, params.r_ohm, params.cp_f, params.n) <= 0:
        raise LoopError("gains, currents and components must be positive")

    def excess(log_f):
        return math.log(abs(complex(open_loop(params, 10.0**log_f))))

    grid = np.linspace(math.log10(f_low), math.log10(f_high), 600)
    values = np.array([excess(x) for x in grid])
    crossings = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if len(crossings) != 1:
        raise LoopError(f"{len(crossings)} unity-gain crossings between {f_low:g} and {f_high:g} Hz")
    k = crossings[0]
    fc = 10.0 ** brentq(excess, grid[k], grid[k + 1], xtol=1e-12)
    margin = 180.0 + math.degrees(np.angle(open_loop(params, fc)))
    return fc, margin


def from_fit(fit, band, ip_code, n, sampling_delay=True, charge=True):
    """Loop parameters of one band at vmid from a fit.json tree. Each pump's DC current is scaled
    by its charge gain near lock, as the model's pumps deliver it, unless charge is False."""
    try:
        vco, prop, integ, loop = fit["vco"], fit["pump_prop"], fit["pump_int"], fit["loop"]
        fref = loop["fref_hz"]
        prop_gain = prop["charge_gain"] if charge else 1.0
        int_gain = integ["charge_gain"] if charge else 1.0
        return LoopParams(
            kvp_hz_per_v=vco["kvp_hz_per_v"][band],
            kvi_hz_per_v=vco["kvi_hz_per_v"][band],
            ip_a=ip_code * prop_gain * (prop["unit_up_a"] + prop["unit_dn_a"]) / 2,
            ii_a=loop["ii_code"] * int_gain * (integ["unit_up_a"] + integ["unit_dn_a"]) / 2,
            r_ohm=prop["r_ohm"],
            cp_f=prop["cp_f"],
            ci_f=integ["ci_f"],
            n=n,
            fref_hz=fref,
            delay_s=0.5 / fref if sampling_delay else 0.0,
        )
    except (KeyError, IndexError, TypeError) as error:
        raise LoopError(f"fit has no loop parameter {error}")
