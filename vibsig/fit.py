"""Model parameters from the blocks' own decks, run at one corner through signoff's header.

Each block deck of the sign-off benches is run again here with the header and
netlist that signoff gives a command bench, so the model sees the same
corner, the same cells and the same extracted core as the rows do.  The
steering charge is taken over the mismatch samples of the dac_steer row,
whose headers are the corner's with the kit's mismatch sections and the
sample's seed.
"""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vibsig import comparator, decks, loop, noise, ota_loop, ratio, rout, startup, steer
from vibsig.decks import run_ngspice
from vibsig.model import Amplifier, Comparator, NoiseSpectrum, Parameters

BENCHES = decks.ROOT / "benches"
STEER_SAMPLES = 10
WORKERS = 4

# range of an amplifier: where its incremental gain stays within this of the gain at vcm
RANGE_DROP_DB = 20.0

_LIB = re.compile(r"^(\.lib\s+\S+\s+)(mos_\w+|res_\w+|cap_\w+|hbt_\w+)\s*$")


@dataclass
class Corner:
    """The corner that signoff sets for a command bench."""

    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if key not in os.environ]
        if missing:
            raise ValueError(f"run by signoff, which sets {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_HEADER"]),
                   Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))

    def passives(self):
        """Resistor and capacitor corners of the header, as the loop model's spread."""
        text = self.header.read_text()
        spread = {}
        for kind in ("res", "cap"):
            found = re.findall(rf"\b{kind}_(typ|wcs|bcs)(?:_mismatch)?\b", text)
            if len(set(found)) != 1:
                raise ValueError(f"{self.header}: no single {kind} corner in the header")
            spread[kind] = found[0]
        pick = {"typ": loop.TYPICAL, "wcs": loop.WORST, "bcs": loop.BEST}
        return loop.Passives(rhigh=pick[spread["res"]].rhigh, rppd=pick[spread["res"]].rppd,
                             cap=pick[spread["cap"]].cap)

    def condition(self):
        return loop.Condition(self.name, self.passives(), self.temp, self.vdd)


