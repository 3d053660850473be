# -----------------------------------------------------------------------------
# test_model.py : LPTV model against known answers
# -----------------------------------------------------------------------------

import copy
import json
import math
import os
import sys
import time

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import busnip_model as model  # noqa: E402

EXAMPLE = os.path.join(HERE, "cases", "model_inputs_tt.json")

T_S    = 1e-9
FS     = 1e9
STEPS  = 1000
PATHS  = 4
RS     = 50.0
KELVIN = 300.0


# -----------------------------------------------------------------------------
# Windows and inputs
# -----------------------------------------------------------------------------

def rectangle(resistance, duty=0.25, steps=STEPS):
    """Conductance 1/R over the last duty T_s of the period, so that t = 0 ends the window."""
    g = np.zeros(steps)
    g[steps - int(round(duty * steps)):] = 1.0 / resistance
    return g


def raised_window(t, start, flat, edge):
    """1 from start to flat, with raised-cosine edges of width edge outside them."""
    g = np.zeros(t.size)
    rise = (t >= start - edge) & (t < start)
    g[rise] = 0.5 - 0.5 * np.cos(math.pi * (t[rise] - start + edge) / edge)
    g[(t >= start) & (t < flat)] = 1.0
    fall = t >= flat
    g[fall] = 0.5 + 0.5 * np.cos(math.pi * (t[fall] - flat) / edge)
    return g


def smooth(resistance, steps=STEPS):
    """A window of about 240 ps with 40 ps raised-cosine edges, ending at t = 0."""
    t = (np.arange(steps) + 0.5) / steps * T_S
    return raised_window(t, T_S - 240e-12, T_S - 40e-12, 40e-12) / resistance


def corner_data(siemens, farad=23e-12, leak=0.0, series=0.0, shunt_f=0.0, shunt_s=0.0,
                coupling=1.0, load=0.0, temp_c=27.0, step=None):
    step = step or T_S / len(siemens)
    return {
        "corner": "tt", "vdd_v": 1.2, "temp_c": temp_c,
        "fs_hz": FS, "paths": PATHS,
        "source_ohm": RS,
        "load_f": load,
        "coupling_f": coupling,
        "vx_shunt_f": shunt_f,
        "vx_shunt_s": shunt_s,
        "vx_dc_v": 0.15,
        "conductance": {"time_s": [n * step for n in range(len(siemens))], "siemens": [float(g) for g in siemens]},
        "banks": [{"code": code, "farad": farad * (1.0 + 0.04 * (code - 8)), "leak_siemens": leak, "series_ohm": series}
                  for code in model.CODES],
    }


def ideal_inputs(farad=23e-12, **options):
    """Switches of 1 micro-ohm over exactly T_s/N, so that R is Rs alone."""
    return model.parse_inputs(corner_data(rectangle(1e-6), farad, **options), "ideal")


def example():
    with open(EXAMPLE) as handle:
        return json.load(handle)


# -----------------------------------------------------------------------------
# Kernel noise, Section V
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.1, 0.25, 0.5, 0.8])
def test_integrated_noise_is_kt_over_c_at_any_duty(duty):
    # Equation (28) by quadrature of h_eq(t)^2 R(-t), from the mixing to the sampling region
    kernel = model.Kernel(rectangle(RS, duty, 200), T_S, 5e-12)
    periods = int(math.ceil(math.log(1e-9) / math.log(kernel.beta) / 2.0)) + 1
    t = (np.arange(periods * 200 * 8) + 0.5) * (T_S / 1600)
    backward = kernel.g[np.clip(np.ceil((T_S - t % T_S) / kernel.dt - 1e-9).astype(int) - 1, 0, 199)]
    resistance = np.where(backward > 0.0, 1.0 / np.where(backward > 0.0, backward, 1.0), 0.0)
    quadrature = 2.0 * model.BOLTZMANN * KELVIN * np.sum(kernel.h_eq(t) ** 2 * resistance) * (T_S / 1600)

    expected = model.kt_over_c(kernel, KELVIN)
    assert quadrature == pytest.approx(expected, rel=1e-3)
    assert model.mean_square_noise(kernel, KELVIN) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("leak", [0.0, 1e-3, 2e-2])
def test_integrated_noise_is_kt_over_c_for_smooth_window_and_leakage(leak):
    kernel = model.Kernel(smooth(7.0), T_S, 3e-12, leak)
    assert model.mean_square_noise(kernel, KELVIN) == pytest.approx(model.kt_over_c(kernel, KELVIN), rel=1e-9)


