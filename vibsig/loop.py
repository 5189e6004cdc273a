"""Ideal-element loop of the modulator, stepped exactly between clock edges.

x1 - vcm = -(1/C1) * integral(Idac - Iin)
i2       = (x1 - vcm)/R2 + (d - vcm)/Rd - Ic      current into OTA2's virtual ground
x2       = vcm - Rz*i2 - vc,  dvc/dt = i2/C2

The comparator samples x2 on the rising edge (t = nT) and the retimed bit
drives both DACs from nT + T/2 to (n+1)T + T/2.  Idac = Ifs*bit.  The second
DAC's node d is at the level VL while the bit is low and at vcm while it is
high, and Ic = (VL - vcm)/(2 Rd) centres x1 on vcm at half scale.  With the
swing Vd = VL - vcm the loop filter seen by the quantizer is
G [k1/(sT)^2 + k2/(sT) + k0] with

G k1 = Ifs T^2 / (C1 C2 R2)
G k2 = Ifs T Rz / (C1 R2) + Vd T / (C2 Rd)
G k0 = Vd Rz / Rd
"""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

PERIOD = 1e-6
FULL_SCALE = 2e-6
OSR = 128
BAND = (10.0, 1.0 / (2 * PERIOD * OSR))
VCM_RATIO = 0.375


@dataclass(frozen=True)
class Passives:
    """Sheet and spread of the kit's passives, relative to typical."""

    rhigh: float = 1.0
    rppd: float = 1.0
    cap: float = 1.0


TYPICAL = Passives()
BEST = Passives(rhigh=1020 / 1360, rppd=234 / 260, cap=0.9)
WORST = Passives(rhigh=1700 / 1360, rppd=286 / 260, cap=1.1)


def rhigh_tc(temp):
    dt = temp - 27.0
    return 1 - 2300e-6 * dt + 2.1e-6 * dt * dt


def rppd_tc(temp):
    dt = temp - 27.0
    return 1 + 170e-6 * dt + 0.4e-6 * dt * dt


def cmim_tc(temp):
    dt = temp - 27.0
    return 1 + 3.6e-6 * dt + 2e-9 * dt * dt


@dataclass(frozen=True)
class Condition:
    name: str
    passives: Passives
    temp: float
    vdd: float


CORNERS = (
    Condition("tt_1p20V_27C", TYPICAL, 27.0, 1.20),
    Condition("ss_1p08V_m20C", WORST, -20.0, 1.08),
    Condition("ff_1p32V_85C", BEST, 85.0, 1.32),
)


def crossings():
    """Passive crossings: rhigh and rppd each at best and worst, both temperature and supply ends."""
    cases = []
    for rhigh_name, rhigh in (("rhigh_bcs", BEST.rhigh), ("rhigh_wcs", WORST.rhigh)):
        for rppd_name, rppd in (("rppd_bcs", BEST.rppd), ("rppd_wcs", WORST.rppd)):
            for cap_name, cap in (("cap_bcs", BEST.cap), ("cap_wcs", WORST.cap)):
                for temp in (-20.0, 85.0):
                    for vdd in (1.08, 1.32):
                        name = f"{rhigh_name}_{rppd_name}_{cap_name}_{vdd:.2f}V_{temp:g}C"
                        cases.append(Condition(name, Passives(rhigh, rppd, cap), temp, vdd))
    return cases


@dataclass(frozen=True)
class Loop:
    """Loop values at typical, 27 C; `at` gives them at a condition."""

    c1: float = 16e-12
    c2: float = 10e-12
    r2: float = 312e3
    rz: float = 77e3
    rd: float = 314e3
    vdd: float = 1.2
    ifs: float = FULL_SCALE
    fb_sign: int = 1
    drive: str = "replica"
    rho: float = 0.4
    fb_low: float = 0.45
    fb_high: float = 0.63

    @property
    def vcm(self):
        return VCM_RATIO * self.vdd

    def at(self, condition):
        rhigh = condition.passives.rhigh * rhigh_tc(condition.temp)
        rppd = condition.passives.rppd * rppd_tc(condition.temp)

        vcm = VCM_RATIO * condition.vdd
        fb_low, fb_high = self.levels(vcm, condition.vdd, rppd / rhigh)
        cap = condition.passives.cap * cmim_tc(condition.temp)
        return replace(
            self,
            c1=self.c1 * cap,
            c2=self.c2 * cap,
            r2=self.r2 * rhigh,
            rz=self.rz * rppd,
            rd=self.rd * rppd,
            vdd=condition.vdd,
            fb_low=fb_low,
            fb_high=fb_high,
        )

    def levels(self, vcm, vdd, spread=1.0):
        """fb's two levels: the rails, or vcm and vcm (1 + rho) from the replica of R2.

        In the replica drive a current vcm/Rh through an rhigh replica of R2
        flows in an rppd resistor rho*Rh above it, so the swing vcm*rho follows
        rppd/rhigh and the second DAC's current follows 1/R2.  An rhigh
        resistor Rc from OTA2's virtual ground to vss draws half of that
        current, so that x1 is centred on vcm at half scale.
        """
        if self.drive == "supply":
            return 0.0, vdd
        if self.drive == "replica":
            return vcm, vcm * (1 + self.rho * spread)
        raise ValueError(f"unknown drive {self.drive}")

    def coefficients(self):
        """G k1, G k2 and G k0 in volts."""
        t = PERIOD
        gk1 = self.ifs * t * t / (self.c1 * self.c2 * self.r2)
        swing = self.fb_high - self.fb_low
        gk2 = self.ifs * t * self.rz / (self.c1 * self.r2) + swing * t / (self.c2 * self.rd)
        gk0 = swing * self.rz / self.rd
        return gk1, gk2, gk0

    @classmethod
    def from_coefficients(cls, g, k1, k2, k0, c1=16e-12, c2=10e-12, vdd=1.2, ifs=FULL_SCALE,
                          drive="supply", rho=0.6):
        """R2 from G k1, then Rz and Rd from G k2 and G k0, taking the smaller Rz."""
        fb_low, fb_high = cls(drive=drive, rho=rho).levels(VCM_RATIO * vdd, vdd)
        swing = fb_high - fb_low
        t = PERIOD
        r2 = ifs * t * t / (c1 * c2 * g * k1)
        a = ifs * t / (c1 * r2)
        b = g * k2
        c = t * g * k0 / c2
        rz = (b - math.sqrt(b * b - 4 * a * c)) / (2 * a)
        rd = swing * rz / (g * k0)
        return cls(c1=c1, c2=c2, r2=r2, rz=rz, rd=rd, vdd=vdd, ifs=ifs, drive=drive, rho=rho,
                   fb_low=fb_low, fb_high=fb_high)


