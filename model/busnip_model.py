#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# busnip_model.py : LPTV model of the 4-path filter
# -----------------------------------------------------------------------------
#
# Method of "Simplified Unified Analysis of Switched-RC Passive Mixers,
# Samplers and N-Path Filters using the Adjoint Network" (Pavan, Klumperink),
# Sections III to V. The switch enters as a conductance g(t) = 1/R(t) over one
# period instead of an ideal switch, so the kernel is solved step by step on the
# time grid of the inputs, with g constant within each step.
#
# The kernels give the known answers and the reference's quantities. The
# filter's gain and noise figure come from the whole switched network (Cc, VX
# with its shunt, the banks), because the charge on the shunt capacitance at
# VX passes from path to path, which the independent kernels cannot show.
#
# Approximations:
#   - The switch is the conductance g(t) of a clocked run at VX_DC, so it does
#     not follow the signal, and the charge that its edges inject is left out.
#   - The four paths are identical copies of their mean, shifted by T_s/N.
#   - The kernels give each path its own copy of the source resistance, as if
#     only one path conducted at a time, and kernel_gain and kernel_nf_db add
#     the shunt at VX as time-invariant elements.
#   - The network's noise sums the folding orders up to NOISE_ORDERS, which
#     leaves out a tail of about 0.02 dB.
#   - Noise is an estimate, because ngspice has no periodic noise analysis.
#   - Between the centres at which the blocks were simulated, the conduction
#     window keeps its edges and dead time and only its middle follows the
#     period, and the admittances are interpolated in fs (at_centre).

import functools
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

BOLTZMANN      = 1.380649e-23
SOURCE_KELVIN  = 290.0
ZERO_CELSIUS   = 273.15
CODES          = tuple(range(16))
TRIM_OFFSETS   = (-30e6, 0.0, 30e6)
NF_OFFSET      = 1e6
NOISE_ORDERS   = 96
DECAY_BLOCK    = 10.0
AXIS_TOLERANCE = 0.01
CENTRE_MATCH   = 1e-9
VX_DC_MATCH    = 1e-3

TOP_KEYS = ("corner", "vdd_v", "temp_c", "fs_hz", "paths", "source_ohm", "load_f",
            "coupling_f", "vx_shunt_f", "vx_shunt_s", "vx_dc_v", "conductance", "banks")
BANK_KEYS = ("code", "farad", "leak_siemens", "series_ohm")
AXIS_KEYS = ("time_s", "siemens")


class ModelError(Exception):
    pass


