# OTA model fits

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import lstsq
from scipy.optimize import least_squares

from analysis.spiceio import MeasurementError

COMMON_MODE = 0.5
FIT_START_HZ = 1.0
FIT_STOP_HZ = 400.0
DRIVE_SPAN = 0.25
TRANSFER_TOLERANCE = 0.03      # of the low-frequency Gm, over the fitted band
MAX_POLE_RATIO = 20.0          # upper mirror pole over the lower
DRIVE_TOLERANCE = 0.02         # of the current at full drive
NOISE_TOLERANCE = 0.25         # relative, of each density point
OUTPUT_TOLERANCE = 0.08        # of the largest output current in the sweep, met at its steep edge
TREND_TOLERANCE = 0.05         # relative, at each position
NOISE_START_HZ = 0.5
NOISE_STOP_HZ = 250.0
LOG_TRENDS = ("gm", "pole", "pole_ratio", "vl", "go", "co", "cinp", "cinn", "white", "flicker")
KNEES = ("knee_hi", "slope_hi", "knee_lo", "slope_lo")
PLAIN_TRENDS = ("h2p", "h4p", "h2n", "h4n", "vos", "comp1", "comp2", "cinp1", "cinp2", "cinn1", "cinn2", "ginp", "ginn")
INPUT_TRENDS = {"inp": ("cinp", "cinp1", "cinp2", "ginp"), "inn": ("cinn", "cinn1", "cinn2", "ginn")}


class FitError(MeasurementError):
    """A fit that did not converge or does not describe its data."""


@dataclass
class Position:
    """What the block runs measured on one OTA at one bias current."""
    amps: float
    diode_volts: float
    gm: float
    pole: float
    pole_ratio: float
    vl: float
    h2p: float
    h4p: float
    h2n: float
    h4n: float
    vos: float
    go: float
    output_x: np.ndarray
    output_current: np.ndarray
    comp1: float
    comp2: float
    co: float
    cinp: float
    cinp1: float
    cinp2: float
    cinn: float
    cinn1: float
    cinn2: float
    ginp: float
    ginn: float
    white: float
    flicker: float
    transfer_stop: float = FIT_STOP_HZ
    noise_stop: float = NOISE_STOP_HZ


def check_finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{name}: no data, or a NaN or infinite value")
    return values


def require(solution, name):
    if not solution.success:
        raise FitError(f"{name}: the fit did not converge ({solution.message})")
    if not np.all(np.isfinite(solution.x)):
        raise FitError(f"{name}: the fit ended on a NaN or infinite value")
    return solution.x


# Small-signal transfer

def lag_response(frequency, pole, ratio=1.0):
    """The lag of the two mirror poles, the second ratio times the first."""
    frequency = np.asarray(frequency)
    return 1.0 / ((1.0 + 1j * frequency / pole) * (1.0 + 1j * frequency / (ratio * pole)))


def fit_transfer(frequency, gm, start=FIT_START_HZ, stop=FIT_STOP_HZ, tolerance=TRANSFER_TOLERANCE):
    """(Gm at DC, lower pole in Hz, upper pole over lower) of a short-circuit transconductance sweep."""
    frequency = check_finite("transfer frequency", frequency)
    gm = np.asarray(gm, dtype=complex)
    check_finite("transfer", np.concatenate([gm.real, gm.imag]))
    band = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(band) < 8:
        raise FitError(f"transfer: {np.count_nonzero(band)} points from {start:g} to {stop:g} Hz, too few to fit")
    frequency, gm = frequency[band], gm[band]
    scale = abs(gm[0])
    if not scale > 0:
        raise FitError("transfer: the transconductance is zero")

    # Fit in logs, so Gm and the poles stay positive and the second pole sits at or above the first
    def residual(parameters):
        model = math.exp(parameters[0]) * lag_response(frequency, math.exp(parameters[1]), math.exp(parameters[2]))
        error = (model - gm) / scale
        return np.concatenate([error.real, error.imag])

    first = [math.log(scale), math.log(10 * frequency[-1]), math.log(2.0)]
    bounds = ([-np.inf, -np.inf, 0.0], [np.inf, np.inf, math.log(MAX_POLE_RATIO)])
    solution = least_squares(residual, first, bounds=bounds, max_nfev=2000)
    parameters = require(solution, "transfer")
    worst = float(np.max(np.abs(residual(parameters))))
    if worst > tolerance:
        raise FitError(f"transfer: two poles miss the sweep by {100 * worst:.2g} % of Gm")
    return math.exp(parameters[0]), math.exp(parameters[1]), math.exp(parameters[2])


