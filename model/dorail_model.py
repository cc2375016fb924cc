# ==============================================================================
# dorail_model.py  distortion and noise model of the dorail filter
# ==============================================================================

import math
import sys
from dataclasses import astuple, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, read_columns   # noqa: E402

BOLTZMANN_J_PER_K  = 1.380649e-23
KELVIN_AT_0C       = 273.15

SOURCE_OHM         = 1e3       # signal source in front of R1
RAIL_MARGIN_V      = 0.1       # op-amp sweeps run RAIL_MARGIN_V to VDD - RAIL_MARGIN_V
CM_STEP_V          = 0.025
OUTPUT_MARGIN_V    = 0.05      # output sweep covers this close to either rail
OUTPUT_DRIVE_V     = 0.04      # and is driven this close, since vid and the rails take a few mV
STATIC_STEP_V      = 0.0125
GM_FREQ_HZ         = 1e6
TONE_FREQ_HZ       = 20e3
TONE_VPP           = 1.2
NETWORK_FREQ_HZ    = (1.0, 1e6)
BAND_HZ            = (1e3, 500e3)

SAMPLES_PER_PERIOD = 1024
HARMONICS          = 9
TOLERANCE_V        = 1e-11
MAX_ITERATIONS     = 100
RANGE_SLACK_V      = 1e-3

TERMS = ("charge", "loop", "offset", "output")

# The matched devices whose mismatch moves the offset over common mode. Each
# share is that device's gm over the input stage's gm times its gate-referred
# step, which the model bench takes from mismatch copies at the corner of its
# run. The pairs' gm comes from the fold currents, the mirrors' from the
# operating point of the output-side device over common mode.
MATCHED = ("pair_n", "pair_p", "mirror_bottom", "mirror_top")
MIRRORS = ("mirror_bottom", "mirror_top")
MISMATCH_COPIES = 300   # diode-connected copies of each, a sigma to about 4%


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path.name} is missing")
    try:
        return read_columns(path, columns)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def expect_rows(table, count, name):
    if len(table) != count:
        raise ModelError(f"{name} has {len(table)} rows, expected {count}, so its sweep is cut short")


def expect_span(values, low, high, name):
    if values.min() > low + RANGE_SLACK_V or values.max() < high - RANGE_SLACK_V:
        raise ModelError(f"{name} runs {values.min():.4g} to {values.max():.4g}, "
                         f"short of {low:.4g} to {high:.4g}")


def common_mode_grid_v(vdd_v):
    count = math.ceil((vdd_v - 2 * RAIL_MARGIN_V) / CM_STEP_V - 1e-6) + 1
    return np.minimum(RAIL_MARGIN_V + CM_STEP_V * np.arange(count), vdd_v - RAIL_MARGIN_V)


def ascending(vcm, *columns):
    order = np.argsort(vcm)
    vcm = vcm[order]
    if np.any(np.diff(vcm) <= 0):
        raise ModelError("a sweep repeats a point")
    return (vcm, *(column[order] for column in columns))


# ------------------------------------------------------------------------------
# Filter network
# ------------------------------------------------------------------------------

@dataclass
class Network:
    r1_ohm: float
    r2_ohm: float
    c1_f:   float
    c2_f:   float
    cx_f:   float      # R1-R2 node to vss, poly parasitics and off C1 trim units' plates
    temp_c: float
    c3_f:   float = 0.0    # inp to out, the off C2 trim units held on out

    @property
    def ra_ohm(self):
        return SOURCE_OHM + self.r1_ohm


def network_from_sweeps(driven_inp, driven_out, driven_both, temp_c):
    # inp driven with in and out held: low point for R1 R2, high point for C2 + C3
    low, high = driven_inp
    r_total = 1 / low["current"].real
    r1 = low["mid"].real * r_total
    r2 = r_total - r1
    omega = 2 * math.pi * NETWORK_FREQ_HZ[1]
    mid, current = high["mid"], high["current"]
    c2_c3 = ((current - (1 - mid) / r2) / (1j * omega)).real

    # inp and out driven together, so C3 carries nothing: C2 alone
    mid, current = driven_both[1]["mid"], driven_both[1]["current"]
    c2 = ((current - (1 - mid) / r2) / (1j * omega)).real

    # out driven with in and inp held. Node x: j w (C1 (1 - vx) - Cx vx) = vx (1/R1 + 1/R2),
    # two real equations for C1 and Cx, untouched by what loads out itself.
    mid = driven_out[1]["mid"]
    right = mid * (1 / r1 + 1 / r2) / (1j * omega)
    terms = np.array([[(1 - mid).real, -mid.real], [(1 - mid).imag, -mid.imag]])
    c1, cx = np.linalg.solve(terms, [right.real, right.imag])

    network = Network(r1, r2, c1, c2, cx, temp_c, c2_c3 - c2)
    if min(r1, r2, c1, c2) <= 0:
        raise ModelError(f"network values are not all positive: {network}")
    return network