def test_sample_correlation_falls_by_beta():
    kernel = model.Kernel(smooth(55.0), T_S, 23e-12, 1e-4)
    kt_c = model.kt_over_c(kernel, KELVIN)
    lags = np.array([-3, -1, 0, 1, 2])
    assert model.r_xx(kernel, lags, KELVIN) == pytest.approx(kt_c * kernel.beta ** np.abs(lags), rel=1e-9)
    assert 0.5 < kernel.beta < 0.95


def test_baseband_density_tends_to_2ktrn():
    # Equation (35) in the passive-mixer region, equation (34) exactly
    kernel = model.Kernel(rectangle(RS), T_S, 500e-12)
    beta = kernel.beta
    exact = T_S * model.kt_over_c(kernel, KELVIN) * (1.0 + beta) / (1.0 - beta)
    assert model.S_vo(kernel, 0.0, KELVIN) == pytest.approx(exact, rel=1e-9)
    assert model.S_vo(kernel, 0.0, KELVIN) == pytest.approx(2.0 * model.BOLTZMANN * KELVIN * RS * PATHS, rel=1e-3)
    assert model.S_vo(kernel, 0.5 / T_S, KELVIN) < 0.01 * model.S_vo(kernel, 0.0, KELVIN)


# -----------------------------------------------------------------------------
# Equivalent LTI filter, Sections III and IV
# -----------------------------------------------------------------------------

FREQS = np.array([0.31e9, 0.97e9, 1.0e9, 1.03e9, 2.2e9, -0.7e9, 4.001e9, 5.03e9])


def test_closed_forms_without_leakage():
    R, C, tau = 55.0, 23e-12, T_S / PATHS
    kernel = model.Kernel(rectangle(R), T_S, C)
    assert kernel.beta == pytest.approx(math.exp(-tau / (R * C)), rel=1e-12)
    assert kernel.P(FREQS) == pytest.approx(model.P_rect(FREQS, R, C, tau), abs=1e-12)
    assert kernel.H_eq(FREQS) == pytest.approx(model.H_eq_rect(FREQS, R, C, tau, T_S), abs=1e-12)


def test_closed_forms_with_leakage():
    # equations (14) and (15)
    R, C, tau, R_L = 55.0, 23e-12, T_S / PATHS, 2e3
    kernel = model.Kernel(rectangle(R), T_S, C, 1.0 / R_L)
    shunt = R * R_L / (R + R_L)
    assert kernel.beta == pytest.approx(math.exp(-tau / (shunt * C) - (T_S - tau) / (R_L * C)), rel=1e-12)
    assert kernel.H_eq(FREQS) == pytest.approx(model.H_eq_rect(FREQS, R, C, tau, T_S, R_L), abs=1e-12)
    assert abs(kernel.H_eq(FS)) < abs(model.H_eq_rect(FS, R, C, tau, T_S))


def test_held_sample_of_the_waveform():
    kernel = model.Kernel(smooth(55.0), T_S, 23e-12, 1e-4)
    v_c = kernel.v_c(FREQS)
    assert v_c[:, 0] == pytest.approx(kernel.H_eq(FREQS), abs=1e-15)
    assert v_c[:, -1] == pytest.approx(kernel.H_eq(FREQS) * np.exp(2j * math.pi * FREQS * T_S), abs=1e-12)


def test_h_eq_recursion():
    kernel = model.Kernel(smooth(55.0), T_S, 23e-12)
    t = np.array([0.0, 10e-12, 0.37e-9, 0.99e-9])
    assert kernel.h_eq(t + 2 * T_S) == pytest.approx(kernel.beta ** 2 * kernel.p(t), rel=1e-9)
    # p(0) is g at the end of the window over C
    assert kernel.p(0.0) == pytest.approx(kernel.g[-1] / kernel.C, rel=1e-12)


@pytest.mark.parametrize("df", [-3e6, -1e6, 0.5e6, 2e6])
def test_rc_lowpass_when_source_dominates(df):
    # Equation (21): Rs = 50 ohm, switch 0.05 ohm, RC = 25 ns
    C = 500e-12
    kernel = model.Kernel(rectangle(RS + 0.05), T_S, C)
    expected = np.sinc(0.25) * np.exp(-1j * math.pi * 0.25) / (1.0 + 2j * math.pi * df * PATHS * RS * C)
    value = complex(kernel.H_eq(FS + df))
    assert abs(value) == pytest.approx(abs(expected), rel=0.005)
    assert np.angle(value / expected) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("order", [2, 3, 5])