def mismatch_header(header_text, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    lines, changed = [], 0
    for line in header_text.splitlines():
        if line.strip().lower().startswith(".option seed"):
            continue
        match = _LIB.match(line.strip())
        if match and not match.group(2).endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed += 1
        lines.append(line)
    if changed != 5:
        raise ValueError(f"expected five model sections to switch to mismatch, found {changed}")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, replacements=()):
    """A bench deck on the given header and netlist, with the kit's standard cells."""
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    for old, new in replacements:
        if old not in body:
            raise ValueError(f"{deck} no longer contains {old!r}")
        body = body.replace(old, new)
    body = body.replace("$ROOT", str(decks.ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{decks.stdcell_include()}{body}"


def echoed(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} is not printed once in the run")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def amplifier(folder):
    """Gain at vcm and the output range where the gain stays within RANGE_DROP_DB of it."""
    sweep = ota_loop.read_sweep(folder / "ota_dc.txt")
    gain_db, _, _ = ota_loop.output_range(*sweep, min_gain_db=RANGE_DROP_DB)
    _, low, high = ota_loop.output_range(*sweep, min_gain_db=gain_db - RANGE_DROP_DB)
    return Amplifier(gain_db, low, high)


def steer_sample(corner, base, seed):
    """Signed charge per rising step of one mismatch sample."""
    folder = corner.folder / f"dac_steer_sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mismatch_header(base, seed))
    run_ngspice(folder, compose("dac_steer.sp", header, corner.netlist), "dac_steer")
    return steer.measure(str(folder))[0]


def noise_spectrum(corner):
    """Input-referred noise with the DAC switched to the input, and with it switched away."""
    densities = {}
    for state, replacements in (("on", ()), ("off", (("rbitq high bitq 1k", "rbitq 0 bitq 1k"),))):
        folder = corner.folder / f"noise_dac_{state}"
        run_ngspice(folder, compose("noise.sp", corner.header, corner.netlist, replacements), "noise")
        densities[state] = noise.read_spectrum(folder / "noise.txt")
    freq, total = densities["on"]
    freq_off, rest = densities["off"]
    if freq.shape != freq_off.shape or not np.allclose(freq, freq_off):
        raise ValueError("the two noise runs have different frequencies")
    dac = np.sqrt(np.maximum(total ** 2 - rest ** 2, 0.0))
    return NoiseSpectrum(freq, total, dac)


def comparator_figures(corner):
    folder = corner.folder / "comp_check"
    run_ngspice(folder, compose("comp_check.sp", corner.header, corner.netlist), "comp_check")
    figures = comparator.measure(startup.read_table(str(folder / "comp_check.txt")))
    if figures["wrong_decisions"]:
        raise ValueError(f"the comparator made {figures['wrong_decisions']} wrong decisions")
    tau = figures["tau_ns"] * 1e-9
    intercept = figures["t_res_100uv_ns"] * 1e-9 + tau * math.log(100e-6)
    return Comparator(offset=figures["trip_mv"] * 1e-3, tau=tau, intercept=intercept)


def output_conductance(corner):
    vcm = loop.VCM_RATIO * corner.vdd
    folder = corner.folder / "dac_rout"
    levels = "set levels = ( 0.30 0.35 0.40 0.45 0.50 0.55 0.60 )"
    run_ngspice(folder, compose("dac_rout.sp", corner.header, corner.netlist,
                                ((levels, f"set levels = ( {vcm:.4f} )"),)), "dac_rout")
    _, resistance, _, _ = rout.measure(str(folder), points=1)
    if not resistance[0] > 0:
        raise ValueError("the DAC's output resistance at vcm is not positive")
    return 1.0 / float(resistance[0])


def trimmed_ratio_error(corner):
    folder = corner.folder / "dac_trim"
    folder.mkdir(parents=True, exist_ok=True)
    bench = decks.load_bench("dac_trim")
    currents, _ = bench.search(folder, corner.vdd)
    _, error_pct = ratio.pick_code(ratio.ratios(currents))
    return error_pct / 100


def level_error(corner):
    folder = corner.folder / "int2_level"
    log = run_ngspice(folder, compose("int2_level.sp", corner.header, corner.netlist), "int2_level")
    return echoed(log, "level_swing_error_pct") / 100


def amplifier_run(corner, deck):
    folder = corner.folder / deck
    run_ngspice(folder, compose(f"{deck}.sp", corner.header, corner.netlist), deck)
    return amplifier(folder)


def fit(corner, jitter, steer_samples=STEER_SAMPLES, report=None, workers=WORKERS):
    """Parameters of the model at a corner from its block runs.

    The runs share nothing, so they go a few at a time, each ngspice on one thread in a folder
    of its own, longest first; a planted fault reruns this at three corners.
    """
    say = report or (lambda text: None)
    base = corner.header.read_text()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        samples = [pool.submit(steer_sample, corner, base, seed) for seed in range(1, steer_samples + 1)]
        decision = pool.submit(comparator_figures, corner)
        error = pool.submit(trimmed_ratio_error, corner)
        amplifiers = [pool.submit(amplifier_run, corner, deck) for deck in ("int1_loop", "int2_loop")]
        conductance = pool.submit(output_conductance, corner)
        spectrum = pool.submit(noise_spectrum, corner)
        level = pool.submit(level_error, corner)

        amplifiers = [future.result() for future in amplifiers]
        charges = np.array([future.result() for future in samples])
        decision, error, conductance = decision.result(), error.result(), conductance.result()
        spectrum, level = spectrum.result(), level.result()

    charge = float(charges[np.argmax(np.abs(charges))])
    for deck, ota in zip(("int1_loop", "int2_loop"), amplifiers):
        say(f"{deck}: gain {ota.gain_db:.1f} dB, range {ota.low:.3f} to {ota.high:.3f} V")
    say(f"dac_trim: ratio error after trim {error * 100:+.4f} %")
    say(f"dac_rout: output resistance at vcm {1e-9 / conductance:.4g} GOhm")
    say(f"dac_steer: charge per rising step {', '.join(f'{q * 1e15:+.3f}' for q in charges)} fC")
    say(f"noise: band average {noise.band_average(spectrum.freq, spectrum.total) * 1e12:.4g} pA/rtHz, "
        f"DAC share {noise.band_average(spectrum.freq, spectrum.dac) * 1e12:.4g} pA/rtHz")
    say(f"comp_check: offset {decision.offset * 1e3:+.3f} mV, tau {decision.tau * 1e9:.3g} ns, "
        f"not ready below {decision.metastable_input:.3g} V")
    say(f"int2_level: swing error {level * 100:+.3f} %")
    return Parameters(
        loop=loop.Loop().at(corner.condition()),
        ota1=amplifiers[0],
        ota2=amplifiers[1],
        ratio_error=error,
        output_conductance=conductance,
        step_charge=charge,
        comparator=decision,
        level_error=level,
        noise=spectrum,
        jitter=jitter,
    )