@dataclass
class State:
    v1: float = 0.0
    vc: float = 0.0


def feedback(loop, bit):
    """DAC current into the first integrator and the second DAC's drive."""
    idac = loop.ifs * bit
    high = bit == 0 if loop.fb_sign > 0 else bit == 1
    fb = loop.fb_high if high else loop.fb_low
    return idac, fb


def resistor_currents(loop, v1, fb):
    """Current into OTA2's virtual ground from R2, Rd and, in the replica drive, Rc."""
    current = v1 / loop.r2 + (fb - loop.vcm) / loop.rd
    if loop.drive == "replica":
        current -= (loop.fb_high - loop.fb_low) / (2 * loop.rd)
    return current


def x2_of(loop, state, fb):
    return loop.vcm - loop.rz * resistor_currents(loop, state.v1, fb) - state.vc


def advance(loop, state, u, fb, h):
    """Exact step over h with constant net current u = Idac - Iin and drive fb.

    Returns the extremes of x2 inside the step (x1 is linear, so its
    extremes are at the ends).
    """
    i2_start = resistor_currents(loop, state.v1, fb)
    slope = -u / (loop.c1 * loop.r2)
    x2_values = [loop.vcm - loop.rz * i2_start - state.vc]

    # dx2/dt = -Rz di2/dt - i2/C2 vanishes where i2 = -Rz C2 di2/dt
    if slope != 0.0:
        t_turn = (-loop.rz * loop.c2 * slope - i2_start) / slope
        if 0.0 < t_turn < h:
            i2 = i2_start + slope * t_turn
            vc = state.vc + (i2_start * t_turn + 0.5 * slope * t_turn * t_turn) / loop.c2
            x2_values.append(loop.vcm - loop.rz * i2 - vc)

    state.vc += (i2_start * h + 0.5 * slope * h * h) / loop.c2
    state.v1 -= u * h / loop.c1
    x2_values.append(x2_of(loop, state, fb))
    return min(x2_values), max(x2_values)


@dataclass
class Run:
    bits: np.ndarray
    x1_range: tuple
    x2_range: tuple


def simulate(loop, iin, settle=0):
    """Step the loop for len(iin) cycles; iin[n] is the sensor current in cycle n.

    The first `settle` cycles are dropped from the bits and the ranges.
    """
    state = State()
    bit = 0
    half = PERIOD / 2
    bits = np.zeros(len(iin), dtype=np.int8)
    x1_low = x2_low = math.inf
    x1_high = x2_high = -math.inf
    for n, current in enumerate(iin):
        idac, fb = feedback(loop, bit)
        x2_sample = x2_of(loop, state, fb)
        low_a, high_a = advance(loop, state, idac - current, fb, half)

        # decision on the rising edge, DAC change on the falling edge
        new_bit = 1 if x2_sample < loop.vcm else 0
        v1_mid = state.v1
        idac, fb = feedback(loop, new_bit)
        low_b, high_b = advance(loop, state, idac - current, fb, half)
        bit = new_bit
        bits[n] = bit
        if n >= settle:
            vcm = loop.vcm
            x1_low = min(x1_low, state.v1 + vcm, v1_mid + vcm)
            x1_high = max(x1_high, state.v1 + vcm, v1_mid + vcm)
            x2_low = min(x2_low, low_a, low_b)
            x2_high = max(x2_high, high_a, high_b)
    return Run(bits[settle:], (x1_low, x1_high), (x2_low, x2_high))


