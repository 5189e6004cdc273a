import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "logic_tb.sv"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("logic_flow")


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def bench_output(**changes):
    values = {
        "checks": 4102, "pulses": 102, "short_pulses": 40, "restarts_before_rst": 30,
        "restarts_before_ready": 20, "restarts_after_ready": 51, "failures": 0, "unknown_outputs": 0,
    }
    values.update(changes)
    lines = [f"{name} = {value}" for name, value in values.items()]
    lines += ["mismatch at 1250.000 ns: rst = 1, expected 0"] * min(values["failures"], 20)
    lines += ["unknown at 300.500 ns: clk_en = x"] * min(values["unknown_outputs"], 10)
    return "\n".join(lines + ["end of test"]) + "\n"


# reference model

def test_model_known_sequence(tmp_path):
    require("iverilog", "vvp")
    image = tmp_path / "model.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "logic_model_case", "-o", str(image), str(BENCH),
         str(CASES / "logic_model_case.sv")],
        check=True, capture_output=True, text=True, timeout=60,
    )
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60)
    rows = [line.split() for line in result.stdout.splitlines()]

    # release at 2.3 us, short pulses at 20.1 and 26.2 us, rising edges at k + 0.5 us
    assert rows == [
        ["0.000", "1", "0", "0"],
        ["11000.000", "1", "1", "0"],
        ["11500.000", "0", "1", "0"],
        ["15500.000", "0", "1", "1"],
        ["20100.000", "1", "0", "0"],
        ["35000.000", "1", "1", "0"],
        ["35500.000", "0", "1", "0"],
        ["39500.000", "0", "1", "1"],
    ]


# bench output

def test_parse_clean_run():
    values = logic.parse(bench_output(), 2000)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["checks"] == 4102


def test_parse_counts_failures():
    values = logic.parse(bench_output(failures=37, unknown_outputs=3), 2000)
    assert values["failures"] == 37
    assert values["unknown_outputs"] == 3


@pytest.mark.parametrize("text", [
    "",
    bench_output().replace("end of test\n", ""),
    bench_output().replace("failures = 0\n", ""),
    bench_output().replace("failures = 0", "failures = 0.5"),
    bench_output().replace("failures = 0", "failures = x"),
    bench_output().replace("checks = 4102", "checks = 4101"),
    bench_output(short_pulses=0),
    bench_output(restarts_before_ready=0),
    bench_output() + "failures = 0\n",
    "failures = 0\n" + bench_output(),
    bench_output().replace("pulses = 102", "pulses = 102\nvvp: internal error"),
    bench_output(failures=3).replace("mismatch at 1250.000 ns: rst = 1, expected 0\n", "", 1),
])
def test_parse_rejects(text):
    with pytest.raises(logic.BenchError):
        logic.parse(text, 2000)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="not installed"):
        logic.run(tmp_path / "work")


def test_compile_error(tmp_path):
    require("iverilog", "vvp")
    broken = tmp_path / "broken.sv"
    broken.write_text("module vibsig_ctrl (input logic clk;\nendmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(tmp_path / "work", sources=[broken, BENCH], cycles=200)


# bench on known designs

def test_rtl_passes(tmp_path):
    require("iverilog", "vvp")
    values = logic.run(tmp_path, cycles=2000)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["short_pulses"] > 10


def test_unknown_enable_counted(tmp_path):
    require("iverilog", "vvp")
    values = logic.run(tmp_path, sources=[CASES / "ctrl_unknown_enable.sv", BENCH], cycles=2000)
    assert values["unknown_outputs"] == values["checks"]
    assert values["failures"] > values["checks"]


def test_inverted_ready_counted(tmp_path):
    require("iverilog", "vvp")
    values = logic.run(tmp_path, sources=[CASES / "ctrl_inverted_ready.sv", BENCH], cycles=2000)
    assert values["failures"] == values["checks"]
    assert values["unknown_outputs"] == 0


# flow reports

def test_slacks_known():
    assert flow.parse_slacks((CASES / "logic_sta_slow.txt").read_text()) == (12.5, -0.031)
    assert flow.parse_slacks((CASES / "logic_sta_fast.txt").read_text()) == (-3.25, 0.042)


def test_worst_over_corners():
    slow, fast = (12.5, -0.031), (-3.25, 0.042)
    assert flow.worst({"slow": slow, "fast": fast}) == (-3.25, -0.031)
    assert flow.worst({"fast": fast, "slow": slow}) == (-3.25, -0.031)
    assert flow.worst({"slow": (0.4, 0.2), "fast": (0.9, 0.1)}) == (0.4, 0.1)
    with pytest.raises(flow.FlowError):
        flow.worst({})


@pytest.mark.parametrize("change", [
    lambda text: text.replace("worst slack min -0.0310\n", ""),
    lambda text: text.replace("-0.0310\n", "INF\n", 1),
    lambda text: text.replace("-0.0310\n", "nan\n", 1),
    lambda text: text.replace("12.5000", "12.5O00"),
    lambda text: text.replace(" time 1ns", " time 1ps"),
    lambda text: text.replace(" time 1ns\n", ""),
    lambda text: text + "worst slack max 1.0000\n",
    lambda text: "",
])
def test_slacks_rejected(change):
    text = change((CASES / "logic_sta_slow.txt").read_text())
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


def test_route_known():
    report = (CASES / "logic_route_drc.rpt").read_text()
    log = (CASES / "logic_route.log").read_text()
    assert flow.parse_route(report, log) == 3
    assert flow.parse_route("", log.replace("= 3.", "= 0.")) == 0


@pytest.mark.parametrize("report, log", [
    ("drc", "[INFO DRT-0199]   Number of violations = 5.\n"),
    ("drc", "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 2.\n"),
    ("drc", "[INFO DRT-0198] Complete detail routing.\n"),
    ("\tsrcs: net:_17_\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("drc", "[INFO DRT-0199]   Number of violations = 3.\n".replace("3", "x")),
    ("garbled\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_route_rejected(report, log):
    if report == "drc":
        report = (CASES / "logic_route_drc.rpt").read_text()
    with pytest.raises(flow.FlowError):
        flow.parse_route(report, log)


def test_missing_database(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.time_corner("openroad", tmp_path, "slow", tmp_path, tmp_path, {})


def test_flow_without_orfs(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert not (tmp_path / "logic_flow").exists()