# Large-signal drive

def drive(xp, xn, vl, h2p, h4p, h2n, h4n, vos):
    """Drive in volts: compressed difference less the offset, and each input's even order."""
    xp, xn = np.asarray(xp), np.asarray(xn)
    return (vl * np.tanh((xp - xn - vos) / vl) + h2p * xp ** 2 + h4p * xp ** 4
            + h2n * xn ** 2 + h4n * xn ** 4)


def fit_drive(x, current_p, current_n, gm, span=DRIVE_SPAN, tolerance=DRIVE_TOLERANCE):
    """(vl, h2p, h4p, h2n, h4n, vos) of the output current for drive on inp alone and on inn alone.

    x is each input's excursion from the common mode, the other input
    sitting there; the currents are those sourced by the output.
    """
    x = check_finite("drive sweep", x)
    current_p = check_finite("drive on inp", current_p)
    current_n = check_finite("drive on inn", current_n)
    if not (len(x) == len(current_p) == len(current_n)):
        raise FitError("drive: the sweeps differ in length")
    band = np.abs(x) <= span * (1 + 1e-9)
    if x.min() > -span * 0.99 or x.max() < span * 0.99 or np.count_nonzero(band) < 11:
        raise FitError(f"drive: the sweep must cover +-{1e3 * span:.0f} mV")
    x, current_p, current_n = x[band], current_p[band], current_n[band]
    zero = np.zeros_like(x)
    full = gm * span

    def residual(parameters):
        vl = math.exp(parameters[0])
        rest = parameters[1:]
        model_p = gm * drive(x, zero, vl, *rest)
        model_n = gm * drive(zero, x, vl, *rest)
        return np.concatenate([model_p - current_p, model_n - current_n]) / full

    solution = least_squares(residual, [math.log(span), 0, 0, 0, 0, 0], method="lm", max_nfev=2000)
    parameters = require(solution, "drive")
    worst = float(np.max(np.abs(residual(parameters))))
    if worst > tolerance:
        raise FitError(f"drive: the fit misses the sweeps by {100 * worst:.2g} % of full drive")
    return (math.exp(parameters[0]), *map(float, parameters[1:]))


# Output

def output_knees(x, knee_hi, slope_hi, knee_lo, slope_lo):
    """Current into the output where its upper and lower devices leave saturation, less its slope at the centre."""
    x = np.asarray(x, dtype=float)
    upper = knee_hi * (np.expm1(x / slope_hi) - x / slope_hi)
    lower = knee_lo * (np.expm1(-x / slope_lo) + x / slope_lo)
    return upper - lower