def thermal_density_v2_per_hz(network, freq_hz):
    # Johnson noise at inp with in and out held, as the network noise deck sees it
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    z_mid = 1 / (1 / network.r1_ohm + s * (network.c1_f + network.cx_f))
    z_inp = 1 / (s * (network.c2_f + network.c3_f) + 1 / (network.r2_ohm + z_mid))
    return 4 * BOLTZMANN_J_PER_K * (network.temp_c + KELVIN_AT_0C) * z_inp.real


# ------------------------------------------------------------------------------
# Op-amp
# ------------------------------------------------------------------------------

@dataclass
class Draw:
    pair_n_v:        float = 0.0
    pair_p_v:        float = 0.0
    mirror_bottom_v: float = 0.0
    mirror_top_v:    float = 0.0
    split:           float = 0.0


NOMINAL = Draw()


class Opamp:
    def __init__(self, vcm_v, gm_n_s, gm_p_s, cin_f, miller_f, follower_v, follower_error_v,
                 output_v, output_input_v, vdd_v, mirrors=None):
        self.vdd_v, self.miller_f = vdd_v, miller_f
        vcm_v, gm_n_s, gm_p_s, cin_f = ascending(*(np.asarray(values, dtype=float)
                                                   for values in (vcm_v, gm_n_s, gm_p_s, cin_f)))
        if np.any(gm_n_s + gm_p_s <= 0):
            raise ModelError("total gm is not positive at every common mode")
        self.gm_n = PchipInterpolator(vcm_v, gm_n_s, extrapolate=False)
        self.gm_p = PchipInterpolator(vcm_v, gm_p_s, extrapolate=False)
        self.charge = PchipInterpolator(vcm_v, cin_f, extrapolate=False).antiderivative()

        follower_v, follower_error_v = ascending(np.asarray(follower_v, float), np.asarray(follower_error_v, float))
        self.follower_error = PchipInterpolator(follower_v, follower_error_v, extrapolate=False)
        self.vcm_range_v = (max(vcm_v[0], follower_v[0]), min(vcm_v[-1], follower_v[-1]))
        output_v, output_input_v = ascending(np.asarray(output_v, float), np.asarray(output_input_v, float))
        self.output_input = PchipInterpolator(output_v, output_input_v, extrapolate=False)
        self.output_range_v = (output_v[0], output_v[-1])
        slope = np.polyfit(output_v, output_input_v, 1)[0]
        if slope <= 0:
            raise ModelError(f"the open-loop input falls as the output rises ({slope:.4g} V/V), so the gain sign is wrong")
        self.dc_gain = 1 / slope

        # gm of each mirror's output-side device over common mode, name: (vcm, gm)
        self.gm_mirror = {}
        for name, (mirror_v, mirror_s) in (mirrors or {}).items():
            mirror_v, mirror_s = ascending(np.asarray(mirror_v, float), np.asarray(mirror_s, float))
            self.gm_mirror[name] = PchipInterpolator(mirror_v, mirror_s, extrapolate=False)
            self.vcm_range_v = (max(self.vcm_range_v[0], mirror_v[0]), min(self.vcm_range_v[1], mirror_v[-1]))

    # ------------------------------------------------------------------
    # Curves over common mode
    # ------------------------------------------------------------------

    def gm_n_s(self, vcm_v, draw=NOMINAL):
        return self.gm_n(vcm_v) * (1 + draw.split)

    def gm_p_s(self, vcm_v, draw=NOMINAL):
        return self.gm_p(vcm_v) * (1 - draw.split)

    def gm_s(self, vcm_v, draw=NOMINAL):
        return self.gm_n_s(vcm_v, draw) + self.gm_p_s(vcm_v, draw)

    def input_charge_c(self, vcm_v):
        return self.charge(vcm_v)

    def input_capacitance_f(self, vcm_v):
        return self.charge.derivative()(vcm_v)

    def output_stage_error_v(self, vout_v):
        # input needed for vout against the input needed at VDD/2, common mode VDD/2
        return self.output_input(vout_v) - self.output_input(self.vdd_v / 2)

    def offset_v(self, vcm_v, draw=NOMINAL):
        systematic = self.follower_error(vcm_v) - self.output_stage_error_v(vcm_v)
        # each matched device's current error, gm times its step, over the input gm
        current = self.gm_n_s(vcm_v, draw) * draw.pair_n_v + self.gm_p_s(vcm_v, draw) * draw.pair_p_v
        for name in MIRRORS:
            step = getattr(draw, f"{name}_v")
            if step:
                if name not in self.gm_mirror:
                    raise ModelError(f"a draw steps {name}, whose gm over common mode was not read")
                current = current + self.gm_mirror[name](vcm_v) * step
        return systematic + current / self.gm_s(vcm_v, draw)

    def loop_time_constant_s(self, vcm_v, draw=NOMINAL):
        return self.miller_f / self.gm_s(vcm_v, draw)

    def loop_gain_at_tone(self, vcm_v, freq_hz=TONE_FREQ_HZ):
        return 1 / np.abs(1 / self.dc_gain + 2j * math.pi * freq_hz * self.loop_time_constant_s(vcm_v))

    def loop_gain_at_tone_db(self, vcm_v, freq_hz=TONE_FREQ_HZ):
        return 20 * np.log10(self.loop_gain_at_tone(vcm_v, freq_hz))