def test_harmonic_gain_ratio_is_sinc_ratio(order):
    # Equation (25) in the passive-mixer region
    kernel = model.Kernel(rectangle(RS + 0.05), T_S, 500e-12)
    ratio = abs(complex(kernel.H_eq(order * FS + 0.5e6)) / complex(kernel.H_eq(FS + 0.5e6)))
    assert ratio == pytest.approx(abs(np.sinc(order * 0.25) / np.sinc(0.25)), rel=0.005)


def test_x0_is_equation_18_for_ideal_switches():
    C, tau = 23e-12, T_S / PATHS
    npath = model.NPath(model.Kernel(rectangle(RS), T_S, C), PATHS, RS)
    expected = model.X0_rect(FREQS, RS, C, tau, T_S)
    assert npath.X0(FREQS) == pytest.approx(expected, abs=1e-12)
    assert abs(complex(npath.X0(FS))) == pytest.approx(np.sinc(0.25) ** 2, rel=0.01)


def test_x0_forward_and_adjoint_agree():
    npath = model.NPath(model.Kernel(smooth(55.4), T_S, 23e-12, 1e-4), PATHS, RS)
    assert npath.X0_adjoint(FREQS) == pytest.approx(npath.X0(FREQS), abs=1e-12)


def test_folding_terms_of_section_iv_d():
    C, tau = 23e-12, T_S / PATHS
    npath = model.NPath(model.Kernel(rectangle(RS), T_S, C), PATHS, RS)
    offsets = np.array([1e6, -5e6, 20e6])
    assert npath.H_minus4(offsets) == pytest.approx(model.folding_rect(offsets, 4, RS, C, tau, T_S), abs=1e-12)
    assert npath.H4(offsets) == pytest.approx(model.folding_rect(offsets, -4, RS, C, tau, T_S), abs=1e-12)
    # orders that are not a multiple of N cancel between the paths
    assert npath.harmonic(FS + offsets, -2) == pytest.approx(np.zeros(3), abs=1e-15)


@pytest.mark.parametrize("order", [-4, 0, 4])
def test_harmonic_transfers_match_the_adjoint(order):
    # X_m(f) is the mean over injection times s of the response at f + m fs, weighted by
    # exp(-j m 2 pi fs s). A smooth window keeps g's own harmonics at 4 fs.
    npath = model.NPath(model.Kernel(smooth(55.4), T_S, 23e-12, 1e-4), PATHS, RS)
    f_in = FS + 7e6
    source, _, _ = npath.responses(f_in + order * FS)
    t = npath.kernel.t
    ends = np.stack((t[:-1], t[1:]), axis=-1)
    expected = np.mean(source * np.exp(-2j * math.pi * order * FS * ends))
    assert complex(npath.harmonic(f_in, order)) == pytest.approx(expected, abs=2e-4)
    assert abs(expected) > 0.01


def test_vx_follows_the_source_while_every_switch_is_off():
    npath = model.NPath(model.Kernel(np.zeros(STEPS) + 1e-12, T_S, 23e-12), PATHS, RS)
    assert npath.X0(FREQS) == pytest.approx(np.ones(FREQS.size), abs=1e-6)


# -----------------------------------------------------------------------------
# Noise figure
# -----------------------------------------------------------------------------

def test_noise_figure_of_the_ideal_filter():
    inputs = ideal_inputs()
    expected = 1.0 / np.sinc(0.25) ** 2
    assert 10 ** (model.kernel_nf_db(inputs, 8) / 10) == pytest.approx(expected, rel=0.005)
    assert 10 ** (model.kernel_nf_db(inputs, 8, offset=0.1e6) / 10) == pytest.approx(expected, rel=0.0005)
    assert model.kernel_nf_db(inputs, 8) == pytest.approx(0.91, abs=0.01)


def test_folded_source_noise_converges_to_the_adjoint_sum():
    npath = model.NPath(model.Kernel(rectangle(RS), T_S, 23e-12), PATHS, RS)
    f = FS + 1e6
    whole = float(npath.source_noise_gain(f))
    partial = [float(npath.folded_source_gain(f, orders)) for orders in (4, 16, 64)]
    assert partial[0] < partial[1] < partial[2] < whole
    # the missing tail falls as 1/orders
    assert (whole - partial[2]) < 0.3 * (whole - partial[1]) < 0.3 * 0.3 * (whole - partial[0])
    assert partial[2] == pytest.approx(whole, rel=0.003)