def fit_output(sweeps, unit, span=DRIVE_SPAN, tolerance=OUTPUT_TOLERANCE):
    """Knees of the output's own current, each as (constant, first, second order) in the log of the bias units.

    sweeps holds (bias amperes, output excursion x, current into the output
    with both inputs at the common mode) for each position. Each knee is an
    exponential in x, as a device in weak inversion leaves saturation. Its
    current follows a quadratic in the log of the bias and its slope a power
    of the bias, because the fold stack of a high-current position is near
    moderate inversion and leaves saturation sooner and more sharply. A
    straight line of each position's own takes the rest. The fit is joint,
    and bounded, so a knee that none of the sweeps reaches stays small at
    every position alike.
    """
    if not sweeps:
        raise FitError("output: no sweep")
    prepared = []
    for amps, x, current in sweeps:
        x = check_finite("output sweep", x)
        current = check_finite("output current", current)
        if not amps > 0 or len(x) != len(current):
            raise FitError("output: a sweep without a positive bias or with unequal columns")
        band = np.abs(x) <= span * (1 + 1e-9)
        if x.min() > -span * 0.99 or x.max() < span * 0.99 or np.count_nonzero(band) < 11:
            raise FitError(f"output: the sweep must cover +-{1e3 * span:.0f} mV")
        x, current = x[band], current[band] - np.interp(0.0, x[band], current[band])
        prepared.append((amps / unit, x, current, max(float(np.max(np.abs(current))), 1e-18)))
    count = len(prepared)

    def knees(parameters, units):
        hi, hi_power, hi_curve, hi_slope, hi_slope_power, lo, lo_power, lo_curve, lo_slope, lo_slope_power = parameters
        level = math.log(units)
        return (math.exp(hi + hi_power * level + hi_curve * level ** 2), math.exp(hi_slope) * units ** hi_slope_power,
                math.exp(lo + lo_power * level + lo_curve * level ** 2), math.exp(lo_slope) * units ** lo_slope_power)

    def residual(parameters):
        pieces = []
        for (units, x, current, scale), line in zip(prepared, parameters[10:]):
            model = line * scale / span * x + output_knees(x, *knees(parameters[:10], units))
            pieces.append((model - current) / scale)
        return np.concatenate(pieces)

    ratio = max(scale / units for units, _, _, scale in prepared)
    lines = [float(np.polyfit(x, current, 1)[0]) * span / scale for _, x, current, scale in prepared]
    first = [math.log(ratio / 100), 1.0, 0.0, math.log(0.03), 0.0, math.log(ratio / 100), 1.0, 0.0, math.log(0.03), 0.0] + lines
    lower = [math.log(ratio * 1e-9), 0.0, -0.5, math.log(0.005), -0.5, math.log(ratio * 1e-9), 0.0, -0.5, math.log(0.005), -0.5]
    lower += [-np.inf] * count
    upper = [math.log(ratio * 10), 2.0, 0.5, math.log(0.5), 0.5, math.log(ratio * 10), 2.0, 0.5, math.log(0.5), 0.5]
    upper += [np.inf] * count
    solution = least_squares(residual, first, bounds=(lower, upper), max_nfev=4000)
    parameters = require(solution, "output")
    worst = float(np.max(np.abs(residual(parameters))))
    if worst > tolerance:
        raise FitError(f"output: lines and two knees miss the sweeps by {100 * worst:.2g} % of their largest current")
    hi, hi_power, hi_curve, hi_slope, hi_slope_power, lo, lo_power, lo_curve, lo_slope, lo_slope_power = (
        float(value) for value in parameters[:10])
    return {"knee_hi": (hi, hi_power, hi_curve), "slope_hi": (hi_slope, hi_slope_power, 0.0),
            "knee_lo": (lo, lo_power, lo_curve), "slope_lo": (lo_slope, lo_slope_power, 0.0)}


def fit_compliance(levels, values):
    """(first, second) order of a value against a level, over the value at level zero.

    Serves the Gm against the output's excursion, and an input's capacitance
    against its own.
    """
    levels = check_finite("levels", levels)
    values = check_finite("values", values)
    if len(levels) < 3 or len(levels) != len(values):
        raise FitError("curve: three levels or more are needed")
    centre = np.argmin(np.abs(levels))
    if abs(levels[centre]) > 1e-9 or not values[centre] > 0:
        raise FitError("curve: no positive value at level zero")
    ratio = values / values[centre] - 1.0
    matrix = np.vstack([levels, levels ** 2]).T
    first, second = lstsq(matrix, ratio)[0]
    return float(first), float(second)


# Admittances

def admittance(current, frequency):
    """(conductance, capacitance) of the admittance I/V for a 1 V drive at frequency."""
    current = complex(current)
    if not (math.isfinite(current.real) and math.isfinite(current.imag)) or frequency <= 0:
        raise FitError("admittance: not a finite current at a positive frequency")
    return current.real, current.imag / (2 * math.pi * frequency)


# Noise

def fit_noise(frequency, density, start=NOISE_START_HZ, stop=NOISE_STOP_HZ, tolerance=NOISE_TOLERANCE):
    """(white, flicker at 1 Hz) in A^2/Hz of an output current noise density given in A/rtHz."""
    frequency = check_finite("noise frequency", frequency)
    density = check_finite("noise density", density)
    band = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(band) < 6 or np.any(density[band] <= 0):
        raise FitError("noise: too few positive points in the band")
    frequency, power = frequency[band], density[band] ** 2

    def residual(parameters):
        white, flicker = np.exp(parameters)
        return np.log((white + flicker / frequency) / power)

    first = [math.log(power[-1]), math.log(power[0] * frequency[0])]
    solution = least_squares(residual, first, method="lm", max_nfev=400)
    parameters = require(solution, "noise")
    worst = float(np.max(np.abs(np.expm1(residual(parameters)))))
    if worst > tolerance:
        raise FitError(f"noise: white and 1/f noise miss the density by {100 * worst:.2g} %")
    white, flicker = np.exp(parameters)
    return float(white), float(flicker)


# Bias diode and trends

