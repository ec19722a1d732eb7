"""Phase noise of the loop by source, and the integrated jitter.

Every figure here is an estimate from simulated sensitivities and device noise: ngspice has no
periodic noise analysis, so the ring's noise comes from its impulse sensitivity function and
`.noise` at points of its cycle. The kit's model cards leave flicker noise at BSIM-CMG's
defaults, so every flicker term is only as good as those defaults. REF's edges are noiseless, and
the ring's switched-capacitor reference enters as a current into the ring like the V2I. Spectra are
one-sided phase spectra in rad^2/Hz at the output, and a tone is the phase variance that it adds.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 100e6


def grid(low=LOW_HZ, high=HIGH_HZ, per_decade=200):
    """Offset frequencies, evenly spaced in log, for the spectra and the integral."""
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def _array(name, values, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.size < minimum:
        raise ValueError(f"{name}: {values.size} values, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(values.ravel()))
    if bad.size:
        raise ValueError(f"{name}: value {bad[0]} is {values.ravel()[bad[0]]}")
    return values


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be a positive number, got {value}")
    return value


def _offsets(frequency_hz):
    frequency = _array("frequency", frequency_hz)
    if frequency.ndim != 1 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise and be positive")
    return frequency


def on_grid(frequency_hz, source_hz, spectrum):
    """A spectrum given at source_hz, interpolated in log-log onto frequency_hz, which it must cover."""
    frequency = _offsets(frequency_hz)
    source = _offsets(source_hz)
    spectrum = _array("spectrum", spectrum)
    if spectrum.shape != source.shape:
        raise ValueError(f"{spectrum.size} spectrum values at {source.size} frequencies")
    if np.any(spectrum <= 0):
        raise ValueError("a noise spectrum must be positive everywhere")
    if source[0] > frequency[0] * (1 + 1e-9) or source[-1] < frequency[-1] * (1 - 1e-9):
        raise ValueError(f"spectrum covers {source[0]:.3g} to {source[-1]:.3g} Hz, "
                         f"not {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(frequency), np.log(source), np.log(spectrum)))


# Sources at the ring

def ring_phase_noise(frequency_hz, isf_rad_per_coulomb, white_a2_per_hz, flicker_a2):
    """Free-running phase noise of the ring from its devices' cyclostationary noise and the ISF.

    Each argument after the frequency holds one row a device, sampled at the same points of one
    period: the ISF in rad/C of the node that the device drives, the device's noise current into
    that node, its white part in A^2/Hz, and its flicker coefficient in A^2 (the PSD is
    white + flicker / f at that point of the cycle).

    A charge dq on a node moves the phase by ISF * dq, so a noise current i(t) gives
    phi(t) = integral of ISF(t) i(t) dt. For white noise of one-sided PSD S(t) at each point of the
    cycle, the variance of phi grows by mean(ISF^2 S) / 2 a second, a random walk. A random walk
    of diffusion D has the one-sided PSD 2 D / w^2, so

        S_phi(f) = mean(Gamma^2) / (2 pi f)^2,   Gamma = ISF * sqrt(S_white).

    A device's flicker is one slow process whose strength follows that device's own bias over the
    cycle, so it reaches the phase through c_k = mean(ISF * sqrt(flicker_k)) and adds
    c_k^2 / f to the rate. Devices are independent and add in power:

        S_phi(f) = [sum_k mean(Gamma_k^2) + sum_k c_k^2 / f] / (2 pi f)^2.

    Rows must not lump devices together. The NMOS of a stage is noisy on its falling edge, where
    the ISF is negative, and the PMOS on its rising edge, where it is positive, so one row holding
    both devices' flicker would let the two cancel in c_k.
    """
    rate_white, rate_flicker = ring_rates(isf_rad_per_coulomb, white_a2_per_hz, flicker_a2)
    frequency = _offsets(frequency_hz)
    return (rate_white + rate_flicker / frequency) / (2 * np.pi * frequency) ** 2


def ring_rates(isf_rad_per_coulomb, white_a2_per_hz, flicker_a2):
    """The ring's white rate sum_k mean(Gamma_k^2) in rad^2/s and flicker rate sum_k c_k^2 in rad^2 (see ring_phase_noise)."""
    isf = np.atleast_2d(_array("isf", isf_rad_per_coulomb))
    white = np.atleast_2d(_array("white", white_a2_per_hz))
    flicker = np.atleast_2d(_array("flicker", flicker_a2))
    if not isf.shape == white.shape == flicker.shape:
        raise ValueError(f"ISF {isf.shape}, white {white.shape} and flicker {flicker.shape} differ in shape")
    if isf.ndim != 2:
        raise ValueError(f"one row a device expected, got {isf.ndim} dimensions")
    if isf.shape[1] < 8:
        raise ValueError(f"{isf.shape[1]} points a period, at least 8 needed")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise PSDs must not be negative")
    square = (isf**2 * white).mean(axis=1)
    upconverted = (isf * np.sqrt(flicker)).mean(axis=1)
    return float(np.sum(square)), float(np.sum(upconverted**2))