def miller_capacitance_f(vcm_v, gm_s, loop_gain, at_v, freq_hz=TONE_FREQ_HZ):
    # T = 1 / (1/A0 + s C / gm), so C = gm Im(1/T) / omega, taken at the point nearest at_v
    vcm_v, gm_s, loop_gain = (np.asarray(values) for values in (vcm_v, gm_s, loop_gain))
    index = int(np.argmin(np.abs(vcm_v - at_v)))
    return float(gm_s[index] * (1 / loop_gain[index]).imag / (2 * math.pi * freq_hz))


# ------------------------------------------------------------------------------
# Reading a run folder
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    network:                 Network
    opamp:                   Opamp
    noise_freq_hz:           np.ndarray
    opamp_v2_per_hz:         np.ndarray
    network_noise_v2_per_hz: np.ndarray
    steps:                   object = None    # MismatchSteps, from the copies of the matched devices


def monotonic_run(direction, sign, start, name):
    found = np.flatnonzero(direction[start:] == sign)
    if not found.size:
        raise ModelError(f"{name} does not sweep up and back, so its ramp is cut short")
    first = stop = start + int(found[0])
    while stop < len(direction) and direction[stop] == sign:
        stop += 1
    return first, stop


def ramp_mean_v(drive_v, sweep_v, value_v, low_v, high_v, name):
    # The passes are told apart by the drive, a piecewise-linear source, and
    # their mean on one grid cancels the lag of each pass.
    direction = np.sign(np.diff(drive_v))
    moving = np.flatnonzero(direction)
    if not moving.size:
        raise ModelError(f"{name} holds no ramp")
    sign = direction[moving[0]]
    first = monotonic_run(direction, sign, 0, name)
    second = monotonic_run(direction, -sign, first[1], name)
    grid = np.linspace(low_v, high_v, round((high_v - low_v) / STATIC_STEP_V) + 1)
    passes = []
    for start, stop in (first, second):
        sweep, value = sweep_v[start:stop + 1], value_v[start:stop + 1]
        if sweep[-1] < sweep[0]:
            sweep, value = sweep[::-1], value[::-1]
        expect_span(sweep, low_v, high_v, f"{name} pass")
        if np.any(np.diff(sweep) <= 0):
            raise ModelError(f"{name} does not move monotonically within a pass")
        passes.append(np.interp(grid, sweep, value))
    return grid, (passes[0] + passes[1]) / 2


def read_pairs(path, count):
    # frequency, mid re im, current re im from wrdata of two complex vectors
    table = read_table(path, 6)
    expect_rows(table, count, path.name)
    return [{"freq": row[0], "mid": row[1] + 1j * row[2], "current": row[4] + 1j * row[5]} for row in table]


