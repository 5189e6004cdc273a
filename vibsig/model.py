"""Model of the modulator's errors and noise, stepped exactly between clock edges.

The loop is that of ``vibsig.loop`` with the errors of the blocks added.  With
v1 = x1 - vcm, w = x2 - vcm, A1 and A2 the amplifiers' gains, Gs the sensor's
conductance, Go the DAC's output conductance and e1 = -v1/A1, e2 = -w/A2 the
virtual grounds' offsets from vcm:

C1' dv1/dt = -(Idac bit - Iin - n - Gs vcm + (Gs + bit Go) v1/A1)
C1'        = C1 (1 + 1/A1) + Cs/A1
i20        = v1/R2 + (d - vcm)/Rd - Ic
w          = -k (Rz i20 + vc),          k = 1 / (1 + (1 + Rz Gsum)/A2)
C2 dvc/dt  = i20 + w Gsum/A2,           Gsum = 1/R2 + 1/Rd + 1/Rc

Idac is the DAC's full-scale current after trim, n the input-referred noise
current (the DAC's share only while bit is high), d the second DAC's node and
Ic = vcm/Rc the centring current.  x1 and x2 are held inside their
amplifiers' output ranges.  The comparator decides bit = 1 when
vcm - x2 exceeds its offset, and a decision slower than the half period
before the retiming edge is taken as a coin toss.  Each rising step of bit
adds the steering charge to the first integrator, and the clock's jitter
moves each DAC edge, which adds (b_old - b_new) dt to the state.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from vibsig import loop as ideal

PERIOD = ideal.PERIOD
FULL_SCALE = ideal.FULL_SCALE
SENSOR_RESISTANCE = 1e9
SENSOR_CAPACITANCE = 10e-12 + 25e-15


@dataclass(frozen=True)
class Amplifier:
    gain_db: float
    low: float
    high: float

    @property
    def gain(self):
        return 10 ** (self.gain_db / 20)


@dataclass(frozen=True)
class Comparator:
    offset: float = 0.0
    tau: float = 5e-9
    intercept: float = 0.0
    window: float = PERIOD / 2

    def resolution_time(self, overdrive):
        """t = intercept - tau ln|overdrive|, the regeneration from an input overdrive."""
        return self.intercept - self.tau * math.log(max(abs(overdrive), 1e-300))

    @property
    def metastable_input(self):
        """Overdrive below which the decision is not ready at the retiming edge."""
        return math.exp((self.intercept - self.window) / self.tau)


@dataclass(frozen=True)
class NoiseSpectrum:
    """Input-referred current noise density in A/rtHz, total and the DAC's share."""

    freq: np.ndarray
    total: np.ndarray
    dac: np.ndarray

    def shares(self, grid):
        """Densities on a frequency grid, log-interpolated, flat past the ends."""
        logf = np.log(np.clip(grid, self.freq[0], self.freq[-1]))
        rest = np.sqrt(np.maximum(self.total ** 2 - self.dac ** 2, 0.0))
        tiny = 1e-30
        interp = lambda d: np.exp(np.interp(logf, np.log(self.freq), np.log(d + tiny)))
        return interp(rest), interp(self.dac)


@dataclass(frozen=True)
class Parameters:
    """Everything the model needs at one corner; the passives are those of `loop`."""

    loop: ideal.Loop
    ota1: Amplifier
    ota2: Amplifier
    ratio_error: float = 0.0
    output_conductance: float = 0.0
    step_charge: float = 0.0
    comparator: Comparator = field(default_factory=Comparator)
    level_error: float = 0.0
    noise: NoiseSpectrum | None = None
    jitter: float = 0.0

    def quiet(self):
        """The same blocks without noise and jitter, for comparison with a noiseless transient."""
        return replace(self, noise=None, jitter=0.0)


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Stepper:
    """Exact update s <- phi s + gamma b over a half period for each bit state."""

    params: Parameters

    def __post_init__(self):
        p = self.params
        loop = p.loop
        a1, a2 = p.ota1.gain, p.ota2.gain
        self.vcm = loop.vcm
        self.c1 = loop.c1 * (1 + 1 / a1) + SENSOR_CAPACITANCE / a1
        self.swing = (loop.fb_high - loop.fb_low) * (1 + p.level_error)
        self.centring = (loop.fb_high - loop.fb_low) / (2 * loop.rd)
        rc = self.vcm / self.centring
        gsum = 1 / loop.r2 + 1 / loop.rd + 1 / rc
        self.k = 1 / (1 + (1 + loop.rz * gsum) / a2)
        self.alpha = (1 - self.k * gsum * loop.rz / a2) / loop.c2
        beta = self.k * gsum / (a2 * loop.c2)
        self.idac = FULL_SCALE * (1 + p.ratio_error)
        self.gsum, self.a2 = gsum, a2

        self.phi, self.gamma = {}, {}
        for bit in (0, 1):
            leak = (1 / SENSOR_RESISTANCE + bit * p.output_conductance) / (a1 * self.c1)
            m = np.array([[-leak, 0.0], [self.alpha / loop.r2, -beta]])
            augmented = np.zeros((4, 4))
            augmented[:2, :2] = m
            augmented[:2, 2:] = np.eye(2)
            e = _expm(augmented * PERIOD / 2)
            self.phi[bit], self.gamma[bit] = e[:2, :2], e[:2, 2:]

    def drive(self, bit):
        """Second DAC's node: the level while bit is low, vcm while it is high."""
        return self.vcm if bit else self.vcm + self.swing

    def inputs(self, bit, current):
        """b for a half period with the sensor sinking `current` (noise included)."""
        net = self.idac * bit - current - self.vcm / SENSOR_RESISTANCE
        constant = (self.drive(bit) - self.vcm) / self.params.loop.rd - self.centring
        return np.array([-net / self.c1, self.alpha * constant])

    def x2(self, state, bit):
        loop = self.params.loop
        constant = (self.drive(bit) - self.vcm) / loop.rd - self.centring
        i20 = state[0] / loop.r2 + constant
        return self.vcm - self.k * (loop.rz * i20 + state[1])

    def clip(self, state, bit):
        """Hold x1 and x2 inside their amplifiers' output ranges."""
        p = self.params
        state[0] = min(max(state[0], p.ota1.low - self.vcm), p.ota1.high - self.vcm)
        x2 = self.x2(state, bit)
        limited = min(max(x2, p.ota2.low), p.ota2.high)
        if limited != x2:
            state[1] += (x2 - limited) / self.k


