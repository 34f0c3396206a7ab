"""The lobmix channel as equations: conversion gain, compression, offset and noise."""

import dataclasses
import math

import numpy as np

from lobmix import measure
from lobmix.measure import MeasureError



@dataclasses.dataclass
class Opamp:
    gain: float          # open-loop gain at low frequency (ratio)
    pole_hz: float       # dominant pole
    second_pole_hz: float

    def open_loop(self, frequency):
        s = 1j * frequency
        return self.gain / ((1 + s / self.pole_hz) * (1 + s / self.second_pole_hz))


@dataclasses.dataclass
class IfHalf:
    r_load: float        # RL, mixer load to VDD
    c_node: float        # capacitance from M to ground in the half circuit (twice the pole capacitor)
    r_in: float          # input resistor of the range, with the range switch where it is in series
    r_f: float
    opamp: Opamp


@dataclasses.dataclass
class Mixer:
    gm: float            # Gm device transconductance
    g_out: float         # Gm device output conductance (1/ro)
    g_switch: float      # conductance into both switches' sources at one X node
    c_node: float        # X node capacitance besides the tank's own
    g_rest: float        # X node conductance besides the tank and ro
    i_switch: float      # switch bias current at one X node


# GAIN

def x_node_admittance(mixer, tank_admittance, frequency):
    """Admittance at one X node, without the switch channels: tank, ro of the Gm device, the rest."""
    return tank_admittance + mixer.g_out + mixer.g_rest + 2j * math.pi * frequency * mixer.c_node


def switch_partition(g_switch, x_admittance):
    """eta: the share of the RF current at X that enters the switches."""
    return g_switch / (g_switch + x_admittance)


def commutated_partition(g_plus, g_minus, x_admittance):
    """eta times the switches' steering over one LO period, at the LO fundamental.

    At each instant the RF current at X splits between the two switches in proportion to their
    conductances, and eta is their sum against the X node. The result is scaled by pi/4, so
    that an ideal square-wave steering with a constant eta returns that eta.
    """
    g_plus = np.asarray(g_plus, dtype=float)
    g_minus = np.asarray(g_minus, dtype=float)
    total = g_plus + g_minus
    if g_plus.shape != g_minus.shape or len(total) < 8 or not np.all(total > 0):
        raise MeasureError("need at least 8 instants of one LO period with conducting switches")
    eta = total / (total + x_admittance)
    steering = (g_plus - g_minus) / total
    angle = 2 * math.pi * np.arange(len(total)) / len(total)
    fundamental = 2 * np.mean(eta * steering * np.exp(-1j * angle))
    return complex(math.pi / 4 * fundamental)


def transimpedance(half, frequency):
    """IF output voltage per mixer output current of one half: RL and C at M, Rin into the inverting amplifier.

    Node M: i = V_M (1/RL + sC) + (V_M - V_i)/Rin, node inn: (V_M - V_i)/Rin = (V_i - V_o)/Rf, V_o = -A V_i.
    """
    gain = half.opamp.open_loop(frequency)
    load = 1 / half.r_load + 2j * math.pi * frequency * half.c_node
    v_m = (1 + half.r_in / half.r_f) / gain + half.r_in / half.r_f   # times -V_o
    current = v_m * load + (1 / gain + 1) / half.r_f                 # times -V_o
    return 1 / current


def ideal_transimpedance(half):
    """RL par Rin times Rf/Rin, the budget's IF transfer with an ideal opamp."""
    return half.r_load * half.r_in / (half.r_load + half.r_in) * half.r_f / half.r_in


def conversion_gain(mixer, eta, half, if_hz):
    """RF pins to IF output, differential: (2/pi) gm |eta| |Z_T|."""
    return 2 / math.pi * mixer.gm * abs(eta) * abs(transimpedance(half, if_hz))


# COMPRESSION

def commutated_output(amplitude, phase, gm_curve, i_switch, eta, points=256):
    """Differential DC current at the mixer output for an RF tone at the LO frequency.

    gm_curve gives the Gm device's drain current change for a gate voltage change. A share eta
    of it enters the switches on top of their bias i_switch, and a switch cannot carry less than
    nothing, so that side clips. Ideal commutation steers X+ to M+ in the first half period.
    """
    angle = 2 * math.pi * (np.arange(points) + 0.5) / points
    rf = amplitude * np.cos(angle + phase)
    plus = np.maximum(i_switch + eta * gm_curve(rf / 2), 0.0)
    minus = np.maximum(i_switch + eta * gm_curve(-rf / 2), 0.0)
    steering = np.where(np.cos(angle) >= 0, 1.0, -1.0)
    return float(np.mean((plus - minus) * steering))