def ring_flicker_corner_hz(isf_rad_per_coulomb, white_a2_per_hz, flicker_a2):
    """Offset where the ring's 1/f^3 part meets its 1/f^2 part: the flicker rate over the white rate."""
    white, flicker = ring_rates(isf_rad_per_coulomb, white_a2_per_hz, flicker_a2)
    return flicker / _positive("white rate", white)


def current_phase_noise(frequency_hz, current_psd_a2_per_hz, gain_hz_per_amp):
    """Phase noise from a current into the ring (V2I, bias floor): K_I^2 S_I / f^2."""
    frequency = _offsets(frequency_hz)
    current = _array("current PSD", current_psd_a2_per_hz)
    if current.shape != frequency.shape or np.any(current < 0):
        raise ValueError("the current PSD must be non-negative at every frequency")
    gain = _positive("current gain", abs(gain_hz_per_amp))
    return gain**2 * current / frequency**2


def rail_current_psd(rail_psd_v2_per_hz, rail_gain_a_per_v):
    """Current noise into the ring from a noisy rail: |Y|^2 S_v, Y the ring current per volt of the rail."""
    rail = _array("rail PSD", rail_psd_v2_per_hz)
    gain = np.asarray(rail_gain_a_per_v)
    if gain.shape != rail.shape or not np.all(np.isfinite(gain)):
        raise ValueError(f"the rail gain has {gain.size} finite values where {rail.size} are needed")
    if np.any(rail < 0):
        raise ValueError("the rail's noise PSD must not be negative")
    return np.abs(gain) ** 2 * rail


def ripple_phase_variance(ripple_amps, gain_hz_per_amp, tone_hz):
    """Phase variance in rad^2 of a ring whose current carries a ripple of amplitude i at tone_hz.

    The ripple moves the ring's frequency by K_I i cos(2 pi f t), so its phase by
    beta sin(2 pi f t) with beta = K_I i / f. For small beta each sideband at +-f is beta / 2 of the
    carrier, and the pair holds beta^2 / 2, which is the phase's variance at any beta. Beyond small
    beta the sidebands are J1(beta), a little under beta / 2, so tone_dbc then reads high.
    """
    beta = _positive("current gain", abs(gain_hz_per_amp)) * _positive("ripple", ripple_amps) \
        / _positive("tone", tone_hz)
    return beta**2 / 2


def tone_dbc(variance_rad2):
    """Level of each sideband of a tone pair of the given phase variance: (beta / 2)^2 in dBc."""
    return 10 * math.log10(_positive("tone variance", variance_rad2) / 2)


def resistor_phase_noise(frequency_hz, resistor_ohms, c1_farads, c2_farads, kvco_hz_per_v, temperature_k):
    """Phase noise from both sides' filter resistors, 4 k T R each, through the filter to the control.

    A noise voltage in series with R drives the loop R, C1, C2, and C2 carries the share
    (1 / sC2) / (R + 1 / sC1 + 1 / sC2) of it to its side of the control. The sides add in power.
    """
    frequency = _offsets(frequency_hz)
    resistor = _positive("resistor", resistor_ohms)
    c1, c2 = _positive("C1", c1_farads), _positive("C2", c2_farads)
    s = 2j * np.pi * frequency
    share = (1 / (s * c2)) / (resistor + 1 / (s * c1) + 1 / (s * c2))
    control = 2 * 4 * BOLTZMANN * _positive("temperature", temperature_k) * resistor * np.abs(share) ** 2
    return (_positive("Kvco", kvco_hz_per_v) / frequency) ** 2 * control


# Sources at the input

