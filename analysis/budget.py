# Error budget of the lpf filter

import argparse
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, stats
from scipy.integrate import solve_ivp

from analysis.response import pole_pair

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
ROOM = 27.0

# Kit numbers. The slopes and noise come from analysis/kit_devices.sp, an
# ngspice 45 operating point and .noise of the SKY130 tt models at 27 C.
PAIR_GM_PER_AMP = 4.478038e-08 / 1.999282e-09        # pfet_01v8_lvt W/L 10/8 at 2 nA
PAIR_GMB_OVER_GM = 1.276630e-08 / 4.478038e-08
MIRROR_GM_PER_AMP = 2.595576e-08 / 9.791879e-10      # nfet_01v8 W/L 10/8 at 1 nA
BRANCH_CURRENT = 2.55280e-10                          # 1:1 nfet_01v8 mirror, W/L 4/20
BRANCH_NOISE_WHITE = 1.633136e-14                     # A/rtHz at 1 kHz
BRANCH_NOISE_1HZ = 2.559259e-14                       # A/rtHz at 1 Hz

# Pelgrom constants, V um, one device (SKY130 model library, matching constants)
MATCH = {
    "pfet_01v8_lvt": 1.089e-02,
    "pfet_01v8": 5.856e-03,
    "nfet_01v8": 3.356e-03,
    "nfet_01v8_lvt": 5.456e-03,
}

# MIM density and corners (SKY130 model library, capacitor parameters)
MIM_DENSITY = 2.0e-15                 # F/um2
MIM_HIGH = 1.0 + 0.23 / 2.0
MIM_LOW = 1.0 - 0.22 / 2.0

CAPACITOR = 10e-12
WELL_CAPACITANCE = 1.92e-12           # one OTA input at one bias unit, also from kit_devices.sp
SOURCE_RESISTANCE = 100e3
TARGET_HZ = 100.0

# The OTA at the filter's bias units, from the ota_ac testbench (one unit of 0.3321 nA at 27 C,
# the run named in doc/error_budget.rst): Gm at 18, 1 and 8.5 units at tt, the phase lag at 100 Hz
# of the one-unit OTA at each corner, taken as a single pole, and the second-harmonic slope of its
# output current under a single-ended input at ss_cold (a2/a1, 1/V).
OTA_GM_NS = {18: 33.54, 1: 2.515, 8.5: 17.01}
UNIT_LAG_DEG = {"tt": 18.2, "ss_cold": 20.2, "ff_hot": 12.9, "fs_cold": 20.8, "sf_hot": 11.9}
SINGLE_ENDED_HD2_PER_V = -0.212


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def excess_noise_factor():
    """Kit white noise of a mirror branch over 2qI per device."""
    shot = 2 * 2 * CHARGE * BRANCH_CURRENT
    return BRANCH_NOISE_WHITE ** 2 / shot


def flicker_at_1hz():
    """Flicker density of one mirror branch at 1 Hz, A2/Hz."""
    return BRANCH_NOISE_1HZ ** 2 - BRANCH_NOISE_WHITE ** 2


