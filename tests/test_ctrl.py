import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "ctrl" / "vibsig_ctrl.spice"
VDD = 1.2

# two synchroniser edges, then RESET_CYCLES and READY_CYCLES
RST_EDGE = 2 + 8
READY_EDGE = 2 + 12


def crossings(time, level, rising):
    """Times at which a 0/1 sequence changes to `rising`, taken at the later sample."""
    steps = np.nonzero(np.diff(level.astype(int)) == (1 if rising else -1))[0]
    return time[steps + 1]


def expected(instant, rises, falls, asserts, releases):
    """rst, clk_en and ready at an instant, by edge counts after the last release of reset."""
    last_assert = asserts[asserts <= instant].max(initial=-np.inf)
    last_release = releases[releases <= instant].max(initial=-np.inf)
    if last_assert >= last_release:
        return 1, 0, 0
    counted = rises[(rises > last_release) & (rises <= instant)]
    rst = int(len(counted) < RST_EDGE)
    ready = int(len(counted) >= READY_EDGE)
    # the enable rises on the falling edge before the edge that releases rst
    clk_en = 0
    if len(counted) >= RST_EDGE - 1:
        clk_en = int(np.any((falls > counted[RST_EDGE - 2]) & (falls <= instant)))
    return rst, clk_en, ready


def check_sequence(time, clk, reset, outputs):
    """Compare the outputs with the intended sequence 250 ns after every clock edge and inside each reset pulse."""
    rises, falls = crossings(time, clk, True), crossings(time, clk, False)
    asserts, releases = crossings(time, reset, True), crossings(time, reset, False)
    if reset[0]:
        asserts = np.concatenate(([time[0]], asserts))
    instants = np.concatenate((rises + 250e-9, falls + 250e-9, (asserts[1:] + releases[1:]) / 2))
    instants = np.sort(instants[instants < time[-1]])
    seen = set()
    for instant in instants:
        k = np.searchsorted(time, instant, side="right") - 1
        got = tuple(int(wave[k]) for wave in outputs)
        want = expected(instant, rises, falls, asserts, releases)
        assert got == want, f"at {instant * 1e6:.3f} us: rst, clk_en, ready = {got}, expected {want}"
        seen.add(want)
    # every state of the sequence must have been visited
    assert seen == {(1, 0, 0), (1, 1, 0), (0, 1, 0), (0, 1, 1)}
    return instants, releases


def test_checker_catches_a_late_ready():
    time = np.arange(0, 20e-6, 10e-9)
    clk = ((time - 0.5e-6) % 1e-6 < 0.5e-6) & (time >= 0.5e-6)
    reset = time < 2.3e-6
    rises, falls = crossings(time, clk, True), crossings(time, clk, False)
    state = np.array([expected(t, rises, falls, np.array([0.0]), np.array([2.3e-6])) for t in time])
    check_sequence(time, clk, reset, state.T)
    late = state.copy()
    late[:, 2] = np.roll(late[:, 2], 100)
    with pytest.raises(AssertionError):
        check_sequence(time, clk, reset, late.T)
    swapped = state.copy()
    swapped[:, 1] = np.roll(swapped[:, 1], -50)
    with pytest.raises(AssertionError):
        check_sequence(time, clk, reset, swapped.T)


def test_rtl_sequence(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path / "tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "vibsig_ctrl.sv"),
         str(CASES / "ctrl_sequence_tb.sv")],
        check=True, capture_output=True, text=True, timeout=60,
    )
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60, check=True)
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) > 50, result.stdout
    for row in rows:
        assert set("".join(row[1:])) <= {"0", "1"}, f"unknown value at {row[0]} ns: {row}"
    table = np.array([[float(row[0]) * 1e-9] + [int(v) for v in row[1:]] for row in rows])
    time, clk, reset = table[:, 0], table[:, 1], table[:, 2]
    _, releases = check_sequence(time, clk, reset, (table[:, 3], table[:, 4], table[:, 5]))
    assert len(releases) == 3


def test_kit_cells_through_a_short_pulse(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make build")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    startup = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + startup)
    env = dict(os.environ, HOME=str(tmp_path), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "ctrl_pulse.sp")],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    with open(tmp_path / "ctrl.txt") as handle:
        header = handle.readline().split()
    assert header == ["time", "v(clk)", "v(reset)", "v(rst)", "v(clk_en)", "v(ready)"]
    data = np.loadtxt(tmp_path / "ctrl.txt", skiprows=1)
    logic = data[:, 1:] > VDD / 2
    instants, releases = check_sequence(data[:, 0], logic[:, 0], logic[:, 1], logic[:, 2:].T)
    assert len(releases) == 2
    levels = data[np.searchsorted(data[:, 0], instants), 3:]
    assert np.all((levels < 0.1 * VDD) | (levels > 0.9 * VDD))
