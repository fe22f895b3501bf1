"""Commutated RC load gain model."""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass

import numpy as np

from okelay.blocks.switch_sizing import VT_V
from okelay.measure import MeasureError

LO_SWING_V = 1.2

# tt point of the small switch quad
TT = {"ron_ohm": 33.0, "rs_ohm": 50.0, "rl_ohm": 2000.0, "c_f": 0.6e-12, "f_lo_hz": 1e9, "f_if_hz": 10e6}


@dataclass(frozen=True)
class Switching:
    """Switch conductances over one LO period, constant within each segment.

    ``breaks`` holds the segment edges as fractions of the period, from 0 to 1.
    ``g_lop`` is the conductance of each switch driven by LOP_D (RFP to IFP and
    RFN to IFN), ``g_lon`` that of each switch driven by LON_D (RFP to IFN and
    RFN to IFP), both in siemens.
    """

    breaks: np.ndarray
    g_lop: np.ndarray
    g_lon: np.ndarray

    def __post_init__(self):
        breaks = np.asarray(self.breaks, dtype=float)
        g_lop = np.asarray(self.g_lop, dtype=float)
        g_lon = np.asarray(self.g_lon, dtype=float)
        if breaks.ndim != 1 or len(breaks) < 2 or breaks[0] != 0.0 or breaks[-1] != 1.0:
            raise MeasureError("segment breaks must run from 0 to 1")
        if np.any(np.diff(breaks) <= 0.0):
            raise MeasureError("segment breaks must increase")
        if g_lop.shape != (len(breaks) - 1,) or g_lon.shape != g_lop.shape:
            raise MeasureError(f"expected {len(breaks) - 1} conductances per phase")
        for name, values in (("g_lop", g_lop), ("g_lon", g_lon)):
            if not np.all(np.isfinite(values)) or np.any(values < 0.0):
                raise MeasureError(f"{name} must be finite and not negative")
        object.__setattr__(self, "breaks", breaks)
        object.__setattr__(self, "g_lop", g_lop)
        object.__setattr__(self, "g_lon", g_lon)


@dataclass(frozen=True)
class Conversion:
    """Differential conversion from f_lo + f_if to f_if, per side impedance."""

    gain_pins: complex
    gain_emf: complex
    zin_ohm: complex

    @property
    def gain_pins_db(self) -> float:
        return 20.0 * math.log10(abs(self.gain_pins))

    @property
    def gain_emf_db(self) -> float:
        return 20.0 * math.log10(abs(self.gain_emf))


def _finite(name: str, value: float, minimum: float = 0.0, inclusive: bool = False) -> float:
    value = float(value)
    low_ok = value >= minimum if inclusive else value > minimum
    if not math.isfinite(value) or not low_ok:
        bound = "not below" if inclusive else "above"
        raise MeasureError(f"{name} = {value} must be finite and {bound} {minimum}")
    return value


def _duty(duty: float) -> float:
    duty = float(duty)
    if not 0.0 < duty < 1.0:
        raise MeasureError(f"duty = {duty} is not inside (0, 1)")
    return duty


def _circuit(rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz):
    rs_ohm = _finite("rs_ohm", rs_ohm)
    rl_ohm = _finite("rl_ohm", rl_ohm)
    c_f = _finite("c_f", c_f, inclusive=True)
    f_lo_hz = _finite("f_lo_hz", f_lo_hz)
    f_if_hz = _finite("f_if_hz", f_if_hz)

    # From f_lo / 2 up, the lower sideband of the RF tone falls on the IF bin.
    if f_if_hz >= f_lo_hz / 2.0:
        raise MeasureError(f"f_if_hz = {f_if_hz} is not below f_lo_hz / 2 = {f_lo_hz / 2.0}")
    return rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz


def square(ron_ohm: float, duty: float = 0.5) -> Switching:
    """Ideal switches, LOP_D high for duty of the period and LON_D otherwise."""
    conductance = 1.0 / _finite("ron_ohm", ron_ohm)
    duty = _duty(duty)
    return Switching(np.array([0.0, duty, 1.0]), np.array([conductance, 0.0]), np.array([0.0, conductance]))