def switch_factor(switch_ohm, kelvin, noisy=True, farad=23e-12):
    window = rectangle(1.0) > 0.0
    npath = model.NPath(model.Kernel(np.where(window, 1.0 / (RS + switch_ohm), 0.0), T_S, farad), PATHS, RS)
    path = np.where(window, 1.0 / switch_ohm, 0.0) if noisy else np.zeros(STEPS)
    return model.noise_factor(npath, FS + 1e6, 0.0, path, kelvin)


def test_switch_noise_raises_the_noise_figure():
    quiet = switch_factor(5.0, 290.0, noisy=False)
    assert switch_factor(5.0, 233.15) > quiet
    assert switch_factor(5.0, 233.15) < switch_factor(5.0, 290.0) < switch_factor(5.0, 358.15)
    # the switch noise grows with temperature in proportion
    assert switch_factor(5.0, 358.15) - quiet == pytest.approx((switch_factor(5.0, 290.0) - quiet) * 358.15 / 290.0,
                                                                rel=1e-9)


@pytest.mark.parametrize("switch_ohm", [2.0, 5.0, 10.0])
def test_noise_figure_against_the_network_of_fig_12(switch_ohm):
    # Section IV-C: near fs the filter is R in series with R_2 = R sinc^2/(1 - sinc^2), where R_2
    # stands for the power sent to the harmonics and carries the folded noise. With every resistor
    # at 290 K, F = 1 + Rs / (Rsw + R_2), which falls as Rsw rises because VX follows the source.
    sinc2 = np.sinc(0.25) ** 2
    r_2 = (RS + switch_ohm) * sinc2 / (1.0 - sinc2)
    expected = 10 * math.log10(1.0 + RS / (switch_ohm + r_2))
    assert 10 * math.log10(switch_factor(switch_ohm, 290.0)) == pytest.approx(expected, abs=0.03)


def test_bias_conductance_noise():
    # a shunt resistor behind the source alone adds Rs/R_b to F at 290 K
    plain = 10 ** (model.kernel_nf_db(ideal_inputs(temp_c=16.85)) / 10)
    biased = 10 ** (model.kernel_nf_db(ideal_inputs(temp_c=16.85, shunt_s=1e-3)) / 10)
    assert biased - plain == pytest.approx(RS * 1e-3, rel=1e-6)


# -----------------------------------------------------------------------------
# Noise figure of the whole network
# -----------------------------------------------------------------------------

def small_shunt_inputs(switch_ohm, temp_c=16.85, **options):
    # 1 fF at VX shares too little charge to matter, and the windows never overlap
    data = corner_data(rectangle(switch_ohm, 0.24), farad=23e-12, shunt_f=1e-15, coupling=1.0,
                       temp_c=temp_c, **options)
    return model.parse_inputs(data)


@pytest.mark.parametrize("switch_ohm", [0.5, 5.0])
def test_network_noise_figure_matches_the_kernels_without_shunt(switch_ohm):
    inputs = small_shunt_inputs(switch_ohm)
    assert model.nf_db(inputs, 8) == pytest.approx(model.kernel_nf_db(inputs, 8), abs=0.03)


def test_network_noise_figure_of_a_near_ideal_filter():
    # a 0.02 ohm switch over exactly a quarter period, against 1/sinc^2(1/4) = 0.91 dB
    data = corner_data(rectangle(0.02, 0.25), farad=23e-12, shunt_f=1e-15, coupling=1.0, temp_c=16.85)
    assert model.nf_db(model.parse_inputs(data), 8) == pytest.approx(0.91, abs=0.05)


def test_network_noise_converges_with_the_orders():
    inputs = small_shunt_inputs(5.0)
    values = [model.nf_db(inputs, 8, orders=orders) for orders in (24, 48, 96)]
    assert values[0] < values[1] < values[2]
    assert values[2] - values[1] < 0.7 * (values[1] - values[0])


def test_charge_sharing_at_vx_adds_noise():
    data = corner_data(rectangle(5.2, 0.24), farad=23e-12, shunt_f=0.8e-12, coupling=45e-12, load=100e-15)
    inputs = model.parse_inputs(data)
    assert model.nf_db(inputs, 8) > model.kernel_nf_db(inputs, 8) + 0.1


def test_network_noise_needs_capacitance_at_vx():
    with pytest.raises(model.ModelError, match="capacitance at VX"):
        model.nf_db(ideal_inputs(), 8)