def compression_curve(amplitudes, gm_curve, i_switch, eta, z_half):
    """Zero-IF gain over RF amplitude by the three-phase method, as the p1db bench takes it."""
    gains = []
    for amplitude in amplitudes:
        outputs = [commutated_output(amplitude, math.radians(phase), gm_curve, i_switch, eta) for phase in (0, 120, 240)]
        gains.append(measure.db20(measure.three_phase_magnitude(outputs) * abs(z_half) / amplitude))
    return np.array(gains)


# OFFSET

def mos_vth_sigma(coefficient, width, length):
    """Vth sigma of one device from the kit's coefficient (V um), W and L in metres."""
    return coefficient / math.sqrt(width * length * 1e12)


def rppd_sigma(sheet_pct, width_um_sigma, length_um_sigma, width, length):
    """Relative sigma of one rppd from the kit's smm_rsh (% um), smm_w and smm_l (um); W and L in metres."""
    w, l = width * 1e6, length * 1e6
    return math.sqrt((sheet_pct / 100) ** 2 / (w * l) + (width_um_sigma / w) ** 2 / l + (length_um_sigma / l) ** 2 / w)


def crossing_sensitivity(i_switch, slope, period):
    """Differential output current per volt of Vth step on one switch, from its shifted crossings.

    Each crossing moves by dVth over the differential LO slope, so the switch conducts 2 dt less
    each period and I_X goes to the other side for that time.
    """
    return 4 * i_switch / (slope * period)


def following_sensitivity(gm_switch, etas):
    """Differential output current per volt of Vth step on one switch, because X does not follow.

    The step is a square wave at the LO rate on the switch's gate drive, so it reaches the
    current through the switch's gm alone. At harmonic k the X node follows a share eta_k, and
    the switch current changes by gm (1 - eta_k) of it.
    """
    return gm_switch * sum(4 / (math.pi * k) ** 2 * (1 - eta).real for k, eta in etas.items())


def quad_offset_sigma(sensitivity, vth_sigma, z_half):
    """Differential output offset sigma from four switches with independent draws."""
    return 2 * sensitivity * vth_sigma * abs(z_half)


def load_offset_sigma(drop, r_sigma, half):
    """Differential output offset sigma from the RL pair: one RL's error moves its M by I R dR/R."""
    share = half.r_in / (half.r_in + half.r_load)
    return math.sqrt(2) * drop * r_sigma * share * half.r_f / half.r_in


def opamp_offset_sigma(input_sigma, half):
    """Differential output offset sigma from both halves' input offsets, each times 1 + Rf/(Rin + RL)."""
    return math.sqrt(2) * input_sigma * (1 + half.r_f / (half.r_in + half.r_load))


def ratio_offset_sigma(virtual_ground_drop, ratio_sigma, half):
    """Differential output offset sigma from Rf/Rin errors on the DC across Rin (V_M - VG)."""
    return math.sqrt(2) * virtual_ground_drop * half.r_f / half.r_in * ratio_sigma


def total_sigma(parts):
    return math.sqrt(sum(part ** 2 for part in parts))


# NOISE

def noise_figure(rf_side, if_side, source):
    """SSB noise figure from output densities: the RF side in both sidebands and the source in one."""
    if not source > 0:
        raise MeasureError("the source's own output noise is not positive")
    return 10 * math.log10((2 * rf_side + if_side) / source)


def flicker_corner(frequency, density, white):
    """Highest frequency at which the output density is twice its white level (flicker equals white)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies are not rising or differ from the densities")
    if not white > 0:
        raise MeasureError("white noise level is not positive")
    above = np.nonzero(density >= 2 * white)[0]
    if len(above) == 0:
        raise MeasureError("the output density never reaches twice its white level in the swept range")
    index = above[-1]
    if index == len(frequency) - 1:
        raise MeasureError("the output density is still above twice its white level at the highest frequency")
    log_f = np.log10(frequency[index:index + 2])
    log_d = np.log10(density[index:index + 2])
    share = (math.log10(2 * white) - log_d[0]) / (log_d[1] - log_d[0])
    return float(10 ** (log_f[0] + share * (log_f[1] - log_f[0])))


def fit_opamp(frequency, response):
    """Low-frequency gain, dominant pole from the -3 dB point, second pole from the phase at unity gain."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    gain = abs(response[0])
    if not gain > 1:
        raise MeasureError(f"open-loop gain {gain:.3g} is not above 1")
    pole = measure.bandwidth_3db(frequency, response)
    unity = measure.unity_frequency(frequency, response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    lag = -(np.interp(math.log10(unity), np.log10(frequency), phase) - phase[0])
    rest = lag - math.degrees(math.atan(unity / pole))
    if not 0 < rest < 90:
        raise MeasureError(f"the phase at unity gain leaves {rest:.1f} degrees for a second pole")
    return Opamp(gain, pole, unity / math.tan(math.radians(rest)))


def parallel(*resistances):
    return 1 / sum(1 / r for r in resistances)