def ramped(ron_ohm: float, duty: float, edge_s: float, f_lo_hz: float,
           threshold: float = VT_V / LO_SWING_V, steps: int = 64) -> Switching:
    """Switches driven by complementary gates with linear edges.

    ``edge_s`` is the 10 to 90 % time of each gate edge. Each switch conducts in
    proportion to its gate overdrive above ``threshold`` (a fraction of the LO
    swing) and reaches 1 / ron_ohm at the full swing. Each edge is drawn as a
    staircase of ``steps`` segments.
    """
    conductance = 1.0 / _finite("ron_ohm", ron_ohm)
    duty = _duty(duty)
    edge_s = _finite("edge_s", edge_s, inclusive=True)
    f_lo_hz = _finite("f_lo_hz", f_lo_hz)
    if not 0.0 <= threshold < 1.0:
        raise MeasureError(f"threshold = {threshold} is not inside [0, 1)")
    if steps < 1:
        raise MeasureError(f"steps = {steps} is below 1")
    if edge_s == 0.0:
        return square(ron_ohm, duty)

    # scale the 10 to 90 % time to the full ramp
    ramp = edge_s / 0.8 * f_lo_hz
    if ramp > min(duty, 1.0 - duty):
        raise MeasureError(f"edge_s = {edge_s} does not fit in the high or low time at duty = {duty}")

    # place the rising edge of LOP_D at the start of the period
    breaks = np.concatenate([np.linspace(0.0, ramp, steps + 1), np.linspace(duty, duty + ramp, steps + 1), [1.0]])
    breaks = np.unique(breaks)
    middle = (breaks[:-1] + breaks[1:]) / 2.0

    # sample the gates at the middle of each segment
    rising = np.clip(middle / ramp, 0.0, 1.0)
    falling = np.clip(1.0 - (middle - duty) / ramp, 0.0, 1.0)
    gate = np.minimum(rising, falling)
    g_lop = conductance * np.clip((gate - threshold) / (1.0 - threshold), 0.0, 1.0)
    g_lon = conductance * np.clip((1.0 - gate - threshold) / (1.0 - threshold), 0.0, 1.0)
    return Switching(breaks, g_lop, g_lon)


def harmonics(switching: Switching, order: int) -> tuple[np.ndarray, np.ndarray]:
    """Fourier coefficients of g_lop and g_lon for k = -order ... order."""
    if order < 1:
        raise MeasureError(f"order = {order} is below 1")
    index = np.arange(-order, order + 1)
    nonzero = index != 0

    # integrate each constant segment against exp(-j 2 pi k x)
    phase = np.exp(-2j * np.pi * np.outer(index[nonzero], switching.breaks))
    weights = (phase[:, :-1] - phase[:, 1:]) / (2j * np.pi * index[nonzero, None])
    widths = np.diff(switching.breaks)

    coefficients = []
    for values in (switching.g_lop, switching.g_lon):
        series = np.zeros(len(index), dtype=complex)
        series[nonzero] = weights @ values
        series[order] = widths @ values
        coefficients.append(series)
    return coefficients[0], coefficients[1]


def from_switching_function(ron_ohm: float, odd: np.ndarray, order: int) -> tuple[np.ndarray, np.ndarray]:
    """Conductance coefficients of an ideal commutator with switching function s(t).

    ``odd[i]`` is the complex coefficient of s(t) at LO harmonic 2 i + 1, so that
    s(t) is the sum of odd[i] exp(j (2 i + 1) w t) and its conjugate. The ideal
    square wave of 50 % duty has odd[i] = 2 / (j pi (2 i + 1)). The switches
    then conduct g (1 + s) / 2 and g (1 - s) / 2.
    """
    conductance = 1.0 / _finite("ron_ohm", ron_ohm)
    if order < 1:
        raise MeasureError(f"order = {order} is below 1")
    odd = np.asarray(odd, dtype=complex)
    if odd.ndim != 1 or not np.all(np.isfinite(odd)):
        raise MeasureError("the switching function needs finite coefficients in one row")

    # fill s(t) at the odd harmonics that fit
    switching = np.zeros(2 * order + 1, dtype=complex)
    for position, value in enumerate(odd):
        harmonic = 2 * position + 1
        if harmonic > order:
            break
        switching[order + harmonic] = value
        switching[order - harmonic] = np.conj(value)

    direct = np.zeros(2 * order + 1, dtype=complex)
    direct[order] = 1.0
    return conductance / 2.0 * (direct + switching), conductance / 2.0 * (direct - switching)