def test_bias_conductance_noise_of_the_network():
    # a shunt conductance at VX adds Rs G_b to F at 290 K at the input frequency, and its noise at
    # the other frequencies that fold onto f adds a little more
    plain = 10 ** (model.nf_db(small_shunt_inputs(0.5)) / 10)
    biased = 10 ** (model.nf_db(small_shunt_inputs(0.5, shunt_s=1e-3)) / 10)
    assert RS * 1e-3 < biased - plain < 1.3 * RS * 1e-3


def test_leakage_and_bias_raise_the_noise_figure():
    data = example()
    base = model.nf_db(model.parse_inputs(data), 8)
    leaky = copy.deepcopy(data)
    for entry in leaky["banks"]:
        entry["leak_siemens"] = 1e-3
    assert model.nf_db(model.parse_inputs(leaky), 8) > base + 0.5
    biased = copy.deepcopy(data)
    biased["vx_shunt_s"] = 1e-2
    assert model.nf_db(model.parse_inputs(biased), 8) > base + 1.0


# -----------------------------------------------------------------------------
# Gain, bandwidth and trim
# -----------------------------------------------------------------------------

def test_bandwidth_of_the_ideal_filter():
    # 1/(pi N R C) when RC >> T_s
    inputs = ideal_inputs(200e-12)
    low, peak, high, top = model.passband(inputs, 8)
    assert model.bandwidth_3db(inputs, 8) == pytest.approx(1.0 / (math.pi * PATHS * RS * 200e-12), rel=0.002)
    assert peak == pytest.approx(FS, abs=0.1e6)
    assert low < peak < high
    assert top == pytest.approx(np.sinc(0.25) ** 2, rel=0.005)


def test_bandwidth_edges_with_a_shifted_centre():
    data = example()
    inputs = model.parse_inputs(data)
    low, peak, high, top = model.passband(inputs, 8)
    assert peak < FS - 2e6
    assert low < peak < high
    for edge in (low, high):
        assert abs(complex(model.gain(inputs, 8, edge))) ** 2 == pytest.approx(top ** 2 / 2.0, rel=1e-6)

    # a dense grid finds the same crossings
    grid = np.arange(FS - 80e6, FS + 80e6, 20e3)
    level = np.abs(model.gain(inputs, 8, grid)) ** 2
    inside = grid[level >= top ** 2 / 2.0]
    assert inside[0] == pytest.approx(low, abs=25e3)
    assert inside[-1] == pytest.approx(high, abs=25e3)


def test_bandwidth_falls_with_code():
    inputs = model.parse_inputs(example())
    widths = [model.bandwidth_3db(inputs, code) for code in (0, 8, 15)]
    assert widths[0] > widths[1] > widths[2]
    assert 55e6 < widths[1] < 80e6


def test_trim_gains():
    inputs = model.parse_inputs(example())
    rows = model.trim_gains(inputs)
    assert len(rows) == 48
    assert [row[0] for row in rows] == [code for code in model.CODES for _ in range(3)]
    assert [row[1] for row in rows[:3]] == [FS - 30e6, FS, FS + 30e6]
    for code, freq, gain_db in rows:
        assert gain_db == pytest.approx(20 * math.log10(abs(complex(model.gain(inputs, code, freq)))), abs=1e-9)
    # a wider band loses less at 30 MHz
    drop = {code: rows[3 * code + 1][2] - rows[3 * code + 2][2] for code in model.CODES}
    assert drop[0] < drop[8] < drop[15]


def test_gain_without_surroundings_is_x0():
    # the whole network and the kernels step the grid differently
    inputs = ideal_inputs()
    npath, _ = model.npath_for(inputs, 8)
    freqs = FS + np.array([-30e6, 0.0, 30e6])
    assert model.gain(inputs, 8, freqs) == pytest.approx(npath.X0(freqs), rel=1e-4)
    assert model.kernel_gain(inputs, 8, freqs) == pytest.approx(npath.X0(freqs), rel=1e-9)


def test_network_with_a_real_switch_and_no_shunt_is_x0():
    # windows that never overlap, since the kernels give each path its own source
    inputs = model.parse_inputs(corner_data(rectangle(5.2, 0.24), farad=23e-12))
    npath, _ = model.npath_for(inputs, 8)
    freqs = FS + np.array([-30e6, 0.0, 30e6, 200e6])
    assert model.gain(inputs, 8, freqs) == pytest.approx(npath.X0(freqs), rel=1e-3)