def pump_input_noise(frequency_hz, current_psd_a2_per_hz, overlap_s, pump_amps, reference_hz):
    """Pump noise referred to the reference phase.

    The PSD is that of the differential output current (i_OUTP - i_OUTN) / 2 while the sources
    conduct, the same quantity whose slope is the pump's gain. In lock they conduct only for the
    overlap, so it is scaled by overlap * reference_hz, then divided by (Icp / 2 pi)^2.
    """
    frequency = _offsets(frequency_hz)
    current = _array("pump current PSD", current_psd_a2_per_hz)
    if current.shape != frequency.shape or np.any(current < 0):
        raise ValueError("the pump's current PSD must be non-negative at every frequency")
    duty = _positive("overlap", overlap_s) * _positive("reference", reference_hz)
    if duty > 1:
        raise ValueError(f"an overlap of {overlap_s:.3g} s is longer than the reference period")
    return current * duty * (2 * np.pi / _positive("pump current", pump_amps)) ** 2


def edge_input_noise(frequency_hz, sigma_s, reference_hz):
    """White edge jitter of sigma_s at each REF edge, as one-sided phase PSD at the input."""
    frequency = _offsets(frequency_hz)
    reference = _positive("reference", reference_hz)
    sigma = float(sigma_s)
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ValueError(f"edge jitter must be a non-negative number, got {sigma_s}")
    return np.full(frequency.shape, 2 * (2 * np.pi * reference * sigma) ** 2 / reference)


# Loop, integral and figures

@dataclass
class Budget:
    """Closed-loop spectra by source, their total, the tones, and the integrated figures.

    tones holds {name: (offset in Hz, phase variance in rad^2 at the output)}, and the jitter and
    shares count a tone only inside 10 kHz to 100 MHz.
    """

    frequency_hz: np.ndarray
    spectra: dict
    total: np.ndarray
    jitter_s: float
    shares: dict
    tones: dict = field(default_factory=dict)


def integrated_jitter_s(frequency_hz, phase_psd, output_hz, low=LOW_HZ, high=HIGH_HZ):
    """Rms jitter: the square root of the phase PSD's integral over low to high, over 2 pi f_out."""
    variance = integrated_phase(frequency_hz, phase_psd, low, high)
    return math.sqrt(variance) / (2 * np.pi * _positive("output frequency", output_hz))


def integrated_phase(frequency_hz, phase_psd, low=LOW_HZ, high=HIGH_HZ):
    """Phase variance in rad^2 over low to high, taking the PSD as a power law between points.

    A power law between neighbouring points makes the integral exact for flat, 1/f^2 and 1/f^3
    spectra alike. The ends are interpolated the same way when they fall between points.
    """
    frequency = _offsets(frequency_hz)
    spectrum = _array("phase PSD", phase_psd)
    if spectrum.shape != frequency.shape or np.any(spectrum < 0):
        raise ValueError("the phase PSD must be non-negative at every frequency")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g}")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    ends = np.interp(np.log([low, high]), np.log(frequency), np.log(np.maximum(spectrum, 1e-300)))
    points = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[math.exp(ends[0])], spectrum[inside], [math.exp(ends[1])]])

    start, stop = points[:-1], points[1:]
    first, second = values[:-1], values[1:]
    ratio = stop / start
    positive = (first > 0) & (second > 0)
    slope = np.where(positive, np.log(np.where(positive, second / first, 1)) / np.log(ratio), 0)
    power = slope + 1
    plain = np.abs(power) < 1e-9
    safe = np.where(plain, 1, power)
    law = np.where(plain, first * start * np.log(ratio), first * start * (ratio**safe - 1) / safe)
    trapezoid = (first + second) / 2 * (stop - start)
    return float(np.sum(np.where(positive, law, trapezoid)))


def closed_loop(loop, frequency_hz, at_ring=None, at_input=None, ring_tones=None):
    """Each source through the loop: ring-side ones by |1 / (1 + G)|^2, input ones by |N G / (1 + G)|^2.

    ring_tones holds {name: (offset in Hz, phase variance in rad^2)} of tones at the ring. Returns a
    Budget whose jitter is integrated over 10 kHz to 100 MHz at the loop's output frequency, N
    times the reference, with the tones that fall inside that band.
    """
    frequency = _offsets(frequency_hz)
    at_ring, at_input, ring_tones = dict(at_ring or {}), dict(at_input or {}), dict(ring_tones or {})
    if not at_ring and not at_input:
        raise ValueError("no noise source given")
    named = [*at_ring, *at_input, *ring_tones]
    if len(set(named)) < len(named):
        raise ValueError(f"source named twice: {sorted({name for name in named if named.count(name) > 1})}")
    error = np.abs(loop.error(frequency)) ** 2
    transfer = np.abs(loop.closed_loop(frequency)) ** 2
    spectra = {}
    for name, spectrum in at_ring.items():
        spectra[name] = _shaped(name, spectrum, frequency) * error
    for name, spectrum in at_input.items():
        spectra[name] = _shaped(name, spectrum, frequency) * transfer
    tones = {name: (offset, variance * ring_tone_shaping(loop, offset)) for name, (offset, variance) in
             ((name, _tone(name, tone)) for name, tone in ring_tones.items())}
    total = np.sum(list(spectra.values()), axis=0)
    output = loop.divide * loop.reference_hz
    variance = integrated_phase(frequency, total) + tones_in_band(tones)
    shares = {name: integrated_phase(frequency, spectrum) / variance for name, spectrum in spectra.items()}
    shares.update({name: tones_in_band({name: tone}) / variance for name, tone in tones.items()})
    jitter = math.sqrt(variance) / (2 * np.pi * output)
    return Budget(frequency, spectra, total, jitter, shares, tones)