def read_parameters(folder, vdd_v, temp_c):
    folder = Path(folder)
    grid = common_mode_grid_v(vdd_v)

    # network
    driven_inp = read_pairs(folder / "network_inp.txt", len(NETWORK_FREQ_HZ))
    driven_out = read_pairs(folder / "network_out.txt", len(NETWORK_FREQ_HZ))
    driven_both = read_pairs(folder / "network_both.txt", len(NETWORK_FREQ_HZ))
    network = network_from_sweeps(driven_inp, driven_out, driven_both, temp_c)

    # gm and loop gain: three rows a step, from the tone to GM_FREQ_HZ
    differential = read_table(folder / "differential.txt", 9)
    expect_rows(differential, 3 * len(grid), "differential.txt")
    tone_rows, gm_rows = differential[0::3], differential[2::3]
    if not (np.allclose(tone_rows[:, 0], TONE_FREQ_HZ) and np.allclose(gm_rows[:, 0], GM_FREQ_HZ)):
        raise ModelError(f"differential.txt does not alternate {TONE_FREQ_HZ:g} Hz and {GM_FREQ_HZ:g} Hz rows")
    vcm = gm_rows[:, 1]
    if not np.allclose(np.sort(vcm), grid, atol=1e-6):
        raise ModelError("differential.txt common modes differ from the sweep's")
    gm_n, gm_p = gm_rows[:, 3], gm_rows[:, 5]
    loop_gain = tone_rows[:, 7] + 1j * tone_rows[:, 8]

    # input charge: common drive at the tone
    common = read_table(folder / "common.txt", 5)
    expect_rows(common, len(grid), "common.txt")
    if not np.allclose(common[:, 1], vcm, atol=1e-6):
        raise ModelError("common.txt common modes differ from differential.txt")
    cin = common[:, 4] / (2 * math.pi * common[:, 0])

    # static ramps, each vector after its time column
    follower = read_table(folder / "follower.txt", 4)
    follower_v, follower_error_v = ramp_mean_v(follower[:, 1], follower[:, 1], follower[:, 3],
                                               RAIL_MARGIN_V, vdd_v - RAIL_MARGIN_V, "follower.txt")
    output = read_table(folder / "output.txt", 6)
    output_v, output_input_v = ramp_mean_v(output[:, 5], output[:, 1], output[:, 3],
                                           OUTPUT_MARGIN_V, vdd_v - OUTPUT_MARGIN_V, "output.txt")

    # matched devices: the mirrors' gm over common mode, and each one's step from its copies
    devices = read_devices(folder, vdd_v)
    mirrors = {name: (devices[name][0], devices[name][2]) for name in MIRRORS}
    points = {name: copy_point(devices, name, vdd_v) for name in MATCHED}
    steps = mismatch_steps(folder, points, MISMATCH_COPIES)

    miller = miller_capacitance_f(vcm, gm_n + gm_p, loop_gain, vdd_v / 2)
    opamp = Opamp(vcm, gm_n, gm_p, cin, miller, follower_v, follower_error_v, output_v, output_input_v, vdd_v,
                  mirrors)

    # noise densities
    opamp_noise = read_table(folder / "opamp_noise.txt", 4)
    network_noise = read_table(folder / "network_noise.txt", 2)
    expect_span(np.log10(opamp_noise[:, 0]), 1, 7, "opamp_noise.txt (log10 Hz)")
    if len(network_noise) != len(opamp_noise) or not np.allclose(network_noise[:, 0], opamp_noise[:, 0]):
        raise ModelError("network_noise.txt and opamp_noise.txt are not on one frequency grid")
    return Parameters(network, opamp, opamp_noise[:, 0], opamp_noise[:, 1] ** 2, network_noise[:, 1] ** 2, steps)


# ------------------------------------------------------------------------------
# Filter solution
# ------------------------------------------------------------------------------

def output_phasor(network, s, source, error, charge_current, follower_gain, noise_x=0, noise_p=0):
    # Node x: (vs - vx)/Ra + (vp - vx)/R2 + s C1 (vo - vx) - s Cx vx + noise_x = 0
    # Node p: (vx - vp)/R2 = s C2 vp + s C3 (vp - vo) + charge_current - noise_p
    # Op-amp: vo = follower_gain (vp - error)
    ra, r2 = network.ra_ohm, network.r2_ohm
    c1, c2, c3, cx = network.c1_f, network.c2_f, network.c3_f, network.cx_f
    y_x = 1 / ra + 1 / r2 + s * (c1 + cx)
    y_p = 1 / r2 + s * c2 + s * c3 * (1 - follower_gain)
    couple = 1 / r2 + s * c1 * follower_gain
    right_x = source / ra - s * c1 * follower_gain * error + noise_x
    right_p = noise_p - charge_current - s * c3 * follower_gain * error
    vp = (y_x * right_p + right_x / r2) / (y_x * y_p - couple / r2)
    return vp, follower_gain * (vp - error)


