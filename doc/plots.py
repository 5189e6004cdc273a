"""Draw the datasheet's curves into doc/ from signoff runs of the benches."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vibsig import overload, ratio, rout, wakeup  # noqa: E402
from vibsig.bitstream import read_table  # noqa: E402
from vibsig.loop import BAND  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
CORNERS = ["tt_1p20V_27C", "ss_1p08V_m20C", "ff_1p32V_85C"]
TRIM_SAMPLES = 10
WAKEUP_WINDOW = 40e-6
OVERLOAD_WINDOW = 80e-6

# one signoff sim each, in a folder of its own under the runs folder
CONFIG = "signoff/vibsig.toml"
RUNS = {
    "overload-tt": ["benches/records.toml", "overload", "--corner", "tt_1p20V_27C", "-D", "run=plots-overload"],
    "model-tt": [CONFIG, "model", "--corner", "tt_1p20V_27C"],
    "wakeup-tt": [CONFIG, "wakeup", "--corner", "tt_1p20V_27C", "--at", "level=0.125"],
    **{
        f"dac_trim-{corner[:2]}": [CONFIG, "dac_trim", "--samples", str(TRIM_SAMPLES), "--corner", corner]
        for corner in CORNERS
    },
    "dac_rout-ss-extracted": [CONFIG, "dac_rout", "--corner", "ss_1p08V_m20C", "--at", "vdd=1.08", "--at", "temp=85"],
    "dac_rout-ss-schematic": [CONFIG, "dac_rout", "--corner", "ss_1p08V_m20C", "--at", "vdd=1.08", "--at", "temp=85",
                              "--schematic"],
    "dac_rout-tt-extracted": [CONFIG, "dac_rout", "--corner", "tt_1p20V_27C", "--at", "vdd=1.2", "--at", "temp=27"],
    "dac_rout-tt-schematic": [CONFIG, "dac_rout", "--corner", "tt_1p20V_27C", "--at", "vdd=1.2", "--at", "temp=27",
                              "--schematic"],
}


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "vibsig", "layout", "rtl",
                              "signoff"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return f"{head} with local changes" if changed.strip() else head


def simulate(runs, jobs):
    """Run every bench into runs/NAME with at most `jobs` simulations at a time, each on one core."""
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "revision.txt").write_text(revision() + "\n")

    def one(name):
        command = ["signoff", "sim", *RUNS[name], "-j", "1", "--out", str(runs / name)]
        shown = [os.path.relpath(part, ROOT) if part == str(runs / name) else part for part in command]
        print(f"plots: {' '.join(shown)}", flush=True)
        with open(runs / f"{name}.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        return name, result.returncode

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        failed = [name for name, code in pool.map(one, RUNS) if code != 0]
    if failed:
        raise RuntimeError(f"signoff sim failed for {', '.join(failed)}, see their logs in {runs}")


def run_folders(runs, name, bench, pattern=None):
    """Run folders of one bench under runs/NAME, with the names matching pattern if given."""
    folders = sorted(p for p in (runs / name / "spec" / bench).glob("*") if p.is_dir())
    if pattern is not None:
        folders = [p for p in folders if re.search(pattern, p.name)]
    if not folders:
        raise ValueError(f"no {bench} run under {runs / name}")
    return folders


def only_folder(runs, name, bench):
    folders = run_folders(runs, name, bench)
    if len(folders) != 1:
        raise ValueError(f"expected one {bench} run under {runs / name}, found {len(folders)}")
    return folders[0]


def deck_line(folder, pattern):
    """A value that signoff wrote into the run's deck, or into the header of a command's decks."""
    path = folder / "run.sp"
    if not path.exists():
        path = folder / "header.spice"
    match = re.search(pattern, path.read_text(), re.MULTILINE)
    if match is None:
        raise ValueError(f"{path}: no line matches {pattern!r}")
    return float(match.group(1))


def supply(folder):
    return deck_line(folder, r"^\.param vdd=(\S+)")


def corner_words(folder):
    temp = deck_line(folder, r"^\.temp (\S+)")
    return f"{folder.name[:2]}, {supply(folder):.2f} V, {temp:.0f} C"


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, source):
    """Save with a footer naming the runs, and print the same."""
    path = Path(path).resolve()
    figure.text(0.01, 0.01, f"drawn by doc/plots.py from {source}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"{os.path.relpath(path, ROOT)}: {source} ({path.stat().st_size / 1024:.0f} kB)")


def side_legend(axis):
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))


def spectrum_figure(frequencies, power_db, band, title, path, source=None):
    """Output spectrum on a logarithmic frequency axis, with the signal band shaded.

    source names the run behind the spectrum for the footer; without it the title must name it.
    """
    figure, (axis,) = new_figure()
    frequencies = np.asarray(frequencies, dtype=float)
    power_db = np.asarray(power_db, dtype=float)
    shown = frequencies > 0
    axis.semilogx(frequencies[shown], power_db[shown], linewidth=0.6, color="C0")
    axis.axvspan(band[0], band[1], color="C2", alpha=0.15, label=f"band {band[0]:g} to {band[1]:g} Hz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    if source is None:
        figure.tight_layout()
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
    else:
        save(figure, path, source)


def rout_figure(runs, tag, path):
    figure, (axis,) = new_figure()
    # the extracted and schematic curves lie on each other at ss, so their markers differ
    cases = [("ss", "extracted", "C3", "-", "o"), ("ss", "schematic", "C3", "--", "x"),
             ("tt", "extracted", "C0", "-", "o"), ("tt", "schematic", "C0", "--", "x")]
    for corner, netlist, colour, style, marker in cases:
        folder = only_folder(runs, f"dac_rout-{corner}-{netlist}", "dac_rout")
        output, resistance, _, _ = rout.measure(folder, 7)
        axis.plot(output, resistance / 1e9, style, color=colour, marker=marker, markersize=5, mfc="none",
                  label=f"{corner_words(folder)}, {netlist}")
    axis.axhline(1.0, color="0.3", linewidth=0.8, linestyle=":", label="limit 1 GOhm")
    axis.set_yscale("log")
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("output resistance (GOhm)")
    axis.set_title("DAC output resistance at 2 uA, code 16", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, path, f"runs dac_rout-{{ss,tt}}-{{extracted,schematic}}, revision {tag}")


def wakeup_figure(runs, tag, path):
    folder = only_folder(runs, "wakeup-tt", "wakeup")
    vdd = supply(folder)
    table = read_table(folder / "wakeup.txt", ["pd", "ibias", "x1", "x2", "rst", "idac"])
    release, times = wakeup.settle_times(table, vdd, WAKEUP_WINDOW, wakeup.nominal_period(0.125))
    times["rst"] = wakeup.rst_release(table["time"], table["rst"], vdd)
    wake = max(times.values())
    time = (table["time"] - release) * 1e6
    shown = time <= 30

    figure, (logic, bias, outputs) = new_figure(3)
    logic.plot(time[shown], table["pd"][shown], color="C1", label="pd")
    logic.plot(time[shown], table["rst"][shown], color="C4", label="rst")
    logic.set_ylabel("V")
    side_legend(logic)
    bias.plot(time[shown], np.abs(table["ibias"][shown]) * 1e6, color="C2", label="bias")
    bias.set_ylabel("uA")
    side_legend(bias)
    outputs.plot(time[shown], table["x1"][shown], color="C0", linewidth=0.5, label="x1")
    outputs.plot(time[shown], table["x2"][shown], color="C3", linewidth=0.5, label="x2")
    outputs.set_ylabel("V")
    outputs.set_xlabel("time after pd falls (us)")
    side_legend(outputs)
    for axis in (logic, bias, outputs):
        axis.axvline((wake - release) * 1e6, color="0.3", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.3)
    logic.set_title(f"Wake-up at 12.5 % of full scale, {(wake - release) * 1e6:.1f} us "
                    f"(ready follows rst by 4 cycles)", fontsize=9)
    save(figure, path, f"run wakeup-tt, {corner_words(folder)}, revision {tag}")


def trim_figure(runs, tag, path):
    figure, (axis,) = new_figure()
    offsets = dict(zip(CORNERS, (-0.2, 0.0, 0.2)))
    for corner, colour in zip(CORNERS, ("C0", "C3", "C2")):
        folders = run_folders(runs, f"dac_trim-{corner[:2]}", "dac_trim", r"_sample_\d+$")
        if len(folders) != TRIM_SAMPLES:
            raise ValueError(f"expected {TRIM_SAMPLES} dac_trim samples at {corner}, found {len(folders)}")
        samples, before, after = [], [], []
        for folder in folders:
            ratios = ratio.ratios(ratio.read_currents(folder / "dac_trim.txt"))
            samples.append(int(folder.name.rsplit("_", 1)[1]))
            before.append((ratios[ratio.NOMINAL_CODE] - 1.0) * 100.0)
            after.append(ratio.pick_code(ratios)[1])
        place = np.array(samples) + offsets[corner]
        words = corner_words(folders[0])
        axis.plot(place, before, "s", mfc="none", color=colour, markersize=7, label=f"{words}, code 16")
        axis.plot(place, after, "o", color=colour, markersize=3.5, label=f"{words}, trimmed")
    axis.axhspan(-0.3, 0.3, color="0.85", zorder=0, label="trimmed limit 0.3 %")
    axis.set_xticks(range(1, TRIM_SAMPLES + 1))
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("ratio error (%)")
    axis.set_title("Mirror ratio error before and after trim", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    save(figure, path, f"runs dac_trim-{{tt,ss,ff}}, extracted core, revision {tag}")


def overload_figure(runs, tag, path):
    folder = only_folder(runs, "overload-tt", "overload")
    vdd = supply(folder)
    table = read_table(folder / "overload.txt", overload.VECTORS)
    figures = overload.recovery(table, vdd, OVERLOAD_WINDOW)
    _, back = overload.overload_interval(table["time"], table["isens"], overload.FULL_SCALE)
    time = table["time"] * 1e6

    figure, (current, pin, outputs) = new_figure(3)
    current.plot(time, table["isens"] * 1e6, color="C1", label="input")
    current.axhline(overload.FULL_SCALE * 1e6, color="0.3", linewidth=0.8, linestyle="--", label="full scale")
    current.set_ylabel("uA")
    side_legend(current)
    pin.plot(time, table["iin"], color="C2", label="iin")
    pin.set_ylabel("V")
    side_legend(pin)
    outputs.plot(time, table["x1"], color="C0", linewidth=0.5, label="x1")
    outputs.plot(time, table["x2"], color="C3", linewidth=0.5, label="x2")
    outputs.set_ylabel("V")
    outputs.set_xlabel("time (us)")
    side_legend(outputs)
    for axis in (current, pin, outputs):
        for instant in (back * 1e6, back * 1e6 + figures["t_recover_us"]):
            axis.axvline(instant, color="0.3", linewidth=0.8, linestyle=":")
        axis.grid(True, linewidth=0.3)
    current.set_title(f"Overload at 110 % of full scale, back in range {figures['t_recover_us']:.1f} us "
                      f"after the input's return", fontsize=9)
    save(figure, path, f"run overload-tt, {corner_words(folder)}, revision {tag}")


def model_figure(runs, tag, path):
    folder = only_folder(runs, "model-tt", "model")
    data = np.loadtxt(folder / "model_spectrum.txt", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise ValueError(f"{folder / 'model_spectrum.txt'}: expected columns of frequency and power")
    spectrum_figure(data[:, 0], data[:, 1], BAND,
                    "Model output spectrum, -6 dBFS sine, 65536 cycles, Blackman-Harris window", path,
                    f"run model-tt, {corner_words(folder)}, revision {tag}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "records" / "plots",
                        help="folder of the runs, one subfolder each")
    parser.add_argument("--reuse", action="store_true", help="draw from the runs already in --runs")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at a time")
    args = parser.parse_args(argv)

    try:
        if not args.reuse:
            simulate(args.runs, args.jobs)
        tag = (args.runs / "revision.txt").read_text().strip()
        if not tag:
            raise ValueError(f"{args.runs / 'revision.txt'} is empty")
        rout_figure(args.runs, tag, ROOT / "doc" / "dac_rout.png")
        wakeup_figure(args.runs, tag, ROOT / "doc" / "wakeup.png")
        trim_figure(args.runs, tag, ROOT / "doc" / "dac_trim.png")
        overload_figure(args.runs, tag, ROOT / "doc" / "overload.png")
        model_figure(args.runs, tag, ROOT / "doc" / "model_spectrum.png")
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