def solve(switching: Switching, rs_ohm: float, rl_ohm: float, c_f: float,
          f_lo_hz: float, f_if_hz: float) -> Conversion:
    """Periodic steady state of the half circuit in the time domain.

    The solution is exact for switches that hold their conductance within each
    segment.
    """
    rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz = _circuit(rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz)
    period = 1.0 / f_lo_hz
    omega = 2.0 * np.pi * (f_lo_hz + f_if_hz)
    omega_lo = 2.0 * np.pi * f_lo_hz
    omega_if = 2.0 * np.pi * f_if_hz
    start = switching.breaks[:-1] * period
    stop = switching.breaks[1:] * period
    width = stop - start

    # eliminate the RF pin, leaving C dv/dt = -a v + b e for the IF pin
    total = switching.g_lop + switching.g_lon
    difference = switching.g_lop - switching.g_lon
    divider = 1.0 + rs_ohm * total
    drain = total + 1.0 / rl_ohm - rs_ohm * difference**2 / divider
    drive = difference / divider

    # The IF pin is solved as v = exp(j w t) p(t) for a unit half EMF at w,
    # with p periodic in the LO. Within a segment p relaxes towards settled.
    settled = drive / (drain + 1j * omega * c_f)
    lo_term = settled * (np.exp(1j * omega_lo * stop) - np.exp(1j * omega_lo * start)) / (1j * omega_lo)
    mean_term = settled * width

    if c_f > 0.0:
        rate = drain / c_f + 1j * omega
        decay = np.exp(-rate * width)

        # close the cycle, then walk it once for the start of each segment
        product, value = 1.0 + 0j, 0j
        for factor, target in zip(decay, settled):
            product *= factor
            value = target + (value - target) * factor
        value = value / (1.0 - product)
        transient = np.empty(len(width), dtype=complex)
        for position, (factor, target) in enumerate(zip(decay, settled)):
            transient[position] = value - target
            value = target + (value - target) * factor

        # add the relaxation of each segment
        lo_rate = drain / c_f + 1j * omega_if
        lo_term = lo_term + transient * np.exp(1j * omega_lo * start) * -np.expm1(-lo_rate * width) / lo_rate
        mean_term = mean_term + transient * -np.expm1(-rate * width) / rate

    # take the IF bin and the RF pin at w
    v_if = lo_term.sum() / period
    v_pin = ((width + rs_ohm * difference * mean_term) / divider).sum() / period
    return Conversion(complex(v_if / v_pin), complex(v_if), complex(rs_ohm * v_pin / (1.0 - v_pin)))


def solve_harmonic(g_lop: np.ndarray, g_lon: np.ndarray, rs_ohm: float, rl_ohm: float,
                   c_f: float, f_lo_hz: float, f_if_hz: float) -> Conversion:
    """Conversion matrix of the half circuit.

    ``g_lop`` and ``g_lon`` are conductance coefficients for k = -N ... N, and
    the sidebands f_lo + f_if + m f_lo are kept for |m| <= N / 2. Ideal switches
    converge slowly here because their coefficients fall only as 1 / k, so
    they are better given to solve.
    """
    rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz = _circuit(rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz)
    g_lop = np.asarray(g_lop, dtype=complex)
    g_lon = np.asarray(g_lon, dtype=complex)
    if g_lop.ndim != 1 or g_lop.shape != g_lon.shape or len(g_lop) % 2 == 0 or len(g_lop) < 5:
        raise MeasureError("conductance coefficients must be two rows of equal odd length, 5 or more")
    order = (len(g_lop) - 1) // 2
    sidebands = order // 2

    # build the Toeplitz blocks of g_lop + g_lon and g_lop - g_lon
    index = np.arange(-sidebands, sidebands + 1)
    shift = index[:, None] - index[None, :] + order
    total = g_lop[shift] + g_lon[shift]
    difference = g_lop[shift] - g_lon[shift]
    omega = 2.0 * np.pi * (f_lo_hz + f_if_hz + index * f_lo_hz)
    load = np.diag(1.0 / rl_ohm + 1j * omega * c_f)
    unit = np.eye(len(index))

    # stack the node equations of RFP over IFP, unit half EMF at m = 0
    matrix = np.block([[unit / rs_ohm + total, -difference], [-difference, load + total]])
    source = np.zeros(2 * len(index), dtype=complex)
    source[sidebands] = 1.0 / rs_ohm
    voltages = np.linalg.solve(matrix, source)

    v_pin = voltages[sidebands]
    v_if = voltages[len(index) + sidebands - 1]
    return Conversion(complex(v_if / v_pin), complex(v_if), complex(rs_ohm * v_pin / (1.0 - v_pin)))


def mixer_gain(ron_ohm: float, rs_ohm: float, rl_ohm: float, c_f: float, f_lo_hz: float,
               f_if_hz: float, duty: float = 0.5, edge_s: float = 0.0) -> Conversion:
    """Conversion of the ring mixer with ideal or linear-edged LO drive."""
    return solve(ramped(ron_ohm, duty, edge_s, f_lo_hz), rs_ohm, rl_ohm, c_f, f_lo_hz, f_if_hz)


def main() -> int:
    print("Ring mixer gain, tt, Ron 33 ohm, Rs 50 ohm, RL 2 kohm and 0.6 pF per side, LO 1 GHz, IF 10 MHz")
    print(f"{'duty':>5} {'edge/ps':>8} {'pins/dB':>8} {'EMF/dB':>8} {'Zin/ohm per side':>18}")
    for duty, edge_s in ((0.5, 0.0), (0.5, 30e-12), (0.5, 100e-12), (0.45, 0.0), (0.55, 0.0)):
        result = mixer_gain(duty=duty, edge_s=edge_s, **TT)
        zin = result.zin_ohm
        print(f"{duty:5.2f} {edge_s * 1e12:8.0f} {result.gain_pins_db:8.3f} {result.gain_emf_db:8.3f} "
              f"{zin.real:9.1f} {zin.imag:+7.1f}j")
    print()
    print("Edges change only the switch conductance. Charge injection and gate coupling are not modelled.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