def in_range(values, limits, name):
    low, high = limits
    if values.min() < low - RANGE_SLACK_V or values.max() > high + RANGE_SLACK_V:
        raise ModelError(f"{name} swings {values.min():.4g} to {values.max():.4g} V, "
                         f"outside its measured {low:.4g} to {high:.4g} V")
    return np.clip(values, low, high)


@dataclass
class NoiseSources:
    opamp_v:    np.ndarray    # rfft bins of each source over the record
    current_x:  np.ndarray
    current_r2: np.ndarray


def filter_output_v(parameters, amplitude_vpp, freq_hz=TONE_FREQ_HZ, periods=4, terms=TERMS, draw=NOMINAL,
                    noise=None, samples_per_period=SAMPLES_PER_PERIOD):
    network, opamp = parameters.network, parameters.opamp
    unknown = set(terms) - set(TERMS)
    if unknown:
        raise ModelError(f"unknown terms {sorted(unknown)}")
    count = periods * samples_per_period
    time_s = np.arange(count) / (samples_per_period * freq_hz)
    s = 2j * math.pi * np.fft.rfftfreq(count, time_s[1])
    source = np.fft.rfft(opamp.vdd_v / 2 + amplitude_vpp / 2 * np.sin(2 * math.pi * freq_hz * time_s))

    # linear part of the loop term at VDD/2, so the iteration only carries its change
    tau_mid = opamp.loop_time_constant_s(opamp.vdd_v / 2, draw) if "loop" in terms else 0.0
    follower_gain = 1 / (1 + s * tau_mid)

    noise_opamp = noise_x = noise_r2 = 0
    if noise is not None:
        noise_opamp, noise_x, noise_r2 = noise.opamp_v, noise.current_x - noise.current_r2, noise.current_r2

    error = np.zeros(count)
    charge_current = np.zeros_like(source)
    vout = None
    relax, last_step = 1.0, math.inf
    for _ in range(MAX_ITERATIONS):
        vp_phasor, vo_phasor = output_phasor(network, s, source, np.fft.rfft(error) - noise_opamp,
                                             charge_current, follower_gain, noise_x, noise_r2)
        vp, vo = np.fft.irfft(vp_phasor, count), np.fft.irfft(vo_phasor, count)
        if vout is not None:
            step = np.max(np.abs(vo - vout))
            if step < TOLERANCE_V * relax:
                return time_s, vo

            # A step that grows means the plain iteration overshoots, as a steep
            # input charge at 100 kHz and above can make it do, so it is damped.
            if step > last_step:
                relax /= 2
            last_step = step
        vout = vo

        vcm = in_range(vp, opamp.vcm_range_v, "op-amp input")
        target = np.zeros(count)
        if "charge" in terms:
            charge_current = charge_current + relax * (s * np.fft.rfft(opamp.input_charge_c(vcm)) - charge_current)
        if "loop" in terms:
            slope = np.fft.irfft(s * vo_phasor, count)
            target += (opamp.loop_time_constant_s(vcm, draw) - tau_mid) * slope
        if "offset" in terms:
            target += opamp.offset_v(vcm, draw)
        if "output" in terms:
            target += opamp.output_stage_error_v(in_range(vo, opamp.output_range_v, "output"))
        error = error + relax * (target - error)
    raise ModelError(f"the filter solution did not settle in {MAX_ITERATIONS} iterations")


def small_signal(parameters, freq_hz):
    # network and follower linearised at VDD/2, the input capacitance counted in C2
    network, opamp = parameters.network, parameters.opamp
    mid = opamp.vdd_v / 2
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    loaded = replace(network, c2_f=network.c2_f + float(opamp.input_capacitance_f(mid)))
    return loaded, s, 1 / (1 + s * opamp.loop_time_constant_s(mid))