def network_in_time(inputs, code, freq, periods, substeps=4):
    """V(VX) at freq by plain RK4 in time from rest, as an independent check of Network."""
    network = model.Network(inputs, code)
    a, b, c, d = network.a, network.b, network.c, network.d
    dt = network.dt / substeps
    state = np.zeros(a.shape[-1])
    times, values = [], []
    for period in range(periods):
        for n in range(network.M):
            for sub in range(substeps):
                t = (period * network.M + n) * network.dt + sub * dt

                def slope(x, time):
                    return a[n] @ x + b[n] * math.cos(2 * math.pi * freq * time)
                k1 = slope(state, t)
                k2 = slope(state + dt / 2 * k1, t + dt / 2)
                k3 = slope(state + dt / 2 * k2, t + dt / 2)
                k4 = slope(state + dt * k3, t + dt)
                if period == periods - 1:
                    times.append(t)
                    values.append(c[n] @ state + d[n] * math.cos(2 * math.pi * freq * t))
                state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    times, values = np.array(times), np.array(values)
    return 2 * np.mean(values * np.exp(-2j * math.pi * freq * times))


def test_network_against_a_time_domain_run():
    # a small bank settles in a few periods; the shunt at VX is large so that charge sharing shows
    data = corner_data(smooth(5.2, 200), farad=2e-12, shunt_f=1e-12, coupling=45e-12, load=100e-15)
    inputs = model.parse_inputs(data)
    expected = network_in_time(inputs, 8, FS, periods=12)
    assert complex(model.gain(inputs, 8, FS)) == pytest.approx(expected, rel=2e-3)


def parabola_width(offsets, gains):
    c, b, a = np.polyfit(offsets, 1.0 / np.abs(gains) ** 2, 2)
    return 2.0 * math.sqrt((a - b * b / (4.0 * c)) / c)


def test_charge_sharing_at_vx_widens_the_band():
    # the shunt's charge moves from path to path, a loss that the time-invariant shunt leaves out
    data = corner_data(rectangle(5.2, 0.24), farad=23e-12, shunt_f=0.8e-12, coupling=45e-12, load=100e-15)
    inputs = model.parse_inputs(data)
    offsets = np.array([-30e6, 0.0, 30e6])
    whole = parabola_width(offsets, model.gain(inputs, 8, FS + offsets))
    kernels = parabola_width(offsets, model.kernel_gain(inputs, 8, FS + offsets))
    assert whole > 1.04 * kernels


def test_conduction_window_found_anywhere():
    # the same window placed at 0.1 ns and at 0.6 ns of the period, and wrapped through t = 0
    steps = STEPS
    base = rectangle(RS, 0.25, steps)
    results = []
    for shift in (100, 600, 870):
        inputs = model.parse_inputs(corner_data(np.roll(base, shift), farad=23e-12), "shifted")
        npath, _ = model.npath_for(inputs, 8)
        results.append(npath.kernel.H_eq(FREQS))
    # switch of RS in series with the source of RS
    expected = model.H_eq_rect(FREQS, 2.0 * RS, 23e-12, T_S / 4, T_S)
    for value in results:
        assert value == pytest.approx(results[0], abs=1e-12)
    assert results[0] == pytest.approx(expected, abs=1e-12)


def test_conduction_fraction():
    assert model.conduction(model.parse_inputs(corner_data(rectangle(5.2, 0.25)))) == pytest.approx(1.0, rel=1e-9)
    assert model.conduction(model.parse_inputs(corner_data(rectangle(5.2, 0.2)))) == pytest.approx(0.8, rel=1e-9)
    assert model.conduction(model.parse_inputs(example())) == pytest.approx(237.0 / 250.0, rel=1e-3)


def test_uneven_grid_is_resampled():
    fine = model.parse_inputs(corner_data(smooth(5.2, 1000), farad=23e-12))
    odd = model.parse_inputs(corner_data(smooth(5.2, 998), farad=23e-12))
    freqs = FS + np.array([-30e6, 0.0, 30e6])
    assert np.abs(model.gain(odd, 8, freqs)) == pytest.approx(np.abs(model.gain(fine, 8, freqs)), rel=2e-3)