def fit_diode(volts, amps):
    """(current scale, slope in V, curvature in 1/V^2) of ln I against the diode voltage."""
    volts = check_finite("diode voltage", volts)
    amps = check_finite("diode current", amps)
    if np.any(amps <= 0):
        raise FitError("diode: a current is not positive")
    distinct = len(np.unique(np.round(volts, 6)))
    if distinct < 2:
        raise FitError("diode: two distinct voltages or more are needed")
    order = min(2, distinct - 1)
    coefficients = np.polyfit(volts, np.log(amps), order)[::-1]
    if order == 1:
        coefficients = np.append(coefficients, 0.0)
    if not coefficients[1] > 0:
        raise FitError("diode: the current does not rise with the voltage")
    return float(math.exp(coefficients[0])), float(1.0 / coefficients[1]), float(coefficients[2])


def fit_trend(levels, values, logarithmic, tolerance=TREND_TOLERANCE):
    """(p0, p1, p2) of a quadratic in the log bias level, of the value or of its log."""
    levels = check_finite("trend levels", levels)
    values = check_finite("trend values", values)
    if logarithmic:
        if np.any(values <= 0):
            raise FitError("trend: a value that must be positive is not")
        target = np.log(values)
    else:
        target = values
    distinct = len(np.unique(np.round(levels, 3)))
    order = min(2, distinct - 1)
    coefficients = np.zeros(3)
    coefficients[:order + 1] = np.polyfit(levels, target, order)[::-1] if order > 0 else [np.mean(target)]
    model = evaluate_trend(coefficients, levels, logarithmic)
    scale = np.max(np.abs(values)) if not logarithmic else 1.0
    error = np.abs(model - values) / (np.abs(values) if logarithmic else max(scale, 1e-30))
    if np.max(error) > tolerance:
        raise FitError(f"trend: a quadratic in log bias misses a position by {100 * np.max(error):.2g} %")
    return tuple(float(value) for value in coefficients)


def evaluate_trend(coefficients, level, logarithmic):
    level = np.asarray(level, dtype=float)
    value = coefficients[0] + coefficients[1] * level + coefficients[2] * level ** 2
    return np.exp(value) if logarithmic else value


def fit_together(positions, unit, names, error, measure=np.abs, tolerance=TREND_TOLERANCE):
    """{name: (p0, p1, p2)} of trends fitted at once to the response they give together.

    error(position, values) is an array that is zero where the values, in the order
    of names, give the position's own response. measure turns it into the fraction
    that tolerance bounds at every position.
    """
    levels = np.log([position.amps / unit for position in positions])
    logarithmic = [name in LOG_TRENDS for name in names]
    order = min(2, len(np.unique(np.round(levels, 3))) - 1)

    def trends(parameters):
        chunks = np.zeros((len(names), 3))
        chunks[:, :order + 1] = np.reshape(parameters, (len(names), order + 1))
        return chunks

    def residual(parameters):
        chunks = trends(parameters)
        return np.concatenate([error(position, [float(evaluate_trend(chunk, level, log)) for chunk, log in zip(chunks, logarithmic)])
                               for position, level in zip(positions, levels)])

    first = []
    for name, log in zip(names, logarithmic):
        values = check_finite(name, [getattr(position, name) for position in positions])
        if log and np.any(values <= 0):
            raise FitError(f"{name}: a value that must be positive is not")
        target = np.log(values) if log else values
        first += list(np.polyfit(levels, target, order)[::-1]) if order > 0 else [float(np.mean(target))]
    solution = least_squares(residual, first, max_nfev=4000)
    parameters = require(solution, ", ".join(names))
    worst = float(np.max(measure(residual(parameters))))
    if not worst <= tolerance:
        raise FitError(f"{', '.join(names)}: quadratics in log bias miss a position's response by {100 * worst:.2g} %")
    return {name: tuple(map(float, chunk)) for name, chunk in zip(names, trends(parameters))}


def lag_error(position, values):
    """The card's lag less the position's own over its transfer span, real and imaginary parts."""
    frequency = np.logspace(math.log10(FIT_START_HZ), math.log10(position.transfer_stop), 41)
    error = lag_response(frequency, *values) - lag_response(frequency, position.pole, position.pole_ratio)
    return np.concatenate([error.real, error.imag])


def noise_error(position, values):
    """The log of the card's output noise density over the position's own, across its noise span."""
    frequency = np.geomspace(NOISE_START_HZ, position.noise_stop, 41)
    white, flicker = values
    return np.log((white + flicker / frequency) / (position.white + position.flicker / frequency))


