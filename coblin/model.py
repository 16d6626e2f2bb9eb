"""Behavioural model of the front end"""

import dataclasses
import math

import numpy as np
from scipy.signal import windows

from coblin import fit

CLOCK_HZ = fit.CLOCK_HZ
PERIOD_S = 1 / CLOCK_HZ
CARRIER_HZ = fit.CARRIER_HZ
BAND_HZ = 100e3
OSR = CLOCK_HZ / (2 * BAND_HZ)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
VCM_V = 0.45

ARRAY_UNITS = 192
FIXED_UNITS = 12
GROUP_UNITS = (5, 7, 10, 14, 20, 28, 40, 56)
MAX_CODE = 8
RANGE_DB = {True: 40.0, False: 20.0}

# The modulator samples the LNA half a clock before the edge that the bit is read against.
SAMPLE_OFFSET_CLOCKS = -0.5

# Records start at reset release on a falling zero crossing of the port, as the whole-circuit
# benches do, so the fit window opens half a carrier period later.
HALF_CARRIER_CLOCKS = CLOCK_HZ / CARRIER_HZ / 2
INITIAL_SPREAD_V = 0.1


# Block figures

@dataclasses.dataclass(frozen=True)
class Parameters:
    temp_c: float
    vdd_v: float
    ref_v: float
    unit_cap_f: float
    unit_sigma: float
    cf40_f: float
    cf20_f: float
    sum_cap_f: float
    lna_a0_db: float
    lna_gain40_db: float
    lna_gain20_db: float
    lna_bw_hz: float
    lna_hp_hz: float
    lna_noise_v: float
    cs1_f: float
    ch1_f: float
    cs2_f: float
    cdac2_f: float
    ch2_f: float
    int1_a0_db: float
    int2_a0_db: float
    int1_tau_s: float
    int2_tau_s: float
    comp_offset_v: float

    @classmethod
    def from_figures(cls, figures):
        """Parameters from a dict of block figures in SI units, each name checked."""
        names = [field.name for field in dataclasses.fields(cls)]
        if not isinstance(figures, dict):
            raise ValueError("block figures must be a dict of name to value")
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"model parameter {', '.join(missing)} missing from the block figures")
        unknown = sorted(set(figures) - set(names))
        if unknown:
            raise ValueError(f"unknown model parameter {', '.join(unknown)} in the block figures")

        values = {}
        for name in names:
            raw = figures[name]
            if isinstance(raw, bool):
                raise ValueError(f"model parameter {name} is not a number: {raw!r}")
            try:
                value = float(raw)
            except (TypeError, ValueError):
                raise ValueError(f"model parameter {name} is not a number: {raw!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"model parameter {name} is not finite: {raw!r}")
            low, high, unit = LIMITS[name]
            if not low <= value <= high:
                raise ValueError(f"model parameter {name} = {value:g} lies outside {low:g} to {high:g} {unit}")
            values[name] = value

        if values["cf20_f"] <= values["cf40_f"]:
            raise ValueError(f"model parameter cf20_f = {values['cf20_f']:g} F must exceed "
                             f"cf40_f = {values['cf40_f']:g} F")
        return cls(**values)

    def as_dict(self):
        return dataclasses.asdict(self)


# Plausible range and unit of every figure. A figure outside its range is taken as garbled, for
# example a capacitance given in pF or a gain given as a ratio instead of dB.
LIMITS = {
    "temp_c": (-60.0, 150.0, "C"),
    "vdd_v": (0.8, 2.0, "V"),
    "ref_v": (0.05, 1.5, "V"),
    "unit_cap_f": (1e-14, 1e-11, "F"),
    "unit_sigma": (0.0, 0.05, ""),
    "cf40_f": (1e-14, 1e-11, "F"),
    "cf20_f": (1e-14, 1e-10, "F"),
    "sum_cap_f": (0.0, 1e-10, "F"),
    "lna_a0_db": (20.0, 160.0, "dB"),
    "lna_gain40_db": (30.0, 50.0, "dB"),
    "lna_gain20_db": (10.0, 30.0, "dB"),
    "lna_bw_hz": (1e4, 1e9, "Hz"),
    "lna_hp_hz": (1e-3, 1e5, "Hz"),
    "lna_noise_v": (0.0, 1e-6, "V/rtHz"),
    "cs1_f": (1e-15, 1e-10, "F"),
    "ch1_f": (1e-15, 1e-10, "F"),
    "cs2_f": (1e-15, 1e-10, "F"),
    "cdac2_f": (1e-15, 1e-10, "F"),
    "ch2_f": (1e-15, 1e-10, "F"),
    "int1_a0_db": (10.0, 160.0, "dB"),
    "int2_a0_db": (10.0, 160.0, "dB"),
    "int1_tau_s": (1e-12, 1e-6, "s"),
    "int2_tau_s": (1e-12, 1e-6, "s"),
    "comp_offset_v": (-0.1, 0.1, "V"),
}


# Attenuator

def unit_count(code):
    """Units of one side on the summing node at attenuation code 0 to 8."""
    return FIXED_UNITS + sum(units for group, units in enumerate(GROUP_UNITS, 1) if line_high(group, code))


def line_high(group, code):
    """T[group] connects its group when group <= 8 - code."""
    return group <= MAX_CODE - code


def thermometer(code):
    """T[1] to T[8] of a code, as booleans."""
    return tuple(line_high(group, code) for group in range(1, MAX_CODE + 1))


def nominal_gain(code, gain_high):
    """Nominal attenuation times LNA gain, linear."""
    return 10 ** ((RANGE_DB[gain_high] - 3.0 * code) / 20)


class Attenuator:
    """The 192 units of each side, each drawn with its own relative error."""

    def __init__(self, params, rng):
        self.group = np.repeat(np.arange(MAX_CODE + 1), (FIXED_UNITS,) + GROUP_UNITS)
        self.units = {side: params.unit_cap_f * (1 + params.unit_sigma * rng.standard_normal(ARRAY_UNITS))
                      for side in ("p", "n")}

    def capacitance(self, code):
        """Mean capacitance of the two sides on the summing node."""
        connected = np.array([True] + list(thermometer(code)))[self.group]
        return 0.5 * float(self.units["p"][connected].sum() + self.units["n"][connected].sum())


# Discretisation

def lag_coefficients(tau_s, period_s=PERIOD_S):
    """First-order lag 1/(1 + s tau) with a first-order hold: y[n] = a y[n-1] + b0 x[n] + b1 x[n-1].

    The hold is exact for an input that is linear between clocks. A plain lag would add half a
    clock of delay, 0.7 deg at 60 kHz.
    """
    a = math.exp(-period_s / tau_s)
    ratio = tau_s / period_s
    return a, 1 - ratio * (1 - a), ratio * (1 - a) - a


# LNA

class Amplifier:
    """Capacitive-feedback LNA with finite loop gain, closed-loop pole, DC path and input noise."""

    def __init__(self, params, attenuator, gain_high):
        cf = params.cf40_f if gain_high else params.cf20_f

        # range capacitor idles on the summing node in the 40 dB range
        idle = params.cf20_f - params.cf40_f if gain_high else 0.0
        a0 = 10 ** (params.lna_a0_db / 20)

        # gain-bandwidth from the 40 dB range at code 0
        reference = self.feedback_factor(params, attenuator.capacitance(0), params.cf40_f,
                                         params.cf20_f - params.cf40_f)
        gain_bandwidth = params.lna_bw_hz / reference

        self.gain, self.lowpass, self.beta = [], [], []
        for code in range(MAX_CODE + 1):
            array = attenuator.capacitance(code)
            beta = self.feedback_factor(params, array, cf, idle)
            self.beta.append(beta)
            self.gain.append(array / cf / (1 + 1 / (a0 * beta)))
            self.lowpass.append(lag_coefficients(1 / (2 * math.pi * gain_bandwidth * beta)))

        # DC path across Cf, corner scaled with 1/Cf
        self.hp_hz = params.lna_hp_hz * params.cf40_f / cf
        self.highpass = lag_coefficients(1 / (2 * math.pi * self.hp_hz))
        self.code = None

    @staticmethod
    def feedback_factor(params, array, cf, idle):
        return cf / (cf + array + params.sum_cap_f + idle)

    def release(self, port, code):
        """Leave reset with Cf empty, so the output starts at zero."""
        self.code = code
        self.drift = self.gain[code] * port
        self.last_port = port
        self.ideal = 0.0
        self.output = 0.0

    def step(self, port, code):
        """Output one clock later; port includes the input noise."""
        if code != self.code:
            # Cf keeps its charge: the output carries (G_old - G_new) v_port(t0) until the DC path
            # removes it.
            self.drift += (self.gain[code] - self.gain[self.code]) * port
            self.code = code

        # DC path
        gain = self.gain[code]
        a, b0, b1 = self.highpass
        self.drift = a * self.drift + gain * (b0 * port + b1 * self.last_port)
        self.last_port = port
        ideal = gain * port - self.drift

        # closed-loop pole
        a, b0, b1 = self.lowpass[code]
        self.output = a * self.output + b0 * ideal + b1 * self.ideal
        self.ideal = ideal
        return self.output


# Modulator

def ktc_variance(capacitance_f, temp_c):
    """Sampled noise power of one capacitor, kT/C."""
    return BOLTZMANN * (temp_c + KELVIN) / capacitance_f


class Modulator:
    """Second-order CIFB loop with two delaying SC integrators and a one-bit or many-level quantiser."""

    def __init__(self, params, impairments=True, thermal=True, levels=2):
        self.ref = params.ref_v
        self.b1 = params.cs1_f / params.ch1_f
        self.c2 = params.cs2_f / params.ch2_f
        self.a2 = params.cdac2_f / params.ch2_f
        self.levels = levels

        # finite DC gain, leak and gain error of each integrator
        beta1 = params.ch1_f / (params.ch1_f + params.cs1_f)
        beta2 = params.ch2_f / (params.ch2_f + params.cs2_f + params.cdac2_f)
        self.leak1, self.gain1 = self.finite_gain(params.int1_a0_db, beta1, impairments)
        self.leak2, self.gain2 = self.finite_gain(params.int2_a0_db, beta2, impairments)

        # settling in half a clock
        self.settle1 = 1 - math.exp(-PERIOD_S / 2 / params.int1_tau_s) if impairments else 1.0
        self.settle2 = 1 - math.exp(-PERIOD_S / 2 / params.int2_tau_s) if impairments else 1.0
        self.offset = params.comp_offset_v if impairments else 0.0

        # kT/C of both phases and both sides, referred to each capacitor's own input
        self.noise1 = self.noise2 = self.noise_dac2 = 0.0
        if thermal:
            self.noise1 = math.sqrt(4 * ktc_variance(params.cs1_f, params.temp_c))
            self.noise2 = math.sqrt(4 * ktc_variance(params.cs2_f, params.temp_c))
            self.noise_dac2 = math.sqrt(4 * ktc_variance(params.cdac2_f, params.temp_c))

        # many-level quantiser with the loop's own gain 1/(b1 c2)
        if levels > 2:
            self.step_v = 2 * self.ref / (levels - 1)
            self.quantiser_gain = 1 / (self.b1 * self.c2)
        self.int1 = self.int2 = 0.0
        self.bit = 0
        self.dac = -self.ref

    @staticmethod
    def finite_gain(a0_db, beta, impairments):
        if not impairments:
            return 1.0, 1.0
        a0 = 10 ** (a0_db / 20)
        return (1 + 1 / a0) / (1 + 1 / (a0 * beta)), 1 / (1 + 1 / (a0 * beta))

    def quantise(self):
        if self.levels == 2:
            self.bit = 1 if self.int2 > self.offset else 0
            return self.ref if self.bit else -self.ref
        level = self.step_v * round(self.quantiser_gain * self.int2 / self.step_v)
        return min(self.ref, max(-self.ref, level))

    def step(self, x, noise=(0.0, 0.0, 0.0)):
        """One clock: decide from int2, then both integrators take their charge. Returns the DAC level."""
        dac = self.quantise()
        self.dac = dac
        n1, n2, n3 = noise

        # first integrator
        target = self.leak1 * self.int1 + self.gain1 * self.b1 * (x - dac + self.noise1 * n1)
        first = self.int1 + self.settle1 * (target - self.int1)

        # second integrator
        charge = self.c2 * (self.int1 + self.noise2 * n2) - self.a2 * (dac - self.noise_dac2 * n3)
        target = self.leak2 * self.int2 + self.gain2 * charge
        self.int2 += self.settle2 * (target - self.int2)
        self.int1 = first
        return dac

    def hold(self):
        """One clock of integrator reset: both outputs at zero, comparator not clocked."""
        self.int1 = self.int2 = 0.0
        return self.dac

    def run(self, inputs, rng=None):
        """DAC levels, int1 and int2 for an input record in volts."""
        inputs = np.asarray(inputs, dtype=float)
        noise = rng.standard_normal((inputs.size, 3)) if rng is not None else np.zeros((inputs.size, 3))
        output = np.empty(inputs.size)
        first = np.empty(inputs.size)
        second = np.empty(inputs.size)
        for index, value in enumerate(inputs.tolist()):
            first[index], second[index] = self.int1, self.int2
            output[index] = self.step(value, noise[index].tolist())
        return output, first, second


# Controller

@dataclasses.dataclass(frozen=True)
class Rules:
    run_clocks: int = 16
    quiet_clocks: int = 2 ** 20
    sum_clocks: int = 16
    upper: int = 10
    lower: int = 6
    apply_clocks: int = 140
    reset_clocks: int = 2
    max_code: int = MAX_CODE


class Controller:
    """Overload controller, clock by clock.

    A change decided in clock n drives T and the LNA from clock n + 1, and a step up holds int_rst
    in clocks n + 1 and n + 2.
    """

    def __init__(self, rules=Rules(), att=MAX_CODE, override=False):
        self.rules = rules
        self.pin_code = min(int(att), rules.max_code)
        self.att_sample = int(att)
        self.applied = self.pin_code if override else rules.max_code
        self.auto_code = self.applied
        self.run_length = 0
        self.last_bit = 0
        self.quiet_count = 0
        self.ovld = False
        self.history = [0] * rules.sum_clocks
        self.ones = 0
        self.positive = False
        self.wait_count = 0
        self.reset_left = 0
        self.overload = False
        self.crossing = False

    @property
    def int_rst(self):
        return self.reset_left > 0

    def clock(self, bit, att=0, override=False):
        """Take the bit of this clock and the pins; returns the code for the next clock."""
        rules = self.rules
        held = self.int_rst

        # run detector, held while the integrators are reset
        if held:
            self.overload = False
            self.run_length = 0
            self.last_bit = bit
        else:
            self.overload = bit == self.last_bit and self.run_length == rules.run_clocks - 1
            if self.overload:
                self.run_length = 0
            elif bit != self.last_bit:
                self.run_length = 1
                self.last_bit = bit
            else:
                self.run_length += 1

        # quiet count and OVLD
        quiet = self.quiet_count == rules.quiet_clocks - 1
        self.quiet_count = 0 if self.overload or quiet else self.quiet_count + 1
        if self.overload:
            self.ovld = True
        elif quiet:
            self.ovld = False

        # pin code after two equal samples
        att = int(att)
        if att == self.att_sample:
            self.pin_code = min(att, rules.max_code)
        self.att_sample = att

        # zero crossing from the last sum_clocks bits, with hysteresis
        positive = self.positive
        if self.ones >= rules.upper:
            positive = True
        elif self.ones <= rules.lower:
            positive = False
        self.crossing = positive != self.positive
        self.positive = positive
        self.ones += bit - self.history.pop(0)
        self.history.append(bit)

        # apply at a crossing or after the time-out
        requested = self.pin_code if override else self.auto_code
        pending = requested != self.applied
        apply = pending and (self.crossing or self.wait_count == rules.apply_clocks - 1)
        self.wait_count = 0 if not pending or apply else self.wait_count + 1

        # requests: one step for each burst, none while a change waits
        if override:
            self.auto_code = self.pin_code
        elif self.overload and not pending and self.auto_code < rules.max_code:
            self.auto_code += 1
        elif quiet and not pending and self.auto_code > 0:
            self.auto_code -= 1

        # integrator reset aligned with the new code
        self.reset_left = max(self.reset_left - 1, 0)
        if apply:
            if requested > self.applied:
                self.reset_left = rules.reset_clocks
            self.applied = requested
        return self.applied


# Front end

def port_voltage(amplitude, clocks, phase_deg=0.0, frequency=CARRIER_HZ):
    """Port voltage at clock times (clocks may be fractional), amplitude given per clock."""
    times = np.asarray(clocks, dtype=float) * PERIOD_S
    return np.asarray(amplitude, dtype=float) * np.sin(2 * np.pi * frequency * times + np.radians(phase_deg))


def simulate(params, amplitude, gain_high=True, att=MAX_CODE, override=False, rules=Rules(),
             phase_deg=0.0, rng=None, attenuator=None, initial=(0.0, 0.0), impairments=True,
             thermal=True):
    """Run the front end for a carrier amplitude profile given per clock (port peak volts).

    att and override may be scalars or arrays per clock. The LNA leaves reset in clock 0 and the
    integrators start from `initial`. Returns a dict of arrays per clock: times, port, lna, bits,
    code, t (T[1] to T[8] as columns), ovld, int_rst, int1, int2, crossing.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    clocks = amplitude.size
    if clocks == 0 or not np.all(np.isfinite(amplitude)):
        raise ValueError("amplitude profile is empty or holds a NaN")
    rng = rng if rng is not None else np.random.default_rng(0)
    att = np.broadcast_to(np.asarray(att, dtype=int), clocks)
    override = np.broadcast_to(np.asarray(override, dtype=bool), clocks)
    if np.any((att < 0) | (att > 15)):
        raise ValueError("ATT codes must lie within 0 to 15")

    attenuator = attenuator or Attenuator(params, rng)
    amplifier = Amplifier(params, attenuator, gain_high)
    modulator = Modulator(params, impairments=impairments, thermal=thermal)
    modulator.int1, modulator.int2 = initial
    controller = Controller(rules, att=att[0], override=bool(override[0]))

    # port at the clock edges and at the sampling instants
    index = np.arange(clocks)
    port = port_voltage(amplitude, index, phase_deg)
    sampled = port_voltage(amplitude, index + SAMPLE_OFFSET_CLOCKS, phase_deg)
    noise_density = params.lna_noise_v if thermal else 0.0
    sampled = sampled + noise_density * math.sqrt(CLOCK_HZ / 2) * rng.standard_normal(clocks)
    noise = rng.standard_normal((clocks, 3)) if thermal else np.zeros((clocks, 3))

    names = ("lna", "bits", "code", "ovld", "int_rst", "int1", "int2", "crossing")
    record = {name: np.empty(clocks) for name in names}
    code = controller.applied
    amplifier.release(float(sampled[0]), code)
    for n in range(clocks):
        record["code"][n] = code
        record["int_rst"][n] = controller.int_rst
        record["int1"][n], record["int2"][n] = modulator.int1, modulator.int2
        output = amplifier.step(float(sampled[n]), code)
        if controller.int_rst:
            modulator.hold()
        else:
            modulator.step(output, noise[n].tolist())
        bit = modulator.bit
        code = controller.clock(bit, att[n], bool(override[n]))
        record["lna"][n] = output
        record["bits"][n] = bit
        record["ovld"][n] = controller.ovld
        record["crossing"][n] = controller.crossing

    record["bits"] = record["bits"].astype(int)
    record["code"] = record["code"].astype(int)
    for name in ("ovld", "int_rst", "crossing"):
        record[name] = record[name].astype(bool)
    record["t"] = np.array([thermometer(value) for value in range(MAX_CODE + 1)])[record["code"]]
    record["times"] = index * PERIOD_S
    record["port"] = port
    return record


# Correlation against the port

def correlation_record(params, port_amp_v, code, gain_high, rng, attenuator):
    """Correlation figures of one record with random integrator states and carrier timing."""
    delay = rng.uniform(0.0, 1.0)
    clocks = int(HALF_CARRIER_CLOCKS) + fit.WINDOW_CLOCKS + 3
    phase = 180.0 - 360.0 * CARRIER_HZ * delay * PERIOD_S
    initial = tuple(rng.uniform(-INITIAL_SPREAD_V, INITIAL_SPREAD_V, 2))
    record = simulate(params, np.full(clocks, port_amp_v), gain_high=gain_high, att=code, override=True,
                      phase_deg=phase, rng=rng, attenuator=attenuator, initial=initial)

    # window of 533 clocks from the port's rising zero crossing
    times, port = record["times"], record["port"]
    start = fit.rising_zero_crossing(times, port, after=PERIOD_S)
    first = int(np.searchsorted(times, start))
    window = slice(first, first + fit.WINDOW_CLOCKS)
    return fit.correlation(record["bits"][window], port[window], times[window], nominal_gain(code, gain_high))


def mean_correlation(params, port_amp_v, code=0, gain_high=True, records=64, seed=1, attenuator=None):
    """Mean correlation figures over records with random initial states; one attenuator draw."""
    rng = np.random.default_rng(seed)
    attenuator = attenuator or Attenuator(params, rng)
    figures = [correlation_record(params, port_amp_v, code, gain_high, rng, attenuator) for _ in range(records)]
    amplitude = float(np.mean([entry["bs_amp"] for entry in figures]))
    nominal = figures[0]["nominal_amp"]
    phase = float(np.mean([entry["phase_err_deg"] for entry in figures]))
    spread = float(np.std([entry["amp_err_db"] for entry in figures]))
    return {
        "port_amp_mv": 1e3 * port_amp_v,
        "bs_amp": amplitude,
        "nominal_amp": nominal,
        "amp_err_db": 20 * math.log10(amplitude / nominal),
        "phase_err_deg": phase,
        "amp_spread_db": spread,
    }


def range_code_table(params, level=0.4, records=64, seed=1):
    """Mean amplitude and phase error for every range and code at a fixed modulator level."""
    rng = np.random.default_rng(seed)
    attenuator = Attenuator(params, rng)
    table = {}
    for gain_high in (True, False):
        for code in range(MAX_CODE + 1):
            port_amp = level * params.ref_v / nominal_gain(code, gain_high)
            table[(RANGE_DB[gain_high], code)] = mean_correlation(
                params, port_amp, code, gain_high, records, seed=rng.integers(2 ** 31), attenuator=attenuator)
    return table


def worst(values):
    """The value of largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    return max(values, key=abs)


# Spectrum

def tone_bin(clocks, frequency=CARRIER_HZ):
    """Odd FFT bin nearest to the frequency, so that the tone is coherent."""
    exact = frequency * clocks / CLOCK_HZ
    return int(2 * round((exact - 1) / 2) + 1)


def band_bins(clocks):
    return int(math.floor(BAND_HZ * clocks / CLOCK_HZ))


def tone_powers(output, signal_bin, first_bin=3, spread=3):
    """Signal and in-band noise power of a record with a coherent tone, Hann window.

    The noise runs from first_bin to 100 kHz, less the tone's own bins.
    """
    output = np.asarray(output, dtype=float)
    clocks = output.size
    window = windows.hann(clocks, sym=False)
    power = np.abs(np.fft.rfft((output - output.mean()) * window)) ** 2
    top = band_bins(clocks)
    if not (first_bin < signal_bin - spread and signal_bin + spread < top):
        raise ValueError(f"tone bin {signal_bin} lies outside the band of bins {first_bin} to {top}")
    signal = float(power[signal_bin - spread:signal_bin + spread + 1].sum())
    return signal, float(power[first_bin:top + 1].sum()) - signal


def sndr_db(output, signal_bin):
    signal, noise = tone_powers(output, signal_bin)
    return 10 * math.log10(signal / noise)


def inband_power(values):
    """Power of a record in 100 kHz (bins 1 to the band edge), Hann window.

    A rectangular window would leak the shaped noise near half the clock into the band.
    """
    values = np.asarray(values, dtype=float)
    window = windows.hann(values.size, sym=False)
    spectrum = np.fft.rfft((values - values.mean()) * window)
    inband = np.sum(np.abs(spectrum[1:band_bins(values.size) + 1]) ** 2)
    return 2 * float(inband) / (values.size * float(np.sum(window ** 2)))


def longest_run(bits):
    """Longest run of equal values."""
    bits = np.asarray(bits)
    if bits.size == 0:
        return 0
    edges = np.flatnonzero(np.diff(bits) != 0)
    bounds = np.concatenate(([-1], edges, [bits.size - 1]))
    return int(np.diff(bounds).max())


def sweep(params, levels, clocks=2 ** 16, impairments=True, thermal=True, seed=1, records=4, settle=2048):
    """SNDR, longest run and integrator peaks at each input level (fraction of full scale).

    Each level runs several records from random integrator states and adds up their signal and
    noise powers, because a one-bit loop's tones scatter one record's SNDR by about 1 dB.
    """
    rng = np.random.default_rng(seed)
    signal_bin = tone_bin(clocks)
    tone = np.sin(2 * np.pi * signal_bin * np.arange(settle + clocks) / clocks)
    kept = slice(settle, None)
    results = []
    for level in levels:
        signal = noise = 0.0
        run = 0
        first_peak = second_peak = 0.0
        for _ in range(records):
            modulator = Modulator(params, impairments=impairments, thermal=thermal)
            modulator.int1, modulator.int2 = rng.uniform(-INITIAL_SPREAD_V, INITIAL_SPREAD_V, 2)
            output, first, second = modulator.run(level * params.ref_v * tone, rng if thermal else None)
            powers = tone_powers(output[kept], signal_bin)
            signal += powers[0]
            noise += powers[1]
            run = max(run, longest_run(output[kept] > 0))
            first_peak = max(first_peak, float(np.max(np.abs(first[kept]))))
            second_peak = max(second_peak, float(np.max(np.abs(second[kept]))))
        results.append({
            "level": float(level),
            "sndr_db": 10 * math.log10(signal / noise),
            "longest_run": run,
            "int1_peak_v": first_peak,
            "int2_peak_v": second_peak,
        })
    return results


def run_onset(results, run_clocks=16):
    """Lowest level of a sweep with a run of run_clocks equal bits, or None."""
    hits = [entry["level"] for entry in results if entry["longest_run"] >= run_clocks]
    return min(hits) if hits else None


def headroom(peak_v, vdd_v):
    """Distance of one side from the nearer rail, for a differential peak around VCM."""
    return min(vdd_v - VCM_V - peak_v / 2, VCM_V - peak_v / 2)


# Recovery after a code step

def crossing_lag(record):
    """Mean lag of a code change applied at a detected crossing behind the port's crossing, in clocks."""
    port = record["port"]
    sign = port >= 0
    true = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    detected = np.flatnonzero(record["crossing"])
    if true.size < 2 or detected.size < 2:
        raise ValueError("the record holds too few zero crossings to measure the detector's lag")
    lags = []
    for clock in detected:
        before = true[true <= clock]
        if before.size:
            lags.append(clock - before[-1])

    # apply from the clock after the detection
    return float(np.mean(lags)) + 1


def step_recovery(params, gain_high, level, lag_clocks, threshold_fs=0.01):
    """DC left by a step up applied lag_clocks after the crossing, and its decay below threshold."""
    rng = np.random.default_rng(0)
    amplifier = Amplifier(params, Attenuator(dataclasses.replace(params, unit_sigma=0.0), rng), gain_high)
    ratio = amplifier.gain[1] / amplifier.gain[0]
    lag_rad = 2 * math.pi * CARRIER_HZ * lag_clocks * PERIOD_S
    dc = level * params.ref_v * math.sin(lag_rad) * (1 - ratio)
    threshold = threshold_fs * params.ref_v
    tau = 1 / (2 * math.pi * amplifier.hp_hz)
    time = tau * math.log(dc / threshold) if dc > threshold else 0.0
    return {"dc_v": dc, "recovery_s": time, "hp_hz": amplifier.hp_hz}


def stepped_run(params, profile, gain_high=True, rules=Rules(quiet_clocks=2 ** 14), seed=1):
    """Controller run over a stepped amplitude profile: list of (port peak volts, clocks)."""
    amplitude = np.concatenate([np.full(int(clocks), value) for value, clocks in profile])
    return simulate(params, amplitude, gain_high=gain_high, rules=rules, rng=np.random.default_rng(seed))


def expected_code(params, port_amp_v, gain_high, onset_fs):
    """Lowest code whose modulator level stays below the run onset."""
    for code in range(MAX_CODE + 1):
        if port_amp_v * nominal_gain(code, gain_high) / params.ref_v < onset_fs:
            return code
    return MAX_CODE
