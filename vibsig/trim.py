"""Trim of the DAC mirror ratio from the ones density of the whole modulator.

The gain is taken from the difference of the densities at two input levels,
ratio = (high - low) / (density_high - density_low), so an offset cancels.
Each density weights its bits by a triangular (sinc2) window, whose error
falls as 1/N^2 for a second-order loop, where a plain count of N bits
resolves only 1/N. The legs' weights are not exactly binary, so the code
predicted from code 16 is confirmed against its measured neighbours.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from vibsig import bitstream, decks
from vibsig.loop import FULL_SCALE, simulate
from vibsig.ratio import CODES, NOMINAL_CODE

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.0025
LEVELS = (0.25, 0.75)
CYCLES = 256
MOVES = 4


class TrimError(ValueError):
    pass


def window(cycles):
    """Triangular weights over `cycles` bits, summing to one."""
    k = np.arange(cycles)
    weights = np.minimum(k + 1, cycles - k).astype(float)
    return weights / weights.sum()


def sinc2_density(bits, cycles):
    """Ones density of the last `cycles` bits under the triangular window."""
    if cycles < 1:
        raise TrimError(f"a window of {cycles} cycles is empty")
    if isinstance(bits, (str, bytes)):
        raise TrimError("the bitstream is text, not a sequence of numbers")
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("the bitstream is not a sequence of numbers") from None
    if values.ndim != 1:
        raise TrimError(f"the bitstream has {values.ndim} dimensions, not one")
    if values.size < cycles:
        raise TrimError(f"{values.size} bits are too few for a window of {cycles} cycles")
    if not np.all((values == 0) | (values == 1)):
        bad = values[(values != 0) & (values != 1)][0]
        raise TrimError(f"the bitstream holds {bad:g}, where only 0 and 1 are bits")
    return float(np.dot(window(cycles), values[-cycles:]))


def check_levels(levels):
    if len(levels) != 2:
        raise TrimError(f"two input levels are needed, got {len(levels)}")
    low, high = (float(level) for level in levels)
    if not 0 < low < high < 1:
        raise TrimError(f"levels {low:g} and {high:g} must rise within 0 to 1 of full scale")
    return low, high


def check_density(value, where):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{where}: no density ({value!r})") from None
    if not math.isfinite(value):
        raise TrimError(f"{where}: the density is not a number ({value})")
    if not 0 <= value <= 1:
        raise TrimError(f"{where}: the density {value:g} lies outside 0 to 1")
    return value


def ratio_error(levels, densities, code=NOMINAL_CODE):
    """Mirror ratio minus one, from the densities at the low and the high level."""
    low, high = check_levels(levels)
    if len(densities) != 2:
        raise TrimError(f"code {code}: two densities are needed, got {len(densities)}")
    d_low, d_high = (check_density(value, f"code {code}, level {level:g}")
                     for value, level in zip(densities, (low, high)))
    if d_high <= d_low:
        raise TrimError(f"code {code}: the density falls from {d_low:.6f} to {d_high:.6f} "
                        f"between levels {low:g} and {high:g}")
    return (high - low) / (d_high - d_low) - 1


def predict(error, step=STEP):
    """Code that cancels `error` at code 16 if every code step were nominal."""
    code = NOMINAL_CODE + round((1 / (1 + error) - 1) / step)
    return min(max(code, 0), CODES - 1)


class Source:
    """Bitstreams of the modulator at a trim code and an input level."""

    def measure(self, code, level, cycles):
        raise NotImplementedError

    def densities(self, codes, levels, cycles):
        """{code: (density at each level)}; a simulator can run the codes side by side."""
        readings = {}
        for code in codes:
            values = []
            for level in levels:
                try:
                    values.append(sinc2_density(self.measure(code, level, cycles), cycles))
                except TrimError as error:
                    raise TrimError(f"code {code}, level {level:g}: {error}") from None
            readings[code] = tuple(values)
        return readings


class LoopSource(Source):
    """The ideal-element loop with its full-scale current scaled by the ratio at each code."""

    def __init__(self, loop, ratios, settle=30):
        self.loop = loop
        self.ratios = np.asarray(ratios, dtype=float)
        if self.ratios.shape != (CODES,):
            raise TrimError(f"{CODES} ratios are needed, got shape {self.ratios.shape}")
        self.settle = settle
        self.asked = []

    def measure(self, code, level, cycles):
        self.asked.append(code)
        loop = replace(self.loop, ifs=FULL_SCALE * self.ratios[code])
        current = np.full(self.settle + cycles, level * FULL_SCALE)
        return simulate(loop, current, self.settle).bits


class RecordSource(Source):
    """Readings that a tester wrote, a line each: code, level, then bits or a density.

    Bits are a run of 0 and 1 in time order; a density is a number with a
    decimal point or an exponent. Text after # is a comment.
    """

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise TrimError(f"{self.path}: cannot be read ({error.strerror})") from None
        self.readings = {}
        for number, line in enumerate(text.splitlines(), 1):
            fields = line.split("#", 1)[0].split()
            if fields:
                self._add(number, fields)
        if not self.readings:
            raise TrimError(f"{self.path}: holds no readings")

    def _add(self, number, fields):
        where = f"{self.path}:{number}"
        if len(fields) != 3:
            raise TrimError(f"{where}: expected a code, a level and bits or a density, "
                            f"got {len(fields)} fields")
        try:
            code = int(fields[0])
            level = float(fields[1])
        except ValueError:
            raise TrimError(f"{where}: {fields[0]!r} {fields[1]!r} is not a code and a level") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{where}: code {code} lies outside 0 to {CODES - 1}")
        if not 0 < level < 1:
            raise TrimError(f"{where}: level {level:g} lies outside 0 to 1")

        value = fields[2]
        if value.isdigit():
            if not set(value) <= {"0", "1"}:
                raise TrimError(f"{where}: bits other than 0 and 1 in {value[:24]!r}")
            reading = np.frombuffer(value.encode(), dtype=np.uint8) - ord("0")
        else:
            try:
                reading = float(value)
            except ValueError:
                raise TrimError(f"{where}: {value[:24]!r} is neither bits nor a density") from None
            check_density(reading, where)

        key = (code, round(level, 9))
        if key in self.readings:
            raise TrimError(f"{where}: a second reading at code {code}, level {level:g}")
        self.readings[key] = reading

    def _reading(self, code, level):
        key = (code, round(float(level), 9))
        if key not in self.readings:
            raise TrimError(f"{self.path}: no reading at code {code}, level {level:g}")
        return self.readings[key]

    def measure(self, code, level, cycles):
        reading = self._reading(code, level)
        if isinstance(reading, float):
            raise TrimError(f"{self.path}: code {code}, level {level:g} holds a density, not bits")
        return reading

    def densities(self, codes, levels, cycles):
        readings = {}
        for code in codes:
            values = []
            for level in levels:
                reading = self._reading(code, level)
                if isinstance(reading, float):
                    values.append(reading)
                    continue
                try:
                    values.append(sinc2_density(reading, cycles))
                except TrimError as error:
                    raise TrimError(f"{self.path}: code {code}, level {level:g}: {error}") from None
            readings[code] = tuple(values)
        return readings


class SpiceSource(Source):
    """The whole modulator in ngspice, one transient for each code stepping from low to high.

    Runs in a folder of its own for each code, at most `workers` at a time
    and each on one thread, on the kit header and the cell netlist that
    signoff writes.
    """

    PARAMS = re.compile(r"^\.param code=\S+ low=\S+ high=\S+ cycles=\S+ settle=\S+ first=\S+$", re.M)

    def __init__(self, folder, header, netlist, vdd, deck=ROOT / "benches" / "trim.sp",
                 settle=20, first_edge=30.5e-6, workers=3):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.template = Path(deck).read_text()
        self.settle = settle
        self.first_edge = first_edge
        self.workers = workers
        if len(self.PARAMS.findall(self.template)) != 1:
            raise TrimError(f"{deck}: no single .param line with the code, levels, cycles, settle and first edge")

    def deck(self, code, levels, cycles):
        low, high = levels
        title, body = self.template.split("\n", 1)
        params = (f".param code={code} low={low:.9g} high={high:.9g} cycles={cycles} "
                  f"settle={self.settle} first={self.first_edge:.9g}")
        body = self.PARAMS.sub(params, body)

        body = decks.local_cosim(body)
        includes = f".include {self.header}\n.include {self.netlist}\n{decks.stdcell_include()}"
        return f"{title} at trim code {code}\n{includes}{body}"

    def _prepare(self, folder):
        try:
            decks.link_cosim(folder)
        except ValueError as error:
            raise TrimError(str(error)) from None

        # a bare run needs the kit's start-up file for its compiled models
        kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        try:
            (folder / ".spiceinit").write_text("set num_threads=1\n" + kit.read_text())
        except OSError as error:
            raise TrimError(f"{kit}: cannot be read ({error.strerror})") from None

    def read(self, folder, cycles):
        """Bits at the low and the high level from a run's trim.txt."""
        try:
            table = bitstream.read_table(folder / "trim.txt", ["bs"])
            low = bitstream.sample_bits(table["time"], table["bs"], self.vdd, self.first_edge, cycles)
            high_edge = self.first_edge + (cycles + self.settle) * bitstream.PERIOD
            high = bitstream.sample_bits(table["time"], table["bs"], self.vdd, high_edge, cycles)
        except (OSError, ValueError) as error:
            raise TrimError(f"{folder}: {error}") from None
        return low, high

    def run(self, code, levels, cycles):
        folder = self.folder / f"code{code:02d}"
        self._prepare(folder)
        (folder / "trim.sp").write_text(self.deck(code, levels, cycles))
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, env=env,
                                capture_output=True, text=True)
        (folder / "trim.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise TrimError(f"ngspice exited with {result.returncode} at code {code}, see {folder / 'trim.log'}")
        return self.read(folder, cycles)

    def measure(self, code, level, cycles):
        return self.run(code, (level, level), cycles)[0]

    def densities(self, codes, levels, cycles):
        levels = check_levels(levels)
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            runs = dict(zip(codes, pool.map(lambda code: self.run(code, levels, cycles), codes)))
        readings = {}
        for code, bits in runs.items():
            try:
                readings[code] = tuple(sinc2_density(b, cycles) for b in bits)
            except TrimError as error:
                raise TrimError(f"code {code}: {error}") from None
        return readings


@dataclass
class Trim:
    code: int
    error: float
    predicted: int
    moves: int
    errors: dict = field(default_factory=dict)
    densities: dict = field(default_factory=dict)

    @property
    def untrimmed(self):
        return self.errors[NOMINAL_CODE]


def search(source, levels=LEVELS, cycles=CYCLES, moves=MOVES):
    """Pick the code with the least ratio error of itself and its neighbours."""
    levels = check_levels(levels)
    if cycles < 1 or moves < 0:
        raise TrimError(f"a search needs at least one cycle and no negative moves, got {cycles} and {moves}")
    errors = {}
    densities = {}

    def take(codes):
        wanted = [code for code in codes if code not in errors]
        if not wanted:
            return
        readings = source.densities(wanted, levels, cycles)
        for code in wanted:
            if code not in readings:
                raise TrimError(f"the source returned no densities at code {code}")
            densities[code] = readings[code]
            errors[code] = ratio_error(levels, readings[code], code)

    take([NOMINAL_CODE])
    predicted = predict(errors[NOMINAL_CODE])
    pick = predicted
    for move in range(moves + 1):
        around = [code for code in (pick - 1, pick, pick + 1) if 0 <= code < CODES]
        take(around)
        best = min(around, key=lambda code: (abs(errors[code]), code != pick))
        if best == pick:
            return Trim(pick, errors[pick], predicted, move, errors, densities)
        pick = best
    raise TrimError(f"no code was the least of itself and its neighbours within {moves} moves "
                    f"from code {predicted}; measured {sorted(errors)}")


def report(trim):
    print(f"code = {trim.code}")
    print(f"residual_error_pct = {100 * trim.error:.4f}")
    print(f"untrimmed_error_pct = {100 * trim.untrimmed:.4f}")
    print(f"predicted_code = {trim.predicted}")
    print(f"moves = {trim.moves}")
    for code in sorted(trim.errors):
        d_low, d_high = trim.densities[code]
        print(f"density_{code}_low = {d_low:.6f}")
        print(f"density_{code}_high = {d_high:.6f}")
        print(f"error_{code}_pct = {100 * trim.errors[code]:.4f}")

    # a pick at either end whose error asks for a code beyond it is out of the trim range, and the
    # part fails its trim
    if (trim.code == 0 and trim.error > STEP / 2) or (trim.code == CODES - 1 and trim.error < -STEP / 2):
        print(f"trim: the ratio error {100 * trim.error:.3f} % at code {trim.code} lies beyond the trim range",
              file=sys.stderr)
        return False
    return True


def spice_source(args):
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise TrimError(f"run by signoff, which sets {', '.join(missing)}")
    if args.workers < 1:
        raise TrimError(f"{args.workers} workers run nothing")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise TrimError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a voltage") from None
    try:
        return SpiceSource(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           vdd, deck=args.deck, settle=args.settle, first_edge=args.first_edge,
                           workers=args.workers)
    except OSError as error:
        raise TrimError(f"{error.filename}: cannot be read ({error.strerror})") from None


def main(argv=None):
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--levels", type=float, nargs=2, default=LEVELS, metavar=("LOW", "HIGH"),
                        help="input levels, shares of full scale")
    common.add_argument("--cycles", type=int, default=CYCLES, help="counted cycles at each level")
    common.add_argument("--moves", type=int, default=MOVES, help="most moves of the pick after the prediction")

    parser = argparse.ArgumentParser(description="trim of the DAC mirror ratio from the ones density")
    modes = parser.add_subparsers(dest="mode", required=True)
    record = modes.add_parser("record", parents=[common], help="readings that a tester wrote")
    record.add_argument("path")
    spice = modes.add_parser("spice", parents=[common], help="the whole modulator in ngspice, under signoff")
    spice.add_argument("--deck", default=str(ROOT / "benches" / "trim.sp"))
    spice.add_argument("--settle", type=int, default=20, help="cycles dropped after the step")
    spice.add_argument("--first-edge", type=float, default=30.5e-6, help="first counted rising edge, s")
    spice.add_argument("--workers", type=int, default=3, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    try:
        source = RecordSource(args.path) if args.mode == "record" else spice_source(args)
        trim = search(source, args.levels, args.cycles, args.moves)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    inside = report(trim)
    if args.mode == "spice":
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"simulated_codes = {len(trim.errors)}")
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0 if inside else 2


if __name__ == "__main__":
    sys.exit(main())