def cutoff_hz(parameters):
    freq = np.geomspace(1e4, 1e7, 3001)
    network, s, follower_gain = small_signal(parameters, freq)
    _, vout = output_phasor(network, s, 1.0, 0.0, 0.0, follower_gain)
    level = 20 * np.log10(np.abs(vout))
    below = np.flatnonzero(level < -3.0103)
    if not below.size:
        raise ModelError("the filter response never falls 3 dB below 10 MHz")
    upper = below[0]
    return float(np.exp(np.interp(-3.0103, level[[upper, upper - 1]], np.log(freq[[upper, upper - 1]]))))


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def harmonics_dbc(vout_v, periods, harmonics=HARMONICS):
    # coherent FFT: whole periods, so harmonic k sits in bin k * periods
    vout_v = np.asarray(vout_v, dtype=float)
    if len(vout_v) % periods or len(vout_v) // periods <= 2 * harmonics:
        raise ModelError(f"{len(vout_v)} samples do not hold {periods} whole periods with {harmonics} harmonics")
    amplitude = np.abs(np.fft.rfft(vout_v)) * 2 / len(vout_v)
    levels = amplitude[periods * np.arange(1, harmonics + 1)]
    if levels[0] <= 0:
        raise ModelError("the fundamental is absent")
    ratio = levels[1:] / levels[0]
    with np.errstate(divide="ignore"):
        return {
            "thd_dbc":  float(10 * np.log10(np.sum(ratio ** 2))),
            "h2_dbc":   float(20 * np.log10(ratio[0])),
            "h3_dbc":   float(20 * np.log10(ratio[1])),
            "fund_vpk": float(levels[0]),
        }


def thd_dbc(parameters, amplitude_vpp=TONE_VPP, freq_hz=TONE_FREQ_HZ, terms=TERMS, draw=NOMINAL, periods=4):
    _, vout = filter_output_v(parameters, amplitude_vpp, freq_hz, periods, terms, draw)
    return harmonics_dbc(vout, periods)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# The copies of each matched device are biased as that device is at one common
# mode: the pairs at the end of the tone's range that each carries alone, the
# mirrors at VDD/2, in units of half the tone's swing from VDD/2.
COPY_POINT = {"pair_n": 1.0, "pair_p": -1.0, "mirror_bottom": 0.0, "mirror_top": 0.0}


@dataclass
class DevicePoint:
    vcm_v:     float
    current_a: float    # drain current, magnitude
    gm_s:      float
    vbs_v:     float


# in the order of Draw's fields, which each draw scales
@dataclass
class MismatchSteps:
    pair_n_v:        float    # sigma of each matched pair's gate-referred difference
    pair_p_v:        float
    mirror_bottom_v: float
    mirror_top_v:    float
    split:           float    # sigma of the N/P gm split


def read_devices(folder, vdd_v):
    # devices.txt: v(inp), then id, gm and vbs of each matched device, each vector after its time column
    path = Path(folder) / "devices.txt"
    table = read_table(path, 2 * (1 + 3 * len(MATCHED)))
    drive = table[:, 1]
    curves = {}
    for index, name in enumerate(MATCHED):
        columns = (table[:, 2 * (1 + 3 * index + k) + 1] for k in range(3))
        means = [ramp_mean_v(drive, drive, column, RAIL_MARGIN_V, vdd_v - RAIL_MARGIN_V, f"{path.name} {name}")
                 for column in columns]
        vcm = means[0][0]
        curves[name] = (vcm, np.abs(means[0][1]), means[1][1], means[2][1])
    return curves


def copy_point(curves, name, vdd_v):
    vcm, current, gm, vbs = curves[name]
    at = vdd_v / 2 + COPY_POINT[name] * TONE_VPP / 2
    point = DevicePoint(at, *(float(np.interp(at, vcm, values)) for values in (current, gm, vbs)))
    if point.current_a <= 0 or point.gm_s <= 0:
        raise ModelError(f"{name} carries no current at {at:.3g} V, so it has no step there: {point}")
    return point


def read_copies(folder, name, count):
    # copies_NAME.txt: the gate voltage of each diode-connected copy, after a scale column
    path = Path(folder) / f"copies_{name}.txt"
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    try:
        values = np.concatenate([np.array(line.split(), dtype=float)[1::2]
                                 for line in path.read_text().splitlines() if line.strip()])
    except ValueError:
        raise ModelError(f"{path.name} holds a line that is not numeric") from None
    if values.size != count or not np.all(np.isfinite(values)):
        raise ModelError(f"{path.name} holds {values.size} gate voltages, expected {count}")
    return values