def test_corner_run_time():
    data = corner_data(smooth(5.2, 1000), farad=23e-12, leak=1e-6, series=0.4, shunt_f=0.9e-12, shunt_s=5.9e-5,
                       coupling=45e-12, load=100e-15)
    inputs = model.parse_inputs(data)
    start = time.process_time()
    model.trim_gains(inputs)
    model.bandwidth_3db(inputs, 8)
    model.nf_db(inputs, 8)
    assert time.process_time() - start < 30.0


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_example_loads():
    inputs = model.load_inputs(EXAMPLE)
    assert inputs.corner == "tt"
    assert inputs.siemens.size == 100
    assert sorted(inputs.banks) == list(model.CODES)
    assert inputs.banks[8].farad == pytest.approx(23e-12)
    assert inputs.period == pytest.approx(1e-9)


def test_axis_with_both_ends_is_one_period():
    data = example()
    data["conductance"]["time_s"].append(1.0e-9)
    data["conductance"]["siemens"].append(1.0e-9)
    assert model.parse_inputs(data).siemens.size == 100


def edit(change):
    def apply(data):
        change(data)
        return data
    return apply


def drop_code(data, code):
    data["banks"] = [entry for entry in data["banks"] if entry["code"] != code]


def move_time(data):
    data["conductance"]["time_s"][40] += 4e-12


GARBLED = [
    ("missing key", edit(lambda d: d.pop("fs_hz")), "fs_hz"),
    ("extra key", edit(lambda d: d.update(switch_ohm=5.2)), "switch_ohm"),
    ("non-numeric", edit(lambda d: d.update(coupling_f="45p")), "coupling_f"),
    ("nan", edit(lambda d: d.update(vx_shunt_f=float("nan"))), "vx_shunt_f"),
    ("nan in conductance", edit(lambda d: d["conductance"]["siemens"].__setitem__(20, float("nan"))),
     "conductance.siemens[20]"),
    ("infinite", edit(lambda d: d["banks"][3].update(farad=float("inf"))), "banks[3].farad"),
    ("non-uniform time", edit(move_time), "conductance.time_s"),
    ("not one period", edit(lambda d: d["conductance"].update(time_s=d["conductance"]["time_s"][:50],
                                                              siemens=d["conductance"]["siemens"][:50])),
     "conductance.time_s"),
    ("time not from 0", edit(lambda d: d["conductance"].update(time_s=[t + 1e-12 for t in d["conductance"]["time_s"]])),
     "conductance.time_s"),
    ("lengths differ", edit(lambda d: d["conductance"]["siemens"].pop()), "conductance.siemens"),
    ("all off", edit(lambda d: d["conductance"].update(siemens=[0.0] * 100)), "conductance.siemens"),
    ("zero capacitance", edit(lambda d: d["banks"][5].update(farad=0.0)), "banks[5].farad"),
    ("negative capacitance", edit(lambda d: d["banks"][5].update(farad=-1e-12)), "banks[5].farad"),
    ("missing code", edit(lambda d: drop_code(d, 7)), "code 7"),
    ("repeated code", edit(lambda d: d["banks"][9].update(code=8)), "banks[9].code"),
    ("code out of range", edit(lambda d: d["banks"][15].update(code=16)), "banks[15].code"),
    ("bank key missing", edit(lambda d: d["banks"][2].pop("series_ohm")), "banks[2].series_ohm"),
    ("boolean", edit(lambda d: d.update(paths=True)), "paths"),
]


@pytest.mark.parametrize("name, change, field", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_inputs_fail(tmp_path, name, change, field):
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(change(example())))
    with pytest.raises(model.ModelInputError) as caught:
        model.load_inputs(path)
    assert str(path) in str(caught.value)
    assert field in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelInputError, match="cannot read"):
        model.load_inputs(tmp_path / "absent.json")


def test_broken_json_fails(tmp_path):
    path = tmp_path / "inputs.json"
    path.write_text(open(EXAMPLE).read()[:500])
    with pytest.raises(model.ModelInputError, match="not JSON"):
        model.load_inputs(path)


def test_input_error_is_a_value_error():
    assert issubclass(model.ModelInputError, ValueError)


# -----------------------------------------------------------------------------
# Other centres
# -----------------------------------------------------------------------------

def centred_inputs(fs, series=0.4, shunt_f=0.6e-12, edge=40e-12, dead=10e-12, step=1e-12):
    """Smooth windows of one period of fs, their edges and dead time fixed in time."""
    period = 1.0 / fs
    steps = int(round(period / step / PATHS)) * PATHS
    t = (np.arange(steps) + 0.5) / steps * period
    g = raised_window(t, period - period / PATHS + dead + edge, period - edge, edge)
    data = corner_data(g / 5.0, series=series, shunt_f=shunt_f, coupling=45e-12, step=period / steps)
    data["fs_hz"] = fs
    return model.parse_inputs(data, f"{fs / 1e9:g} GHz")