@dataclass(frozen=True)
class Placement:
    """Bias units of G1 to G4 and the integrator node that carries G4."""
    units: tuple
    damping_node: int
    well_capacitance: float = WELL_CAPACITANCE
    gate_capacitance: float = 0.05e-12
    transconductance: tuple = None

    def weights(self):
        """Transconductances relative to one unit; the bias units unless measured ones are given."""
        return self.transconductance or self.units

    def node_capacitances(self, scale_c=1.0):
        # G3+ always loads V1, G2- and the buffer gate load V2, G4- loads its own node
        extra1 = self.well_capacitance * (2 if self.damping_node == 1 else 1)
        extra2 = self.well_capacitance * (1 if self.damping_node == 1 else 2) + self.gate_capacitance
        return CAPACITOR * scale_c + extra1, CAPACITOR * scale_c + extra2

    def unit_gm(self, f0=TARGET_HZ):
        c1, c2 = self.node_capacitances()
        g1, g2, g3, g4 = self.weights()
        return 2 * math.pi * f0 * math.sqrt(c1 * c2 / (g2 * g3))

    def gms(self, f0=TARGET_HZ):
        unit = self.unit_gm(f0)
        return [k * unit for k in self.weights()]

    def denominator(self, s, gms, scale_c=1.0):
        c1, c2 = self.node_capacitances(scale_c)
        g1, g2, g3, g4 = gms
        damping = g4 * c2 if self.damping_node == 1 else g4 * c1
        return s * s * c1 * c2 + damping * s + g2 * g3

    def lagged(self, s, gms, unit_lag_deg):
        """Each transconductance with its own pole, which rises with its bias units."""
        if unit_lag_deg is None:
            return gms
        pole = 2 * math.pi * 100.0 / math.tan(math.radians(unit_lag_deg))
        return [g / (1 + s / (pole * k)) for g, k in zip(gms, self.units)]

    def response(self, frequency, gms=None, scale_c=1.0, unit_lag_deg=None):
        gms = gms or self.gms()
        s = 2j * math.pi * np.asarray(frequency, float)
        gms = self.lagged(s, gms, unit_lag_deg)
        return gms[0] * gms[2] / self.denominator(s, gms, scale_c)

    def quality(self):
        c1, c2 = self.node_capacitances()
        g1, g2, g3, g4 = self.gms()
        w0 = math.sqrt(g2 * g3 / (c1 * c2))
        return (c1 if self.damping_node == 1 else c2) * w0 / g4