def mismatch_steps(folder, points, count):
    # The difference of two copies has sqrt(2) times one copy's sigma. The
    # zener's replicas M15 and M16 are single copies of an N and a P input
    # device, so their mismatch against the pairs moves the zener voltage, and
    # the current that each pair takes, by gm/Id of the input device.
    sigmas = {name: float(np.std(read_copies(folder, name, count), ddof=1) * math.sqrt(2)) for name in MATCHED}
    n = points["pair_n"]
    split = n.gm_s / n.current_a * math.sqrt((sigmas["pair_n"] ** 2 + sigmas["pair_p"] ** 2) / 2)
    return MismatchSteps(*(sigmas[name] for name in MATCHED), split)


def mismatch_draws(steps, count, seed):
    rng = np.random.default_rng(seed)
    sigmas = np.array(astuple(steps))
    normal = rng.standard_normal((count, sigmas.size))
    return [Draw(*(float(value) for value in row * sigmas)) for row in normal]


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def opamp_density_v2_per_hz(parameters, freq_hz):
    log_freq = np.log(np.clip(freq_hz, parameters.noise_freq_hz[0], parameters.noise_freq_hz[-1]))
    return np.exp(np.interp(log_freq, np.log(parameters.noise_freq_hz), np.log(parameters.opamp_v2_per_hz)))


def noise_transfers(parameters, freq_hz):
    network, s, follower_gain = small_signal(parameters, freq_hz)
    _, from_opamp = output_phasor(network, s, 0.0, -1.0, 0.0, follower_gain)
    _, from_ra = output_phasor(network, s, 0.0, 0.0, 0.0, follower_gain, noise_x=1.0)
    _, from_r2 = output_phasor(network, s, 0.0, 0.0, 0.0, follower_gain, noise_x=-1.0, noise_p=1.0)
    return from_opamp, from_ra, from_r2


def output_density_v2_per_hz(parameters, freq_hz):
    network = parameters.network
    four_kt = 4 * BOLTZMANN_J_PER_K * (network.temp_c + KELVIN_AT_0C)
    from_opamp, from_ra, from_r2 = noise_transfers(parameters, freq_hz)
    return (np.abs(from_opamp) ** 2 * opamp_density_v2_per_hz(parameters, freq_hz)
            + np.abs(from_ra) ** 2 * four_kt / network.ra_ohm
            + np.abs(from_r2) ** 2 * four_kt / network.r2_ohm)


def band_noise_vrms(parameters, band_hz=BAND_HZ, points=2001):
    freq = np.geomspace(*band_hz, points)
    density = output_density_v2_per_hz(parameters, freq)
    return float(math.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(freq))))


def noise_sources(parameters, count, sample_hz, seed):
    # Each bin holds a Gaussian phasor whose mean power is the density times the bin width.
    network = parameters.network
    four_kt = 4 * BOLTZMANN_J_PER_K * (network.temp_c + KELVIN_AT_0C)
    freq = np.fft.rfftfreq(count, 1 / sample_hz)
    width = freq[1]
    rng = np.random.default_rng(seed)

    def phasors(density):
        values = count / 2 * np.sqrt(density * width) * (rng.standard_normal(freq.size)
                                                         + 1j * rng.standard_normal(freq.size))
        values[0] = 0
        return values

    return NoiseSources(phasors(opamp_density_v2_per_hz(parameters, freq)),
                        phasors(np.full(freq.size, four_kt / network.ra_ohm)),
                        phasors(np.full(freq.size, four_kt / network.r2_ohm)))


def long_record_v(parameters, periods, seed, amplitude_vpp=TONE_VPP, freq_hz=TONE_FREQ_HZ):
    count = periods * SAMPLES_PER_PERIOD
    noise = noise_sources(parameters, count, SAMPLES_PER_PERIOD * freq_hz, seed)
    _, vout = filter_output_v(parameters, amplitude_vpp, freq_hz, periods, noise=noise)
    return vout


def spectrum_dbc(vout_v, periods, freq_hz=TONE_FREQ_HZ):
    # every bin of a record of whole periods, relative to the fundamental
    amplitude = np.abs(np.fft.rfft(np.asarray(vout_v, dtype=float))) * 2 / len(vout_v)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude / amplitude[periods])
    return np.arange(amplitude.size) * freq_hz / periods, level