def half_width(inputs):
    return model.window_middle(inputs.siemens)[1] * inputs.period / inputs.siemens.size


def test_a_simulated_centre_is_returned_as_it_is():
    simulated = [centred_inputs(fs) for fs in (0.3e9, 0.65e9, 1e9)]
    assert model.at_centre(simulated, 0.65e9) is simulated[1]
    assert model.at_centre(simulated[::-1], 0.3e9) is simulated[0]


def test_retimed_window_keeps_its_edges_and_dead_time():
    low, high = centred_inputs(0.5e9), centred_inputs(1e9)
    for fs in (0.6e9, 0.75e9, 0.9e9):
        between = model.at_centre([low, high], fs)
        direct = centred_inputs(fs)
        assert between.period == pytest.approx(1.0 / fs)
        assert between.siemens.size % PATHS == 0
        assert half_width(between) == pytest.approx(half_width(direct), abs=2e-12)
        assert model.conduction(between) == pytest.approx(model.conduction(direct), rel=2e-3)


def test_admittances_follow_fs_between_centres():
    low = centred_inputs(0.5e9, series=0.5, shunt_f=0.7e-12)
    high = centred_inputs(1e9, series=0.3, shunt_f=0.5e-12)
    between = model.at_centre([high, low], 0.625e9)
    assert between.fs_hz == 0.625e9
    assert between.banks[8].series_ohm == pytest.approx(0.45)
    assert between.vx_shunt_f == pytest.approx(0.65e-12)
    assert between.banks[3].farad == pytest.approx(low.banks[3].farad)


def test_bandwidth_between_centres_lies_between_theirs():
    low, high = centred_inputs(0.5e9, step=5e-12), centred_inputs(1e9, step=5e-12)
    middle = model.at_centre([low, high], 0.75e9)
    widths = [model.bandwidth_3db(inputs, 8) for inputs in (low, middle, high)]
    assert min(widths[0], widths[2]) < widths[1] < max(widths[0], widths[2])


def test_centre_outside_the_simulated_ones_fails():
    simulated = [centred_inputs(fs) for fs in (0.5e9, 1e9)]
    with pytest.raises(model.ModelError, match="outside the simulated centres"):
        model.at_centre(simulated, 1.2e9)
    with pytest.raises(model.ModelError, match="no simulated centre"):
        model.at_centre([], 0.7e9)


def test_centres_of_different_corners_fail():
    low, high = centred_inputs(0.5e9), centred_inputs(1e9)
    high.corner = "ss_cold"
    with pytest.raises(model.ModelError, match="differ in corner"):
        model.at_centre([low, high], 0.7e9)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(capsys):
    assert model.main(["busnip_model.py", EXAMPLE]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["conduction"] + [f"bw_mhz_code{code}" for code in model.CODES] + ["nf_db"]
    values = dict(line.split(" = ") for line in lines)
    assert float(values["bw_mhz_code0"]) > float(values["bw_mhz_code15"])
    assert 0.0 < float(values["nf_db"]) < 4.0


def test_command_line_between_centres(tmp_path, capsys):
    paths = []
    for fs in (0.5e9, 1e9):
        inputs = centred_inputs(fs, step=10e-12)
        data = corner_data(inputs.siemens, series=0.4, shunt_f=0.6e-12, coupling=45e-12,
                           step=inputs.period / inputs.siemens.size)
        data["fs_hz"] = fs
        paths.append(tmp_path / f"inputs_{fs / 1e6:g}.json")
        paths[-1].write_text(json.dumps(data))
    assert model.main(["busnip_model.py", *map(str, paths), "--fs", "0.75e9"]) == 0
    assert capsys.readouterr().out.startswith("conduction = ")
    assert model.main(["busnip_model.py", *map(str, paths)]) == 2
    assert model.main(["busnip_model.py", str(paths[0]), "--fs", "2e9"]) == 1


def test_command_line_fails_on_garbled_input(tmp_path, capsys):
    path = tmp_path / "inputs.json"
    data = example()
    data["banks"].pop()
    path.write_text(json.dumps(data))
    assert model.main(["busnip_model.py", str(path)]) == 1
    assert "code 15 is missing" in capsys.readouterr().err