def contained(loop, budget, frequency_hz, spectrum):
    """A ring-side source that the budget's total already holds: (its closed-loop spectrum, its share).

    The source is shaped by |1 / (1 + G)|^2 like any ring-side one, but it is not added to the
    total, which would count it twice. A share above 1 means it is not inside the total after all.
    """
    frequency = _offsets(frequency_hz)
    if frequency.shape != budget.frequency_hz.shape or not np.allclose(frequency, budget.frequency_hz, rtol=1e-12):
        raise ValueError("the source and the budget are on different frequencies")
    shaped = _shaped("contained source", spectrum, frequency) * np.abs(loop.error(frequency)) ** 2
    variance = integrated_phase(frequency, budget.total) + tones_in_band(budget.tones)
    share = integrated_phase(frequency, shaped) / _positive("budget variance", variance)
    if share > 1 + 1e-9:
        raise ValueError(f"the contained source is {share:.3g} of the total that should hold it")
    return shaped, share


def ring_tone_shaping(loop, offset_hz):
    """|1 / (1 + G)|^2 for a tone at the ring, or 1 at and above half the reference.

    The PFD samples at the reference, so a tone there reaches the pump as a fixed phase and the
    loop can't take it out. The continuous transfer does not hold above half the reference, so we
    leave such a tone unsuppressed. With the loop's bandwidth near 10 MHz the continuous figure at
    the reference would be close to 1 in any case.
    """
    offset = _positive("tone offset", offset_hz)
    if offset >= loop.reference_hz / 2:
        return 1.0
    return float(np.abs(loop.error(offset)) ** 2)


def tones_in_band(tones, low=LOW_HZ, high=HIGH_HZ):
    """Phase variance in rad^2 of the tones {name: (offset, variance)} whose offset is within low to high."""
    return float(sum(variance for offset, variance in (_tone(name, tone) for name, tone in tones.items())
                     if low <= offset <= high))


def _tone(name, tone):
    try:
        offset, variance = (float(value) for value in tone)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: a tone is an offset and a variance, got {tone!r}") from None
    if not (math.isfinite(variance) and variance >= 0):
        raise ValueError(f"{name}: the tone's variance is {variance}")
    return _positive(f"{name} offset", offset), variance


def _shaped(name, spectrum, frequency):
    spectrum = _array(name, spectrum)
    if spectrum.shape != frequency.shape or np.any(spectrum < 0):
        raise ValueError(f"{name}: the spectrum must be non-negative at every frequency of the grid")
    return spectrum


def phase_noise_dbc(phase_psd):
    """L = S_phi / 2 in dBc/Hz."""
    return 10 * np.log10(np.asarray(phase_psd) / 2)


def figure_of_merit_db(frequency_hz, free_running_psd, oscillation_hz, power_w, offset_hz=1e6):
    """The ring's FoM: -L(offset) + 20 log10(f0 / offset) - 10 log10(P / 1 mW), L from the free-running PSD."""
    frequency = _offsets(frequency_hz)
    spectrum = _array("free-running PSD", free_running_psd)
    if spectrum.shape != frequency.shape or np.any(spectrum <= 0):
        raise ValueError("the free-running PSD must be positive at every frequency")
    if not frequency[0] <= offset_hz <= frequency[-1]:
        raise ValueError(f"{offset_hz:.3g} Hz is outside the spectrum")
    level = np.exp(np.interp(math.log(offset_hz), np.log(frequency), np.log(spectrum)))
    return float(-phase_noise_dbc(level) + 20 * math.log10(_positive("oscillation", oscillation_hz) / offset_hz)
                 - 10 * math.log10(_positive("power", power_w) / 1e-3))