def drive_error(position, values, span=DRIVE_SPAN):
    """The card's drive less the position's own, for drive on inp alone and on inn alone, as a fraction of full drive."""
    x = np.linspace(-span, span, 51)
    zero = np.zeros_like(x)
    own = (position.vl, position.h2p, position.h4p, position.h2n, position.h4n, position.vos)
    return np.concatenate([drive(x, zero, *values) - drive(x, zero, *own), drive(zero, x, *values) - drive(zero, x, *own)]) / span


def compliance_error(position, values, span=DRIVE_SPAN):
    """The card's change of Gm across the output's span less the position's own, as a fraction of Gm."""
    x = np.linspace(-span, span, 11)
    first, second = values
    return (first - position.comp1) * x + (second - position.comp2) * x ** 2


# Each group is held to the tolerance of the fit whose response it follows.
JOINT_FITS = (
    (("pole", "pole_ratio"), lag_error, np.abs, TRANSFER_TOLERANCE),
    (("vl", "h2p", "h4p", "h2n", "h4n", "vos"), drive_error, np.abs, DRIVE_TOLERANCE),
    (("white", "flicker"), noise_error, lambda error: np.abs(np.expm1(error)), NOISE_TOLERANCE),
    (("comp1", "comp2"), compliance_error, np.abs, DRIVE_TOLERANCE),
)


def fit_card(positions, unit, inputs=None):
    """Model card parameters from the positions measured at one corner.

    inputs may map "inp" or "inn" to the indices of the positions at which that
    input loads the circuit, and its admittance trends are then fitted over those alone.
    """
    if len(positions) < 2:
        raise FitError("card: two bias positions or more are needed")
    levels = np.log([position.amps / unit for position in positions])
    chosen = {name: list(range(len(positions))) for name in LOG_TRENDS + PLAIN_TRENDS}
    for side, indices in (inputs or {}).items():
        if not indices or not all(0 <= index < len(positions) for index in indices):
            raise FitError(f"card: no positions, or one out of range, for the {side} input: {indices}")
        chosen.update({name: sorted(set(indices)) for name in INPUT_TRENDS[side]})
    card = {"unit": unit, "vc": COMMON_MODE}
    card["diode_i0"], card["diode_slope"], card["diode_curve"] = fit_diode(
        [position.diode_volts for position in positions], [position.amps for position in positions])
    together = [name for names, _, _, _ in JOINT_FITS for name in names]
    for name in LOG_TRENDS + PLAIN_TRENDS:
        if name in together:
            continue
        values = [getattr(positions[index], name) for index in chosen[name]]
        try:
            coefficients = fit_trend(levels[chosen[name]], values, name in LOG_TRENDS)
        except FitError as error:
            raise FitError(f"{name}: {error}; values {', '.join(f'{value:.4g}' for value in values)}") from None
        for order, value in enumerate(coefficients):
            card[f"{name}_{order}"] = value

    # Fit each group of trends to the response that it gives
    # Terms of one group trade off where they are measured least well, such as the upper
    # pole above a transfer's span and flicker noise with a corner below 0.5 Hz. Over the
    # bias of every band, the offset and the compliance also follow the bias in ways that a
    # quadratic in its log misses by up to 8 % of their largest value, while their response holds.
    for names, error, measure, tolerance in JOINT_FITS:
        for name, coefficients in fit_together(positions, unit, names, error, measure, tolerance).items():
            for order, value in enumerate(coefficients):
                card[f"{name}_{order}"] = value

    # Knees and their slopes follow powers of the bias
    knees = fit_output([(position.amps, position.output_x, position.output_current) for position in positions], unit)
    for name, coefficients in knees.items():
        card[f"{name}_0"], card[f"{name}_1"], card[f"{name}_2"] = coefficients
    card["log_min"] = float(levels.min() - 1.0)
    card["log_max"] = float(levels.max() + 1.0)
    return card


def card_value(card, name, amps):
    """A trend of the card evaluated at a bias current."""
    level = math.log(amps / card["unit"])
    level = min(max(level, card["log_min"]), card["log_max"])
    coefficients = [card[f"{name}_{order}"] for order in range(3)]
    return float(evaluate_trend(coefficients, level, name in LOG_TRENDS + KNEES))


def write_card(card, path, model="ota_fit", module="lpf_ota", title="lpf_ota model card"):
    """A SPICE file with the model card and an ota subcircuit that instances it."""
    pairs = [f"+ {name}={value!r}" for name, value in card.items()]
    lines = [f"* {title}", f".model {model} {module}", *pairs, "",
             ".subckt ota vdd vss inp inn out ib", f"n1 vdd vss inp inn out ib {model}", ".ends ota", ""]
    path.write_text("\n".join(lines))
    return path