class ModelInputError(ModelError, ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

@dataclass
class Bank:
    code: int
    farad: float
    leak_siemens: float
    series_ohm: float


@dataclass(eq=False)
class Inputs:
    source: str
    corner: str
    vdd_v: float
    temp_c: float
    fs_hz: float
    paths: int
    source_ohm: float
    load_f: float
    coupling_f: float
    vx_shunt_f: float
    vx_shunt_s: float
    vx_dc_v: float
    time_s: np.ndarray
    siemens: np.ndarray
    banks: dict

    @property
    def period(self):
        return 1.0 / self.fs_hz

    @property
    def kelvin(self):
        return self.temp_c + ZERO_CELSIUS


class Reader:
    def __init__(self, source):
        self.source = source

    def fail(self, field, message):
        raise ModelInputError(f"{self.source}: {field}: {message}")

    def fields(self, data, keys, field):
        if not isinstance(data, dict):
            self.fail(field, "expected an object")
        for key in keys:
            if key not in data:
                self.fail(f"{field}{key}", "missing")
        for key in data:
            if key not in keys:
                self.fail(f"{field}{key}", "unexpected field")

    def number(self, value, field, low=None, above=None):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(field, f"{value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            self.fail(field, f"{value} is not finite")
        if low is not None and value < low:
            self.fail(field, f"{value:g} is below {low:g}")
        if above is not None and value <= above:
            self.fail(field, f"{value:g} must be above {above:g}")
        return value

    def integer(self, value, field, low, high):
        number = self.number(value, field)
        if number != int(number) or not low <= number <= high:
            self.fail(field, f"{value!r} is not an integer from {low} to {high}")
        return int(number)

    def series(self, values, field):
        if not isinstance(values, list) or len(values) < 2:
            self.fail(field, "expected a list of at least two numbers")
        return np.array([self.number(value, f"{field}[{index}]") for index, value in enumerate(values)])


def parse_inputs(data, source="<inputs>"):
    reader = Reader(source)
    reader.fields(data, TOP_KEYS, "")

    corner = data["corner"]
    if not isinstance(corner, str) or not corner:
        reader.fail("corner", "expected a corner name")

    fs_hz = reader.number(data["fs_hz"], "fs_hz", above=0.0)
    paths = reader.integer(data["paths"], "paths", 2, 64)
    period = 1.0 / fs_hz

    # Conductance over one period
    reader.fields(data["conductance"], AXIS_KEYS, "conductance.")
    time_s = reader.series(data["conductance"]["time_s"], "conductance.time_s")
    siemens = reader.series(data["conductance"]["siemens"], "conductance.siemens")
    if time_s.size != siemens.size:
        reader.fail("conductance.siemens", f"{siemens.size} values for {time_s.size} times")
    if np.any(siemens < 0.0) or siemens.max() <= 0.0:
        reader.fail("conductance.siemens", "must be non-negative and not all zero")
    if time_s[0] != 0.0:
        reader.fail("conductance.time_s", f"starts at {time_s[0]:g}, not 0")
    steps = np.diff(time_s)
    step = steps.mean()
    if step <= 0.0 or np.max(np.abs(steps - step)) > AXIS_TOLERANCE * step:
        reader.fail("conductance.time_s", "is not uniform")

    # Either [0, T) or [0, T] is one period. The sample at T repeats the one at 0.
    if abs(time_s[-1] + step - period) <= AXIS_TOLERANCE * step:
        pass
    elif abs(time_s[-1] - period) <= AXIS_TOLERANCE * step:
        time_s, siemens = time_s[:-1], siemens[:-1]
    else:
        reader.fail("conductance.time_s", f"spans {time_s[-1]:g} s, not one period of {period:g} s")

    # Banks
    if not isinstance(data["banks"], list):
        reader.fail("banks", "expected a list")
    banks = {}
    for index, entry in enumerate(data["banks"]):
        field = f"banks[{index}]."
        reader.fields(entry, BANK_KEYS, field)
        code = reader.integer(entry["code"], field + "code", CODES[0], CODES[-1])
        if code in banks:
            reader.fail(field + "code", f"code {code} is repeated")
        banks[code] = Bank(
            code,
            reader.number(entry["farad"], field + "farad", above=0.0),
            reader.number(entry["leak_siemens"], field + "leak_siemens", low=0.0),
            reader.number(entry["series_ohm"], field + "series_ohm", low=0.0))
    for code in CODES:
        if code not in banks:
            reader.fail("banks", f"code {code} is missing")

    return Inputs(
        source=source,
        corner=corner,
        vdd_v=reader.number(data["vdd_v"], "vdd_v", above=0.0),
        temp_c=reader.number(data["temp_c"], "temp_c", above=-ZERO_CELSIUS),
        fs_hz=fs_hz,
        paths=paths,
        source_ohm=reader.number(data["source_ohm"], "source_ohm", above=0.0),
        load_f=reader.number(data["load_f"], "load_f", low=0.0),
        coupling_f=reader.number(data["coupling_f"], "coupling_f", above=0.0),
        vx_shunt_f=reader.number(data["vx_shunt_f"], "vx_shunt_f", low=0.0),
        vx_shunt_s=reader.number(data["vx_shunt_s"], "vx_shunt_s", low=0.0),
        vx_dc_v=reader.number(data["vx_dc_v"], "vx_dc_v"),
        time_s=time_s,
        siemens=siemens,
        banks=banks)


def load_inputs(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelInputError(f"{path}: cannot read: {error.strerror}")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelInputError(f"{path}: not JSON: {error}")
    return parse_inputs(data, str(path))


# -----------------------------------------------------------------------------
# Step integrals
# -----------------------------------------------------------------------------

def step_integral(rate, step):
    """E(z) = integral of exp(-z u) over 0 <= u < step, safe at z = 0."""
    y = np.asarray(rate * step)
    small = np.abs(y) < 1e-8
    safe = np.where(small, 1.0, y)
    return step * np.where(small, 1.0 - y / 2.0, -np.expm1(-safe) / safe)


def scan(decay, drive, start):
    """x[n+1] = exp(-decay[n]) x[n] + drive[..., n] for n = 0 .. M-1.

    Runs in blocks whose total decay stays below DECAY_BLOCK, so that the
    cumulative growth factors never overflow.
    """
    count = decay.size
    shape = drive.shape[:-1]
    out = np.empty(shape + (count + 1,), complex)
    out[..., 0] = start
    total = np.cumsum(decay)
    begin = 0
    while begin < count:
        base = total[begin - 1] if begin else 0.0
        end = int(np.searchsorted(total, base + DECAY_BLOCK, side="right"))
        end = min(max(end, begin + 1), count)
        local = np.concatenate(([0.0], total[begin:end] - base))
        weighted = drive[..., begin:end] * np.exp(local[1:])
        out[..., begin + 1:end + 1] = np.exp(-local[1:]) * (out[..., begin, None] + np.cumsum(weighted, axis=-1))
        begin = end
    return out


# -----------------------------------------------------------------------------
# Switched-RC kernel
# -----------------------------------------------------------------------------

class Kernel:
    """One path: conductance g(t) into C with leakage 1/R_L across it.

    The grid has M steps over one period. Step n covers [n dt, (n+1) dt) with
    conductance g[n]. The capacitor is sampled at t = 0 (and T_s), which should
    be the end of the conduction window.
    """

    def __init__(self, conductance, period, capacitance, leakage=0.0):
        self.g = np.asarray(conductance, float)
        if self.g.ndim != 1 or self.g.size < 2 or np.any(self.g < 0.0):
            raise ModelError("kernel: conductance must be a non-negative array")
        if capacitance <= 0.0 or leakage < 0.0 or period <= 0.0:
            raise ModelError("kernel: capacitance and period must be positive, leakage non-negative")
        self.T_s = float(period)
        self.C = float(capacitance)
        self.G_L = float(leakage)
        self.M = self.g.size
        self.dt = self.T_s / self.M
        self.t = np.arange(self.M + 1) * self.dt
        self.rate = (self.g + self.G_L) / self.C
        self.decay = self.rate * self.dt
        # remaining[n] = Phi(T_s, (n+1) dt), the decay from the end of step n to the sample
        self.remaining = np.exp(-(np.cumsum(self.decay[::-1])[::-1] - self.decay))

    # Sampled kernel, Section III equations (8) to (15)

    @property
    def beta(self):
        return math.exp(-float(np.sum(self.decay)))

    def p(self, t):
        """p(t) = (g(-t)/C) Phi(0, -t) for 0 <= t < T_s, equations (10) and (15)."""
        t = np.asarray(t, float)
        forward = self.T_s - t
        step = np.clip(np.ceil(forward / self.dt - 1e-9).astype(int) - 1, 0, self.M - 1)
        inside = (step + 1) * self.dt - forward
        value = self.g[step] / self.C * self.remaining[step] * np.exp(-self.rate[step] * inside)
        return np.where((t >= 0.0) & (t < self.T_s), value, 0.0)

    def h_eq(self, t):
        """h_eq(t) = p(t) + beta h_eq(t - T_s), equation (8)."""
        t = np.asarray(t, float)
        periods = np.floor(t / self.T_s)
        value = self.beta ** np.maximum(periods, 0.0) * self.p(t - periods * self.T_s)
        return np.where(t >= 0.0, value, 0.0)

    def P(self, f):
        omega = 2.0 * math.pi * np.asarray(f, float)[..., None]
        start = self.T_s - self.t[1:]
        rate = self.rate + 1j * omega
        terms = self.g / self.C * self.remaining * np.exp(-1j * omega * start) * step_integral(rate, self.dt)
        return terms.sum(axis=-1)

    def H_eq(self, f):
        """H_eq(f) = P(f) / (1 - beta exp(-j 2 pi f T_s)), equation (9)."""
        f = np.asarray(f, float)
        return self.P(f) / (1.0 - self.beta * np.exp(-2j * math.pi * f * self.T_s))

    # Capacitor waveform, Section IV, Fig. 7(c)

    def v_c(self, f):
        """Capacitor voltage on the grid for the input exp(j 2 pi f t).

        The held sample H_eq(f) decays through Phi (path a) and the windowed
        input enters through the kernel (path b). The last point must equal
        H_eq(f) exp(j 2 pi f T_s).
        """
        f = np.asarray(f, float)
        omega = 2.0 * math.pi * f[..., None]
        drive = self.g / self.C * np.exp(1j * omega * self.t[1:]) * step_integral(self.rate + 1j * omega, self.dt)
        return scan(self.decay, drive, self.H_eq(f))

    def windowed_product(self, f, order):
        """(1/T_s) integral of g(t) v_c(t) exp(-j 2 pi (f + order fs) t) dt."""
        f = np.asarray(f, float)
        omega = 2.0 * math.pi * f[..., None]
        big = omega + 2.0 * math.pi * order / self.T_s
        shift = big - omega
        held = self.v_c(f)[..., :-1]
        rate = self.rate + 1j * omega
        driven = (self.g / self.C) * np.exp(1j * omega * self.t[:-1]) \
            * (step_integral(1j * shift, self.dt) - step_integral(self.rate + 1j * big, self.dt)) / rate
        terms = self.g * np.exp(-1j * big * self.t[:-1]) * (held * step_integral(self.rate + 1j * big, self.dt) + driven)
        return terms.sum(axis=-1) / self.T_s

    def g_coefficient(self, order):
        """(1/T_s) integral of g(t) exp(-j 2 pi order fs t) dt."""
        shift = 2.0 * math.pi * order / self.T_s
        return np.sum(self.g * np.exp(-1j * shift * self.t[:-1])) * step_integral(1j * shift, self.dt) / self.T_s

    # Adjoint from every injection time

    def adjoint(self, f):
        """k(s) = integral over t > s of g(t) Phi(t, s) exp(-j 2 pi f (t - s)) dt on the grid.

        k is the adjoint network's response to a unit charge put on C at s. It
        obeys dk/ds = (rate(s) + j w) k - g(s) and is periodic, with the same
        1/(1 - beta exp(-j w T_s)) as equation (9).
        """
        f = np.asarray(f, float)
        omega = 2.0 * math.pi * f[..., None]
        drive = self.g * step_integral(self.rate + 1j * omega, self.dt) * np.exp(-1j * omega * self.t[:-1])
        particular = scan(self.decay[::-1], drive[..., ::-1], 0.0)
        start = particular[..., -1] / (1.0 - self.beta * np.exp(-1j * omega[..., 0] * self.T_s))
        tilted = particular + np.exp(-np.concatenate(([0.0], np.cumsum(self.decay[::-1])))) \
            * (start * np.exp(-1j * omega[..., 0] * self.T_s))[..., None]
        return tilted[..., ::-1] * np.exp(1j * omega * self.t)

    def adjoint_step_integral(self, f):
        """Integral of g(s) k(s) over each step, exact for constant g."""
        f = np.asarray(f, float)
        omega = 2.0 * math.pi * f[..., None]
        rate = self.rate + 1j * omega
        k = self.adjoint(f)
        whole = step_integral(rate, self.dt)
        return self.g * (k[..., 1:] * whole + self.g * (self.dt - whole) / rate)


# -----------------------------------------------------------------------------
# Kernel noise, Section V
# -----------------------------------------------------------------------------

def kt_over_c(kernel, kelvin):
    return BOLTZMANN * kelvin / kernel.C


def mean_square_noise(kernel, kelvin):
    """Equation (28) generalised: 2kT (integral of h_eq(t)^2 R(-t) dt + R_L noise).

    Both terms share Phi, so each step contributes (g + 1/R_L)/C^2 times the
    square of the decay to the sample.
    """
    per_period = np.sum((kernel.g + kernel.G_L) / kernel.C ** 2 * kernel.remaining ** 2
                        * step_integral(2.0 * kernel.rate, kernel.dt))
    return 2.0 * BOLTZMANN * kelvin * per_period / (1.0 - kernel.beta ** 2)


def r_xx(kernel, lags, kelvin):
    """R_xx(l T_s) = (kT/C) beta^|l|, equation (33), from the integrated noise."""
    return mean_square_noise(kernel, kelvin) * kernel.beta ** np.abs(np.asarray(lags, float))


def S_vo(kernel, f, kelvin):
    """Double-sided density of the held samples, equation (31) with the sum of (34) in closed form."""
    f = np.asarray(f, float)
    beta = kernel.beta
    theta = 2.0 * math.pi * f * kernel.T_s
    folded = (1.0 - beta ** 2) / (1.0 - 2.0 * beta * np.cos(theta) + beta ** 2)
    return kernel.T_s * mean_square_noise(kernel, kelvin) * folded * np.sinc(f * kernel.T_s) ** 2


# -----------------------------------------------------------------------------
# Closed forms for a rectangular window
# -----------------------------------------------------------------------------
# g = 1/R over the last tau of each period, ideal switches.

def beta_rect(R, C, tau, T_s, R_L=math.inf):
    """Equation (14), equal to exp(-tau/RC) without leakage."""
    leak = 0.0 if math.isinf(R_L) else 1.0 / R_L
    return math.exp(-tau * (1.0 / R + leak) / C - (T_s - tau) * leak / C)


def P_rect(f, R, C, tau, R_L=math.inf):
    """Equation (15), which is equation (11) without leakage."""
    f = np.asarray(f, float)
    shunt = R if math.isinf(R_L) else R * R_L / (R + R_L)
    divider = 1.0 if math.isinf(R_L) else R_L / (R_L + R)
    return divider * (1.0 - np.exp(-tau / (shunt * C)) * np.exp(-2j * math.pi * f * tau)) \
        / (1.0 + 2j * math.pi * f * shunt * C)


def H_eq_rect(f, R, C, tau, T_s, R_L=math.inf):
    """Equation (12), or (9) with (14) and (15) under leakage."""
    f = np.asarray(f, float)
    return P_rect(f, R, C, tau, R_L) / (1.0 - beta_rect(R, C, tau, T_s, R_L) * np.exp(-2j * math.pi * f * T_s))


def X0_rect(f, R, C, tau, T_s):
    """Equation (18)."""
    f = np.asarray(f, float)
    return (1.0 - R * C / tau * H_eq_rect(f, R, C, tau, T_s) * (1.0 - np.exp(-2j * math.pi * f * (T_s - tau)))) \
        / (1.0 + 2j * math.pi * f * R * C)


def folding_rect(f, order, R, C, tau, T_s):
    """Section IV-D: transfer from order fs + f to f at VX, path 2 alone.

    The factor N/T_s = 1/tau of equation (16) is included, so that order 0
    would give the path 2 part of equation (18).
    """
    f = np.asarray(f, float)
    lowpass = R * C / (1.0 + 2j * math.pi * f * R * C)
    return -H_eq_rect(f + order / T_s, R, C, tau, T_s) * lowpass / tau \
        * (1.0 - np.exp(-2j * math.pi * f * (T_s - tau)))


# -----------------------------------------------------------------------------
# N-path filter at VX
# -----------------------------------------------------------------------------

class NPath:
    """N identical kernels, each T_s/N later, behind the source resistance Rs.

    v_x = v_i - Rs sum_k g_k (v_i - v_ck), so VX follows the source whenever
    every switch is off.
    """

    def __init__(self, kernel, paths, source_ohm):
        if kernel.M % paths:
            raise ModelError(f"kernel: {kernel.M} steps do not divide into {paths} paths")
        self.kernel = kernel
        self.N = paths
        self.Rs = float(source_ohm)
        self.fs = 1.0 / kernel.T_s

    def harmonic(self, f_in, order):
        """Transfer from an input at f_in to VX at f_in + order fs (order a multiple of N)."""
        if order % self.N:
            return np.zeros_like(np.asarray(f_in, float), dtype=complex)
        current = self.kernel.g_coefficient(order) - self.kernel.windowed_product(f_in, order)
        return (1.0 if order == 0 else 0.0) - self.N * self.Rs * current

    def X0(self, f):
        """X0(f) = 1 - N Rs [g_0 - (1/T_s) integral of g v_c exp(-j w t) dt], equation (18) generalised."""
        return self.harmonic(f, 0)

    def X0_adjoint(self, f):
        """X0 from the adjoint: the mean over injection times of the impulse response's transform."""
        kernel = self.kernel
        per_step = kernel.g * kernel.dt - kernel.adjoint_step_integral(f) / kernel.C
        return 1.0 - self.N * self.Rs * per_step.sum(axis=-1) / kernel.T_s

    def H_minus4(self, f):
        """Transfer from N fs + f to f at VX, Section IV-D."""
        return self.harmonic(np.asarray(f, float) + self.N * self.fs, -self.N)

    def H4(self, f):
        """Transfer from -N fs + f to f at VX, Section IV-D."""
        return self.harmonic(np.asarray(f, float) - self.N * self.fs, self.N)

    def admittance(self, f):
        """Node admittance of the N-path network at VX, from X0 with a pure Rs source."""
        x0 = self.X0(f)
        return (1.0 - x0) / (self.Rs * x0)

    # Noise by injection time

    def responses(self, f):
        """Transforms at f of VX's response to impulses injected at each grid time.

        Returns the source voltage response and one path's unit noise-current
        and unit capacitor-charge responses, at both ends of every step, as
        arrays (..., M, 2). The conductance is constant within a step.
        """
        kernel = self.kernel
        k = kernel.adjoint(f)
        ends = np.stack((k[..., :-1], k[..., 1:]), axis=-1)
        shift = kernel.M // self.N
        g = kernel.g[:, None]

        source = np.ones(ends.shape, complex)
        for path in range(self.N):
            rolled = np.roll(ends, path * shift, axis=-2)
            source -= self.Rs * np.roll(g, path * shift, axis=0) * (1.0 - rolled / kernel.C)
        series = self.Rs * (1.0 - ends / kernel.C)
        charge = self.Rs * ends / kernel.C
        return source, series, charge

    def source_noise_gain(self, f):
        """Sum over m of |X_m(f - m fs)|^2, from the mean of the squared source response."""
        source, _, _ = self.responses(f)
        return np.mean(np.abs(source) ** 2, axis=(-2, -1))

    def folded_source_gain(self, f, orders):
        """The same sum taken over harmonics m = -orders N .. orders N only."""
        f = np.asarray(f, float)
        total = np.zeros(f.shape)
        for index in range(-orders, orders + 1):
            order = index * self.N
            total = total + np.abs(self.harmonic(f - order * self.fs, order)) ** 2
        return total


def noise_factor(npath, f, series_ohm, path_siemens, kelvin, bias_siemens=0.0, coupling_f=math.inf):
    """Spot noise factor at f against the source at 290 K.

    path_siemens is g_path(t) on the kernel's grid and series_ohm the rest of
    the path. Each path's noise voltage 4kT R_path(t) drives the kernel like
    the input, and the paths are independent. The leakage adds 4kT/R_L across C.
    Every input frequency that folds onto f is counted, because the mean of
    |response|^2 over injection times equals sum_m |X_m(f - m fs)|^2 for white
    noise. The mean is a trapezoid over each step.
    """
    kernel = npath.kernel
    f = float(f)
    source, series, charge = npath.responses(f)
    kT = BOLTZMANN * kelvin
    kT0 = BOLTZMANN * SOURCE_KELVIN

    # Two-sided current density of each step's series noise, 2kT R_path g^2
    gp = np.asarray(path_siemens, float)
    outside = npath.Rs + series_ohm
    weight = 2.0 * kT * (series_ohm * gp ** 2 + gp) / (1.0 + gp * outside) ** 2

    source_part = 2.0 * kT0 * npath.Rs * np.mean(np.abs(source) ** 2)
    series_part = npath.N * np.mean(weight[:, None] * np.abs(series) ** 2)
    leak_part = npath.N * 2.0 * kT * kernel.G_L * np.mean(np.abs(charge) ** 2)
    signal = 2.0 * kT0 * npath.Rs * abs(complex(npath.X0_adjoint(f))) ** 2

    omega = 2.0 * math.pi * f
    source_impedance = npath.Rs + (0.0 if math.isinf(coupling_f) else 1.0 / (1j * omega * coupling_f))
    bias_part = kelvin / SOURCE_KELVIN * bias_siemens * abs(source_impedance) ** 2 / npath.Rs
    return (source_part + series_part + leak_part) / signal + bias_part


# -----------------------------------------------------------------------------
# Whole network at VX
# -----------------------------------------------------------------------------

def expm_steps(a):
    """exp(a) of a stack of small matrices, by scaling and squaring a Taylor series."""
    norm = float(np.max(np.sum(np.abs(a), axis=-1)))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0.0 else 0
    scaled = a / 2.0 ** squarings
    result = np.broadcast_to(np.eye(a.shape[-1]), a.shape).copy()
    term = result.copy()
    for order in range(1, 16):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class Network:
    """The N paths, VX with its shunt, Cc and the source, as one switched linear network.

    Each phase change carries the charge on the shunt capacitance at VX from
    one path to the next, which the kernels alone cannot show, because they
    do not interact (the remark on Fig. 5(a) in Section III). So the whole
    network is solved for its periodic steady state under exp(j w t), with g
    constant within each step of the grid. The states are the voltage on Cc,
    VX (when it has capacitance) and the N banks. Without capacitance at VX the
    node is solved at each step instead.
    """

    def __init__(self, inputs, code):
        entry = bank(inputs, code)
        gp = path_conductance(inputs)
        g = gp / (1.0 + gp * entry.series_ohm)
        self.N = inputs.paths
        self.M = g.size
        self.dt = inputs.period / self.M
        shift = self.M // self.N
        gk = np.stack([np.roll(g, path * shift) for path in range(self.N)])

        Rs, Cc = inputs.source_ohm, inputs.coupling_f
        Cx = inputs.vx_shunt_f + inputs.load_f
        C, G_L, G_b = entry.farad, entry.leak_siemens, inputs.vx_shunt_s
        banks = slice(2, 2 + self.N) if Cx > 0.0 else slice(1, 1 + self.N)
        size = banks.stop
        a = np.zeros((self.M, size, size))
        b = np.zeros((self.M, size))
        self.c = np.zeros((self.M, size))
        self.d = np.zeros(self.M)

        if Cx > 0.0:
            # Cc, VX and the banks
            a[:, 0, 0] = a[:, 0, 1] = -1.0 / (Rs * Cc)
            b[:, 0] = 1.0 / (Rs * Cc)
            a[:, 1, 0] = -1.0 / (Rs * Cx)
            a[:, 1, 1] = -(1.0 / Rs + G_b + gk.sum(axis=0)) / Cx
            b[:, 1] = 1.0 / (Rs * Cx)
            for path in range(self.N):
                state = banks.start + path
                a[:, 1, state] = gk[path] / Cx
                a[:, state, 1] = gk[path] / C
                a[:, state, state] = -(gk[path] + G_L) / C
            self.c[:, 1] = 1.0
        else:
            # VX = ((e - w)/Rs + sum g_k v_k) / G_total at every step
            total = 1.0 / Rs + G_b + gk.sum(axis=0)
            self.c[:, 0] = -1.0 / (Rs * total)
            self.d[:] = 1.0 / (Rs * total)
            for path in range(self.N):
                self.c[:, banks.start + path] = gk[path] / total
            a[:, 0, :] = -self.c / (Rs * Cc)
            a[:, 0, 0] -= 1.0 / (Rs * Cc)
            b[:, 0] = (1.0 - self.d) / (Rs * Cc)
            for path in range(self.N):
                state = banks.start + path
                a[:, state, :] = gk[path][:, None] * self.c / C
                # g_k - g_k^2 / G_total, written so that it does not cancel
                a[:, state, state] = -(gk[path] * (total - gk[path]) / total + G_L) / C
                b[:, state] = gk[path] * self.d / C

        self.a, self.b = a, b
        self.step = expm_steps(a * self.dt)
        self.gk, self.C, self.G_L, self.G_b, self.Cx = gk, C, G_L, G_b, Cx
        self.vx_state = Cx > 0.0

    def periodic(self, f, drives=None):
        """VX on every step, q(t) = V(VX) exp(-j w t), for inputs exp(j w t) through drives.

        drives is a stack (D, M, states) of per-step input vectors, by default
        the source EMF alone. Returns an array (f, D, M).
        """
        f = np.atleast_1d(np.asarray(f, float))
        # without capacitance at VX the source also reaches VX directly
        direct = self.d if drives is None else np.zeros(self.M)
        drives = self.b[None] if drives is None else np.asarray(drives, float)
        size = self.a.shape[-1]
        identity = np.eye(size)
        omega = 2.0 * math.pi * f
        turn = np.exp(-1j * omega * self.dt)

        # in the frame of the input, q = x exp(-j w t) is periodic
        step = self.step[None] * turn[:, None, None, None]
        shifted = self.a[None] - 1j * omega[:, None, None, None] * identity
        drive = np.linalg.solve(shifted, (step - identity) @ np.moveaxis(drives, 0, -1)[None])
        drive = np.moveaxis(drive, -1, 1)

        # one period from rest, and the period's transition, give the periodic start
        state = np.zeros((f.size, drives.shape[0], size), complex)
        cycle = np.broadcast_to(identity, (f.size, size, size)).astype(complex)
        for n in range(self.M):
            state = np.einsum("fij,fdj->fdi", step[:, n], state) + drive[:, :, n]
            cycle = step[:, n] @ cycle
        state = np.linalg.solve((identity - cycle)[:, None], state[..., None])[..., 0]

        output = np.zeros((f.size, drives.shape[0], self.M), complex)
        for n in range(self.M):
            after = np.einsum("fij,fdj->fdi", step[:, n], state) + drive[:, :, n]
            output[:, :, n] = (state + after) @ self.c[n] / 2.0 + direct[n]
            state = after
        return output

    def response(self, f):
        """V(VX) at f for a source EMF exp(j 2 pi f t), with every path switching."""
        return self.periodic(f)[:, 0].mean(axis=-1)

    def noise_drives(self):
        """Unit white sources of the network as drives for periodic, the source EMF first.

        A path's noise voltage of density 2kT R(t) in series with its
        conductance g(t) injects g e, which is sqrt(g) times a unit source of
        density 2kT. The leakage and the bias conductance inject across their
        own nodes.
        """
        if not self.vx_state:
            raise ModelError("the network's noise needs capacitance at VX")
        size = self.a.shape[-1]
        drives = [self.b]
        for path in range(self.N):
            state = 2 + path
            drive = np.zeros((self.M, size))
            drive[:, 1] = -np.sqrt(self.gk[path]) / self.Cx
            drive[:, state] = np.sqrt(self.gk[path]) / self.C
            drives.append(drive)
            drive = np.zeros((self.M, size))
            drive[:, state] = math.sqrt(self.G_L) / self.C
            drives.append(drive)
        drive = np.zeros((self.M, size))
        drive[:, 1] = math.sqrt(self.G_b) / self.Cx
        drives.append(drive)
        return np.stack(drives)

    def noise_factor(self, f, kelvin, source_ohm, orders=NOISE_ORDERS, chunk=48):
        """Spot noise factor at f against the source at 290 K.

        Every input frequency f - k fs with |k| <= orders folds onto f, with the
        transfer given by the k-th Fourier coefficient of the periodic VX.
        """
        drives = self.noise_drives()
        orders_all = np.arange(-orders, orders + 1)
        ramp = np.exp(-2j * math.pi * np.outer(orders_all, np.arange(self.M)) / self.M)
        power = np.zeros(drives.shape[0])
        signal = 0.0
        for start in range(0, orders_all.size, chunk):
            part = orders_all[start:start + chunk]
            output = self.periodic(f - part / self.dt / self.M, drives)
            coefficients = np.einsum("fdm,fm->fd", output, ramp[start:start + chunk]) / self.M
            power += np.sum(np.abs(coefficients) ** 2, axis=0)
            if 0 in part:
                signal = abs(coefficients[list(part).index(0), 0]) ** 2
        # the source's EMF has density 2kT0 Rs, every device source 2kT
        device = kelvin * np.sum(power[1:])
        return float((SOURCE_KELVIN * source_ohm * power[0] + device) / (SOURCE_KELVIN * source_ohm * signal))


@functools.lru_cache(maxsize=32)
def network_for(inputs, code):
    return Network(inputs, code)


# -----------------------------------------------------------------------------
# BUSNIP at a corner
# -----------------------------------------------------------------------------

def path_conductance(inputs):
    """g_path(t) on a grid of a multiple of N steps, rotated so that t = 0 ends the conduction window.

    The window's end is its circular centroid plus half its width at full
    conductance.
    """
    siemens = inputs.siemens
    count = siemens.size
    if count % inputs.paths:
        count += inputs.paths - count % inputs.paths
        old = np.arange(siemens.size) / siemens.size
        new = np.arange(count) / count
        siemens = np.interp(new, old, siemens, period=1.0)
    angle = np.angle(np.sum(siemens * np.exp(2j * math.pi * np.arange(count) / count)))
    width = siemens.sum() / siemens.max()
    end = angle / (2.0 * math.pi) * count + 0.5 + width / 2.0
    return np.roll(siemens, -int(round(end)) % count)


def bank(inputs, code):
    if code not in inputs.banks:
        raise ModelError(f"{inputs.source}: no bank for code {code}")
    return inputs.banks[code]


def npath_for(inputs, code):
    gp = path_conductance(inputs)
    entry = bank(inputs, code)
    g = gp / (1.0 + gp * (inputs.source_ohm + entry.series_ohm))
    kernel = Kernel(g, inputs.period, entry.farad, entry.leak_siemens)
    return NPath(kernel, inputs.paths, inputs.source_ohm), gp


def gain(inputs, code, freq_hz):
    """G(f) = V(VX) / source EMF of the whole network, with Cc, the shunt at VX and the LNA load."""
    f = np.asarray(freq_hz, float)
    return network_for(inputs, code).response(f).reshape(f.shape)


def kernel_gain(inputs, code, freq_hz):
    """G(f) from the kernels' X0 with Cc and the shunt at VX added as time-invariant elements."""
    npath, _ = npath_for(inputs, code)
    f = np.asarray(freq_hz, float)
    omega = 2.0 * math.pi * f
    shunt = 1j * omega * (inputs.vx_shunt_f + inputs.load_f) + inputs.vx_shunt_s
    source_impedance = inputs.source_ohm + 1.0 / (1j * omega * inputs.coupling_f)
    return 1.0 / (1.0 + source_impedance * (npath.admittance(f) + shunt))


def conduction(inputs):
    """Integral of g_path over one period against an ideal window of T_s/N at the peak conductance."""
    step = inputs.period / inputs.siemens.size
    return float(np.sum(inputs.siemens) * step / (inputs.siemens.max() * inputs.period / inputs.paths))


def kernel_nf_db(inputs, code=8, offset=NF_OFFSET):
    """Spot noise figure at fs + offset from the kernels, with the shunt at VX time-invariant."""
    npath, gp = npath_for(inputs, code)
    factor = noise_factor(npath, inputs.fs_hz + offset, bank(inputs, code).series_ohm, gp, inputs.kelvin,
                          inputs.vx_shunt_s, inputs.coupling_f)
    if not math.isfinite(factor) or factor < 1.0:
        raise ModelError(f"{inputs.source}: noise factor {factor} at code {code}")
    return 10.0 * math.log10(factor)


def nf_db(inputs, code=8, offset=NF_OFFSET, orders=NOISE_ORDERS):
    """Spot noise figure at fs + offset for the 50 ohm source at 290 K, from the whole network."""
    network = network_for(inputs, code)
    factor = network.noise_factor(inputs.fs_hz + offset, inputs.kelvin, inputs.source_ohm, orders)
    if not math.isfinite(factor) or factor < 1.0:
        raise ModelError(f"{inputs.source}: noise factor {factor} at code {code}")
    return 10.0 * math.log10(factor)


# -----------------------------------------------------------------------------
# Other centres
# -----------------------------------------------------------------------------

def half_edges(siemens):
    """Peak index, peak, and the two crossings of half peak in samples from it."""
    count = siemens.size
    peak_index = int(np.argmax(siemens))
    peak = siemens[peak_index]
    if peak <= 0.0:
        raise ModelError("no conduction window")
    half = peak / 2.0

    # walk each way from the peak to the first sample under half
    edges = []
    for direction in (1, -1):
        for distance in range(1, count):
            inside = siemens[(peak_index + direction * (distance - 1)) % count]
            outside = siemens[(peak_index + direction * distance) % count]
            if outside < half:
                edges.append(direction * (distance - 1 + (inside - half) / (inside - outside)))
                break
        else:
            raise ModelError("the conductance never falls to half its peak")
    return peak_index, peak, edges[1], edges[0]


def window_middle(siemens):
    """Middle and width at half peak of a periodic conduction window, in samples."""
    peak_index, _, left, right = half_edges(siemens)
    return peak_index + (left + right) / 2.0, right - left


def retime(siemens, period, new_period, samples, paths):
    """One path's conductance moved to another period, its middle at samples / 2.

    The edges and the dead time between paths stay as they are in time, so
    the window's width changes by the change of period over paths.
    """
    count = siemens.size
    step = period / count
    middle, width = window_middle(siemens)
    half = width * step / 2.0
    new_half = half + (new_period - period) / (2.0 * paths)
    if new_half <= 0.0:
        raise ModelError(f"a period of {new_period:g} s leaves no conduction window")

    offset = (np.arange(samples) - samples / 2.0) * new_period / samples
    source = np.sign(offset) * np.maximum(np.abs(offset) + half - new_half, 0.0)
    source = np.clip(source, -period / 2.0, period / 2.0)
    return np.interp(middle * step + source, np.arange(count) * step, siemens, period=period)


def blend(low, high, weight, field):
    """low's value weighted by weight, high's by the rest."""
    return weight * getattr(low, field) + (1.0 - weight) * getattr(high, field)


def at_centre(simulated, fs_hz):
    """Inputs at fs_hz from the inputs simulated at the centres on either side of it.

    At a simulated centre its own inputs are returned. Between two, the
    conduction of each is retimed to the new period and the two are weighted
    by their nearness in fs, as are the admittances.
    """
    if not simulated:
        raise ModelError("no simulated centre")
    centres = sorted(simulated, key=lambda inputs: inputs.fs_hz)
    for inputs in centres:
        if abs(inputs.fs_hz - fs_hz) <= CENTRE_MATCH * fs_hz:
            return inputs
    if not centres[0].fs_hz < fs_hz < centres[-1].fs_hz:
        raise ModelError(f"{fs_hz / 1e9:g} GHz lies outside the simulated centres, "
                         f"{centres[0].fs_hz / 1e9:g} to {centres[-1].fs_hz / 1e9:g} GHz")
    high_index = next(index for index, inputs in enumerate(centres) if inputs.fs_hz > fs_hz)
    low, high = centres[high_index - 1], centres[high_index]

    for field in ("corner", "vdd_v", "temp_c", "paths", "source_ohm", "load_f"):
        if getattr(low, field) != getattr(high, field):
            raise ModelError(f"{low.source} and {high.source} differ in {field}")
    if abs(low.vx_dc_v - high.vx_dc_v) > VX_DC_MATCH:
        raise ModelError(f"{low.source} and {high.source} differ in VX_DC")
    if sorted(low.banks) != sorted(high.banks):
        raise ModelError(f"{low.source} and {high.source} hold different codes")

    period = 1.0 / fs_hz
    step = min(low.period / low.siemens.size, high.period / high.siemens.size)
    samples = max(round(period / step / low.paths), 1) * low.paths
    weight = (high.fs_hz - fs_hz) / (high.fs_hz - low.fs_hz)
    siemens = weight * retime(low.siemens, low.period, period, samples, low.paths) \
        + (1.0 - weight) * retime(high.siemens, high.period, period, samples, high.paths)

    banks = {code: Bank(code, *(weight * getattr(low.banks[code], field)
                                + (1.0 - weight) * getattr(high.banks[code], field)
                                for field in ("farad", "leak_siemens", "series_ohm")))
             for code in low.banks}
    return Inputs(
        source=f"{low.source} and {high.source} at {fs_hz / 1e9:g} GHz",
        corner=low.corner, vdd_v=low.vdd_v, temp_c=low.temp_c,
        fs_hz=fs_hz, paths=low.paths, source_ohm=low.source_ohm, load_f=low.load_f,
        coupling_f=blend(low, high, weight, "coupling_f"),
        vx_shunt_f=blend(low, high, weight, "vx_shunt_f"),
        vx_shunt_s=blend(low, high, weight, "vx_shunt_s"),
        vx_dc_v=blend(low, high, weight, "vx_dc_v"),
        time_s=np.arange(samples) * period / samples,
        siemens=siemens,
        banks=banks)


# -----------------------------------------------------------------------------
# Bandwidth and trim gains
# -----------------------------------------------------------------------------

def passband(inputs, code, points=401):
    """Lower edge, peak and upper edge (Hz) of |G| around fs, and the peak gain.

    The edges are the roots of |G|^2 = peak^2/2 on each side, found by
    bisection from a grid over fs +/- fs/4.
    """
    fs = inputs.fs_hz
    grid = fs + np.linspace(-0.25, 0.25, points) * fs
    power = np.abs(gain(inputs, code, grid)) ** 2
    if not np.all(np.isfinite(power)):
        raise ModelError(f"{inputs.source}: gain is not finite at code {code}")

    def level(f):
        return float(abs(complex(gain(inputs, code, f))) ** 2)

    top = int(np.argmax(power))
    if top in (0, points - 1):
        raise ModelError(f"{inputs.source}: no peak of |G| within fs +/- {fs / 4e6:g} MHz at code {code}")

    # Golden section for the peak
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    low, high = grid[top - 1], grid[top + 1]
    inner = high - ratio * (high - low)
    outer = low + ratio * (high - low)
    inner_level, outer_level = level(inner), level(outer)
    for _ in range(60):
        if high - low < 1.0:
            break
        if inner_level > outer_level:
            high, outer, outer_level = outer, inner, inner_level
            inner = high - ratio * (high - low)
            inner_level = level(inner)
        else:
            low, inner, inner_level = inner, outer, outer_level
            outer = low + ratio * (high - low)
            outer_level = level(outer)
    peak_f = (low + high) / 2.0
    peak = max(level(peak_f), power[top])
    half = peak / 2.0

    def edge(direction):
        index = top
        while 0 < index < points - 1 and power[index] >= half:
            index += direction
        if power[index] >= half:
            raise ModelError(f"{inputs.source}: no -3 dB point within fs +/- {fs / 4e6:g} MHz at code {code}")
        inside, outside = (peak_f if index - direction == top else grid[index - direction]), grid[index]
        for _ in range(80):
            if abs(outside - inside) < 1e-3:
                break
            middle = (inside + outside) / 2.0
            if level(middle) >= half:
                inside = middle
            else:
                outside = middle
        return (inside + outside) / 2.0

    return edge(-1), peak_f, edge(+1), math.sqrt(peak)


def bandwidth_3db(inputs, code):
    low, _, high, _ = passband(inputs, code)
    return high - low


def trim_gains(inputs, offsets=TRIM_OFFSETS):
    """Rows (code, freq_hz, gain_db) of |G| at fs and fs +/- 30 MHz for every code."""
    freqs = inputs.fs_hz + np.asarray(offsets, float)
    rows = []
    for code in CODES:
        magnitude = np.abs(gain(inputs, code, freqs))
        if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0.0):
            raise ModelError(f"{inputs.source}: gain is not finite at code {code}")
        rows.extend((code, float(f), float(20.0 * math.log10(m))) for f, m in zip(freqs, magnitude))
    return rows


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv):
    usage = "usage: busnip_model.py INPUTS.json [INPUTS.json ...] [--fs HZ]"
    paths, fs_hz = argv[1:], None
    if "--fs" in paths:
        index = paths.index("--fs")
        if index != len(paths) - 2:
            print(usage, file=sys.stderr)
            return 2
        try:
            fs_hz = float(paths[-1])
        except ValueError:
            print(usage, file=sys.stderr)
            return 2
        paths = paths[:index]
    if not paths or fs_hz is None and len(paths) != 1:
        print(usage, file=sys.stderr)
        return 2
    try:
        simulated = [load_inputs(path) for path in paths]
        inputs = simulated[0] if fs_hz is None else at_centre(simulated, fs_hz)
        print(f"conduction = {conduction(inputs):.4f}")
        for code in CODES:
            print(f"bw_mhz_code{code} = {bandwidth_3db(inputs, code) / 1e6:.3f}")
        print(f"nf_db = {nf_db(inputs, 8):.3f}")
    except ModelError as error:
        print(f"busnip_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