def noise_sequence(spectrum, count, step, rng):
    """Two noise currents, rest and DAC share, sampled every `step`, averaged over it."""
    length = 1 << int(math.ceil(math.log2(count)))
    freq = np.fft.rfftfreq(length, step)
    rest, dac = spectrum.shares(np.maximum(freq, freq[1]))
    sequences = []
    for density in (rest, dac):
        # one-sided density S: each bin carries S df, split over its real and imaginary parts
        scale = density * np.sqrt(length / (4 * step))
        bins = scale * (rng.standard_normal(freq.size) + 1j * rng.standard_normal(freq.size))
        bins[0] = 0.0
        sequences.append(np.fft.irfft(bins, length)[:count])
    return sequences


@dataclass
class Run:
    bits: np.ndarray
    x1_range: tuple
    x2_range: tuple


def simulate(params, iin, settle=0, seed=1):
    """Step the model for len(iin) cycles from reset; iin[n] is the sensor current in cycle n."""
    stepper = Stepper(params)
    rng = np.random.default_rng(seed)
    cycles = len(iin)
    if params.noise is not None:
        rest, dac = noise_sequence(params.noise, 2 * cycles, PERIOD / 2, rng)
    else:
        rest = dac = np.zeros(2 * cycles)
    jitter = params.jitter * rng.standard_normal(cycles)
    comparator = params.comparator
    metastable = comparator.metastable_input

    state = np.zeros(2)
    bit = 0
    bits = np.zeros(cycles, dtype=np.int8)
    x1_low = x2_low = math.inf
    x1_high = x2_high = -math.inf
    for n in range(cycles):
        # rising edge: sample x2
        x2_sample = stepper.x2(state, bit)
        overdrive = (stepper.vcm - x2_sample) - comparator.offset
        new_bit = 1 if overdrive > 0 else 0
        if abs(overdrive) < metastable:
            new_bit = int(rng.integers(2))

        current = iin[n] + rest[2 * n] + bit * dac[2 * n]
        state = stepper.phi[bit] @ state + stepper.gamma[bit] @ stepper.inputs(bit, current)
        stepper.clip(state, bit)
        x1_mid, x2_mid = state[0], stepper.x2(state, bit)

        # falling edge: the retimed bit drives both DACs, early or late by the jitter
        current = iin[n] + rest[2 * n + 1] + new_bit * dac[2 * n + 1]
        before, after = stepper.inputs(bit, current), stepper.inputs(new_bit, current)
        state = state + (before - after) * jitter[n]
        if new_bit and not bit:
            state[0] -= params.step_charge / stepper.c1
        state = stepper.phi[new_bit] @ state + stepper.gamma[new_bit] @ after
        stepper.clip(state, new_bit)
        bit = new_bit
        bits[n] = bit

        if n >= settle:
            x1_low = min(x1_low, x1_mid, state[0])
            x1_high = max(x1_high, x1_mid, state[0])
            x2_now = stepper.x2(state, bit)
            x2_low = min(x2_low, x2_mid, x2_now, x2_sample)
            x2_high = max(x2_high, x2_mid, x2_now, x2_sample)
    vcm = stepper.vcm
    return Run(bits[settle:], (x1_low + vcm, x1_high + vcm), (x2_low, x2_high))


def sine_sndr(params, length=1 << 16, tone_bin=67, settle=1024, amplitude_dbfs=-6.0, seed=1, phase=0.0):
    """SNDR in 10 Hz to 3.9 kHz of a coherent sine, and the run."""
    iin = ideal.sine_input(length + settle, tone_bin, length, amplitude_dbfs, phase)
    run = simulate(params, iin, settle, seed)
    return ideal.sqnr_db(run.bits, tone_bin), run


def density(params, level, cycles=256, settle=0, seed=1):
    """Ones density over `cycles` counted cycles of a constant input after `settle` cycles."""
    run = simulate(params, np.full(cycles + settle, level * FULL_SCALE), settle, seed)
    return float(run.bits.mean()), run


def phase_spread(params, phases=24, **sine):
    """SNDR over sines of equal frequency and evenly spaced phases: power mean, least and greatest.

    A short noiseless run's in-band error depends on the loop's exact path, so one run scatters
    by several decibels; the power mean over the phases is the figure to compare.
    """
    values = np.array([sine_sndr(params, phase=2 * math.pi * k / phases, **sine)[0] for k in range(phases)])
    mean = -10 * math.log10(np.mean(10 ** (-values / 10)))
    return mean, float(values.min()), float(values.max())