def pulse_response(loop, cycles):
    """x2 at the sampling instants after one bit pulse, over G, as seen by the quantizer."""
    gk1, _, _ = loop.coefficients()
    responses = []
    for pulse in (True, False):
        state = State()
        samples = []
        for n in range(cycles):
            bit_before = 1 if pulse and n == 1 else 0
            bit_after = 1 if pulse and n == 0 else 0
            _, fb = feedback(loop, bit_before)
            samples.append(x2_of(loop, state, fb))
            idac, fb = feedback(loop, bit_before)
            advance(loop, state, idac, fb, PERIOD / 2)
            idac, fb = feedback(loop, bit_after)
            advance(loop, state, idac, fb, PERIOD / 2)
        responses.append(np.array(samples))
    return (responses[0] - responses[1]) / gk1


def blackman_harris(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    return (a[0] - a[1] * np.cos(2 * np.pi * k / n) + a[2] * np.cos(4 * np.pi * k / n)
            - a[3] * np.cos(6 * np.pi * k / n))


def sqnr_db(bits, tone_bin, leakage_bins=4):
    """In-band signal to noise and distortion of a bitstream with a coherent tone."""
    n = len(bits)
    spectrum = np.abs(np.fft.rfft((bits - np.mean(bits)) * blackman_harris(n))) ** 2
    bin_width = 1.0 / (n * PERIOD)
    band_first = max(1, int(math.ceil(BAND[0] / bin_width)))
    band_last = int(BAND[1] / bin_width)
    if not band_first + leakage_bins < tone_bin < band_last - leakage_bins:
        raise ValueError("tone bin is not inside the band")
    signal_bins = range(tone_bin - leakage_bins, tone_bin + leakage_bins + 1)

    # bins next to DC carry the window's leakage, so the noise there is taken as the band's mean
    counted = [k for k in range(max(band_first, leakage_bins), band_last + 1) if k not in signal_bins]
    in_band = band_last - band_first + 1 - len(signal_bins)
    signal = spectrum[list(signal_bins)].sum()
    noise = spectrum[counted].sum() * in_band / len(counted)
    return 10 * math.log10(signal / noise)


def sine_input(cycles, tone_bin, length, amplitude_dbfs=-6.0, phase=0.0):
    n = np.arange(cycles)
    amplitude = 0.5 * FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    return 0.5 * FULL_SCALE + amplitude * np.sin(2 * np.pi * tone_bin * n / length + phase)


@dataclass
class Result:
    condition: str
    sqnr_db: float
    x1_range: tuple
    x2_range: tuple
    coefficients: tuple


def evaluate(loop, condition, length=1 << 16, tone_bin=67, settle=1024, dc_cycles=4096):
    """SQNR at -6 dBFS and the x1, x2 extremes over 12.5% to 87.5% of full scale."""
    at = loop.at(condition)
    sine = simulate(at, sine_input(length + settle, tone_bin, length), settle)
    x1 = list(sine.x1_range)
    x2 = list(sine.x2_range)
    for level in (0.125, 0.875):
        run = simulate(at, np.full(dc_cycles + settle, level * FULL_SCALE), settle)
        x1 = [min(x1[0], run.x1_range[0]), max(x1[1], run.x1_range[1])]
        x2 = [min(x2[0], run.x2_range[0]), max(x2[1], run.x2_range[1])]
    gk1, gk2, gk0 = at.coefficients()
    return Result(condition.name, sqnr_db(sine.bits, tone_bin), tuple(x1), tuple(x2),
                  (gk1, gk2 / gk1, gk0 / gk1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ideal-element loop at the corners and passive crossings")
    parser.add_argument("--length", type=int, default=1 << 16, help="counted cycles of the sine run")
    parser.add_argument("--swing-margin", type=float, default=0.2,
                        help="least distance of x1 and x2 from either rail, in volts")
    parser.add_argument("--sqnr-min", type=float, default=80.0)
    args = parser.parse_args(argv)

    loop = Loop()
    failures = 0
    print(f"{'case':44s} {'G k1':>7s} {'k2/k1':>6s} {'k0/k1':>6s} {'SQNR':>6s} "
          f"{'x1 low':>7s} {'x1 high':>7s} {'x2 low':>7s} {'x2 high':>7s}")
    for condition in CORNERS + tuple(crossings()):
        result = evaluate(loop, condition, length=args.length)
        low = args.swing_margin
        high = condition.vdd - args.swing_margin
        inside = all(low <= v <= high for v in result.x1_range + result.x2_range)
        ok = result.sqnr_db >= args.sqnr_min and inside
        failures += not ok
        gk1, k2, k0 = result.coefficients
        print(f"{condition.name:44s} {gk1:7.4f} {k2:6.2f} {k0:6.2f} {result.sqnr_db:6.1f} "
              f"{result.x1_range[0]:7.3f} {result.x1_range[1]:7.3f} "
              f"{result.x2_range[0]:7.3f} {result.x2_range[1]:7.3f}{'' if ok else '  miss'}")
    print(f"cases missed = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