def f3db(placement, gms=None, scale_c=1.0, unit_lag_deg=None):
    frequency = np.logspace(0, 3.5, 4000)
    gms = gms or placement.gms()
    gain = np.abs(placement.response(frequency, gms, scale_c, unit_lag_deg))
    reference = gain[0]
    below = np.nonzero(gain < reference / math.sqrt(2))[0]
    if not len(below):
        raise ValueError("no -3 dB point below 3 kHz")
    k = below[0]
    x = np.log([frequency[k - 1], frequency[k]])
    y = np.log([gain[k - 1], gain[k]])
    target = math.log(reference / math.sqrt(2))
    return float(math.exp(x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def loop_q(placement, unit_lag_deg=None, gms=None, scale_c=1.0):
    """Q and natural frequency of the pole pair, read as the filter_ac testbench reads them."""
    frequency = np.logspace(math.log10(0.5), 4, 201)
    return pole_pair(frequency, placement.response(frequency, gms, scale_c, unit_lag_deg))


def v1_gain(placement, frequency, gms=None):
    """V1 over the input; with damping on V1 it reaches g1/g4 near the corner."""
    gms = gms or placement.gms()
    c1, c2 = placement.node_capacitances()
    g1, g2, g3, g4 = gms
    s = 2j * math.pi * np.asarray(frequency, float)
    if placement.damping_node == 1:
        return g1 * s * c2 / placement.denominator(s, gms)
    return g1 * (s * c2 + g4) / placement.denominator(s, gms)


def v2_slew_ms(placement, linear_range, swing=0.5):
    """Time for G3 alone to slew V2 from 0 V to vcm, as at power-up without a precharge."""
    c2 = placement.node_capacitances()[1]
    peak = placement.gms()[2] * linear_range
    return 1e3 * c2 * swing / peak


# ---- noise ----

def ota_noise_density(gm, linear_range, frequency):
    """Output current noise of one OTA, A2/Hz: four branch devices at the quiescent current.

    Branch gate area is taken to grow with the current, so flicker scales with the current."""
    quiescent = gm * linear_range / 2
    white = excess_noise_factor() * 8 * CHARGE * quiescent
    flicker = 2 * flicker_at_1hz() * (quiescent / BRANCH_CURRENT) / np.asarray(frequency, float)
    return white + flicker


def noise(placement, linear_range, low=0.5, high=250.0, points=4000):
    """Input-referred and output-over-gain noise in Vrms, 0.5 to 250 Hz."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    s = 2j * math.pi * frequency
    gms = placement.gms()
    c1, c2 = placement.node_capacitances()
    g1, g2, g3, g4 = gms
    denominator = placement.denominator(s, gms)
    to_out_from_v1 = g3 / denominator
    to_out_from_v2 = ((s * c1 + g4) if placement.damping_node == 1 else s * c1) / denominator
    on_v1 = [0, 1] + ([3] if placement.damping_node == 1 else [])
    on_v2 = [2] + ([3] if placement.damping_node == 2 else [])
    density = sum(ota_noise_density(gms[k], linear_range, frequency) for k in on_v1) * np.abs(to_out_from_v1) ** 2
    density = density + sum(ota_noise_density(gms[k], linear_range, frequency) for k in on_v2) * np.abs(to_out_from_v2) ** 2
    gain = np.abs(g1 * g3 / denominator)
    resistor = 4 * BOLTZMANN * (ROOM + KELVIN) * SOURCE_RESISTANCE
    input_density = density / gain ** 2 + resistor
    output_density = density + resistor * gain ** 2
    passband = abs(placement.response([2.0])[0])
    vn_in = math.sqrt(np.trapezoid(input_density, frequency))
    vn_out = math.sqrt(np.trapezoid(output_density, frequency)) / passband
    return vn_in, vn_out


# ---- distortion ----

def loop_harmonics(placement, linear_range, amplitude=0.1, fundamental=20.0, celsius=0.0, periods=8, samples=512,
                   single_ended_hd2=SINGLE_ENDED_HD2_PER_V):
    """Harmonics of V2 in % of the fundamental.

    Every OTA is a tanh with V_L proportional to T, and its transconductance moves
    with its input common mode, which a single-ended input shifts by half its swing.
    """
    scaled = linear_range * (celsius + KELVIN) / (ROOM + KELVIN)
    gms = placement.gms()
    c1, c2 = placement.node_capacitances()
    peak = [g * scaled for g in gms]
    common_mode_slope = 2 * single_ended_hd2

    def ota(k, plus, minus):
        return peak[k] * math.tanh((plus - minus) / scaled) * (1 + common_mode_slope * (plus + minus) / 2)

    def derivative(t, state):
        v1, v2 = state
        vin = amplitude * math.sin(2 * math.pi * fundamental * t)
        damping = ota(3, 0.0, v1) if placement.damping_node == 1 else 0.0
        into_v1 = ota(0, vin, 0.0) + ota(1, 0.0, v2) + damping
        into_v2 = ota(2, v1, 0.0) + (ota(3, 0.0, v2) if placement.damping_node == 2 else 0.0)
        return [into_v1 / c1, into_v2 / c2]

    period = 1 / fundamental
    times = np.linspace((periods - 1) * period, periods * period, samples, endpoint=False)
    result = solve_ivp(derivative, (0, periods * period), [0.0, 0.0], t_eval=times, method="LSODA", rtol=1e-10, atol=1e-13)
    if not result.success:
        raise RuntimeError(result.message)
    spectrum = np.abs(np.fft.rfft(result.y[1]))
    return {order: 100 * spectrum[order] / spectrum[1] for order in range(2, 11)}


def thd_budget(placement, linear_range, well_hd2=0.2, buffer_hd2=0.1, **kwargs):
    """THD in % at 0 C: second-order shares add, orders add in quadrature."""
    harmonics = loop_harmonics(placement, linear_range, **kwargs)
    harmonics[2] = harmonics[2] + well_hd2 + buffer_hd2
    return math.sqrt(sum(value ** 2 for value in harmonics.values())), harmonics


# ---- offset ----

def pelgrom(device, area):
    return MATCH[device] / math.sqrt(area)


@dataclass(frozen=True)
class OtaAreas:
    """Gate areas in um2, per side, as built in circuits/ota.sp."""
    pair: float = 42.5 * 7 + 2 * 35 * 11
    nmos_input: float = 512 * 3
    nmos_output: float = 4 * 256 * 3
    fold: float = 8 * 4.5 * 20 + 4 * 3
    fold_device: str = "pfet_01v8_lvt"


def ota_offset(linear_range, areas=OtaAreas()):
    """Input-referred offset sigma of one OTA in V."""
    pair = math.sqrt(2) * pelgrom("pfet_01v8_lvt", areas.pair) / PAIR_GMB_OVER_GM
    nmos = MIRROR_GM_PER_AMP * math.hypot(pelgrom("nfet_01v8", areas.nmos_input), pelgrom("nfet_01v8", areas.nmos_output))
    fold = PAIR_GM_PER_AMP * math.sqrt(2) * pelgrom(areas.fold_device, areas.fold)
    # a mirror error moves the quiescent output current, which the OTA refers back through V_L/2
    referred = linear_range / 2
    return math.sqrt(pair ** 2 + 2 * (nmos * referred) ** 2 + (fold * referred) ** 2)


@dataclass(frozen=True)
class BufferAreas:
    """Gate areas in um2 of the follower and of the mirrors that set its current, as built."""
    follower: float = 120 * 2
    sink_diode: float = 2 * 20
    sink: float = 16 * 20
    source_diode: float = 10 * 20
    source: float = 40 * 20


def follower_offset(areas=BufferAreas()):
    """Offset sigma of the follower in V: its own threshold, and the current errors of its
    sink and of the PMOS mirror that feeds the sink, each moving its gate-source voltage."""
    direct = pelgrom("nfet_01v8_lvt", areas.follower)
    sink = math.hypot(pelgrom("nfet_01v8", areas.sink_diode), pelgrom("nfet_01v8", areas.sink))
    source = math.hypot(pelgrom("pfet_01v8_lvt", areas.source_diode), pelgrom("pfet_01v8_lvt", areas.source))
    # a current error of d moves the weakly inverted follower by d over its gm/I
    shift = math.hypot(sink, PAIR_GM_PER_AMP / MIRROR_GM_PER_AMP * source)
    return math.hypot(direct, shift)


def output_offset(placement, ota_sigma, follower_sigma):
    g1, g2, g3, g4 = placement.weights()
    damping_weight = g4 / g2 if placement.damping_node == 1 else 0.0
    return math.sqrt((g1 / g2) ** 2 * ota_sigma ** 2 + ota_sigma ** 2
                     + damping_weight ** 2 * 2 * ota_sigma ** 2 + follower_sigma ** 2)


def sigma_bound(limit, samples=30, confidence=0.95):
    """Largest true sigma whose sample estimate stays under the limit at the confidence."""
    return limit / math.sqrt(stats.chi2.ppf(confidence, samples - 1) / (samples - 1))


# ---- corner frequency spread ----

# -3 dB frequency at each corner and temperature, and the Gm per unit of the one-unit OTA that
# the model bench fits at each corner's own temperature. Typed in from the run named in
# doc/error_budget.rst; a new run is typed in whenever the circuit changes.
CORNER_TEMPERATURE = {"tt": 27, "ss_cold": 0, "ff_hot": 70, "fs_cold": 0, "sf_hot": 70}
CORNER_CAPACITANCE = {"tt": 1.0, "ss_cold": MIM_HIGH, "ff_hot": MIM_LOW, "fs_cold": MIM_HIGH, "sf_hot": MIM_LOW}
F3DB_HZ = {
    "tt": {0: 90.36, 27: 100.7, 70: 111.7},
    "ss_cold": {0: 82.42, 27: 90.92, 70: 102.0},
    "ff_hot": {0: 100.5, 27: 113.1, 70: 121.5},
    "fs_cold": {0: 76.36, 27: 85.26, 70: 97.13},
    "sf_hot": {0: 112.7, 27: 124.9, 70: 129.1},
}
GM_UNIT_NS = {"tt": 2.5179, "ss_cold": 2.2726, "ff_hot": 2.8160, "fs_cold": 2.1153, "sf_hot": 2.9784}

# Threshold mismatch: sigma of f3db from make sensitivity at tt, and the budget's ceiling
F3DB_SIGMA = 0.0191
F3DB_SIGMA_CEILING = 0.033
SPREAD = 3.0                          # mismatch sigmas kept inside the window

# The model_gm row keeps the width of its first window, 1.85 to 3.0 nS, so that it never widens
GM_ROW_WIDTH = 3.0 / 1.85


def f3db_factors(table=F3DB_HZ, capacitance=CORNER_CAPACITANCE):
    """Each corner's f3db over tt at 27 C, split into MIM, process and temperature factors.

    f3db goes as 1/C, so the MIM factor is the inverse of the corner's capacitance. The
    process factor is what is left at 27 C, and each temperature is taken against 27 C.
    """
    if "tt" not in table or 27 not in table["tt"]:
        raise ValueError("the table needs tt at 27 C")
    nominal = table["tt"][27]
    factors = {}
    for corner, row in table.items():
        if corner not in capacitance or 27 not in row:
            raise ValueError(f"{corner}: no capacitance corner or no 27 C value")
        mim = 1.0 / capacitance[corner]
        factors[corner] = {"mim": mim, "process": row[27] / nominal / mim,
                           "temperature": {celsius: value / row[27] for celsius, value in row.items()}}
    return factors


def f3db_margins(table=F3DB_HZ, low_hz=70.0, high_hz=140.0):
    """(lowest, where), (highest, where) and the relative margin each leaves to its limit."""
    points = [(value, f"{corner} {celsius} C") for corner, row in table.items() for celsius, value in row.items()]
    if not points:
        raise ValueError("no f3db values")
    lowest, highest = min(points), max(points)
    return lowest, highest, lowest[0] / low_hz - 1.0, high_hz / highest[0] - 1.0


def sigma_allowed(table=F3DB_HZ, low_hz=70.0, high_hz=140.0, spread=SPREAD):
    """Largest relative sigma of f3db that keeps spread sigmas inside the window at every point."""
    _, _, low_margin, high_margin = f3db_margins(table, low_hz, high_hz)
    return min(math.log1p(low_margin), math.log1p(high_margin)) / spread


def gm_window(table=F3DB_HZ, gm_ns=GM_UNIT_NS, low_hz=70.0, high_hz=140.0):
    """Lowest and highest one-unit Gm, in nS, that keep f3db in its window at every corner.

    Each corner keeps its own f3db per nS of the one-unit OTA, measured at its own temperature,
    because f3db follows the Gm of every position together.
    """
    per_ns = {}
    for corner, gm in gm_ns.items():
        if not gm > 0:
            raise ValueError(f"{corner}: Gm must be positive")
        per_ns[corner] = table[corner][CORNER_TEMPERATURE[corner]] / gm
    return low_hz / min(per_ns.values()), high_hz / max(per_ns.values())


def row_window(admissible, width=GM_ROW_WIDTH):
    """The row's window: the given width, centred in the log on the admissible window, inside it."""
    low, high = admissible
    if not 0 < low < high or width < 1:
        raise ValueError("the admissible window must be positive and ordered, and the width at least 1")
    centre = math.sqrt(low * high)
    return max(low, centre / math.sqrt(width)), min(high, centre * math.sqrt(width))


def q_spread(placement):
    """Q of the pole pair at each corner, from the lag of that corner alone."""
    return {corner: loop_q(placement, lag)[0] for corner, lag in UNIT_LAG_DEG.items()}


# ---- power ----

def power(placement, linear_range, attenuation=8, vdd=0.9, buffer_current=32e-9, bias_current=20e-9, reference=1e-9):
    """Supply power in W: tails, output branches, bias and buffer."""
    gms = placement.gms()
    peak = [g * linear_range for g in gms]
    tails = sum(attenuation * p for p in peak)
    branches = sum(2 * p for p in peak)
    return vdd * (tails + branches + buffer_current + bias_current + reference)


PLACEMENTS = {
    "1:1:2:2, damping on V2": Placement((1, 1, 2, 2), 2),
    "8:8:1:4, damping on V1": Placement((8, 8, 1, 4), 1),
    "18:18:1:6, damping on V1": Placement((18, 18, 1, 6), 1),
    "32:32:1:8, damping on V1": Placement((32, 32, 1, 8), 1),
    "18:18:1:7, damping on V1": Placement((18, 18, 1, 7), 1),
    "18:18:1:8.5, damping on V1": Placement((18, 18, 1, 8.5), 1),
    "18:18:1:8.5 as built": Placement((18, 18, 1, 8.5), 1, transconductance=(
        18, 18, 18 * OTA_GM_NS[1] / OTA_GM_NS[18], 18 * OTA_GM_NS[8.5] / OTA_GM_NS[18])),
}

# The ideal placement, and the one built. G4 carries 2.5 units more than the ideal, because
# the lag of the one-unit G3, its higher Gm per unit and the two wells on V1 all raise Q.
CHOSEN = "18:18:1:6, damping on V1"
BUILT = "18:18:1:8.5 as built"
LINEAR_RANGE = 0.35
OFFSET_TARGET = 4.5e-3


def report(linear_range=LINEAR_RANGE):
    print(f"kit excess noise factor {excess_noise_factor():.2f}, bulk gmb/gm {PAIR_GMB_OVER_GM:.3f}")
    print(f"linear range V_L = {linear_range * 1e3:.0f} mV at 27 C (peak output current over Gm)")
    print()
    print(f"{'placement':28s} {'unit nS':>8s} {'Q':>6s} {'THD 0C %':>9s} {'HD2 %':>6s} {'HD3 %':>6s} {'in uV':>7s} {'out uV':>7s} {'P nW':>6s}")
    for name, placement in PLACEMENTS.items():
        total, harmonics = thd_budget(placement, linear_range)
        vn_in, vn_out = noise(placement, linear_range)
        print(f"{name:28s} {placement.unit_gm() * 1e9:8.3f} {placement.quality():6.3f} {total:9.3f} "
              f"{harmonics[2]:6.3f} {harmonics[3]:6.3f} {vn_in * 1e6:7.1f} {vn_out * 1e6:7.1f} {power(placement, linear_range) * 1e9:6.1f}")
    print()
    chosen = PLACEMENTS[BUILT]
    print(f"built: {BUILT}")
    for attempt in (0.30, 0.35, 0.40):
        total, harmonics = thd_budget(chosen, attempt)
        vn_in, _ = noise(chosen, attempt)
        print(f"  V_L {attempt * 1e3:.0f} mV: THD {total:.3f} % at 0 C, input noise {vn_in * 1e6:.1f} uVrms")
    sigma = ota_offset(linear_range)
    out = output_offset(chosen, sigma, follower_offset())
    print(f"  OTA offset sigma {sigma * 1e3:.2f} mV, follower {follower_offset() * 1e3:.2f} mV, output sigma {out * 1e3:.2f} mV against a target of "
          f"{OFFSET_TARGET * 1e3:.2f} mV ({sigma_bound(6e-3) * 1e3:.2f} mV keeps 30 samples under 6 mV at 95 %)")
    for corner, quality in q_spread(chosen).items():
        print(f"  Q {corner:8s} {quality:.3f} with the one-unit OTA {UNIT_LAG_DEG[corner]:.1f} deg late at 100 Hz "
              f"(bare loop {chosen.quality():.3f})")
    print()
    print(f"{'corner':8s} {'MIM':>6s} {'process':>8s} {'0 C':>6s} {'70 C':>6s}   (f3db factors over tt at 27 C)")
    for corner, factor in f3db_factors().items():
        temperature = factor["temperature"]
        print(f"{corner:8s} {factor['mim']:6.3f} {factor['process']:8.3f} {temperature[0]:6.3f} {temperature[70]:6.3f}")
    (lowest, low_at), (highest, high_at), low_margin, high_margin = f3db_margins()
    print(f"  f3db {lowest:.1f} Hz at {low_at} to {highest:.1f} Hz at {high_at}, "
          f"{100 * low_margin:.1f} % and {100 * high_margin:.1f} % inside 70 to 140 Hz")
    print(f"  mismatch sigma {100 * F3DB_SIGMA:.2f} % against {100 * sigma_allowed():.2f} % allowed "
          f"for {SPREAD:.0f} sigma at every point, and the budget's ceiling of {100 * F3DB_SIGMA_CEILING:.1f} %")
    admissible = gm_window()
    low, high = row_window(admissible)
    print(f"  one-unit Gm {admissible[0]:.2f} to {admissible[1]:.2f} nS keeps f3db within 70 to 140 Hz at every corner; "
          f"model_gm row {low:.2f} to {high:.2f} nS (measured {min(GM_UNIT_NS.values()):.2f} to {max(GM_UNIT_NS.values()):.2f} nS)")
    print(f"  power {power(chosen, linear_range) * 1e9:.0f} nW against 400 nW")
    frequency = np.logspace(0, 3, 2000)
    print(f"  V1 peaks at {np.max(np.abs(v1_gain(chosen, frequency))):.2f} times the input near the corner")
    print(f"  G3 alone slews V2 to vcm in {v2_slew_ms(chosen, linear_range):.1f} ms, so the integrators are precharged")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the lpf error budget")
    parser.add_argument("--linear-range", type=float, default=LINEAR_RANGE)
    arguments = parser.parse_args(argv)
    report(arguments.linear_range)


if __name__ == "__main__":
    main()
