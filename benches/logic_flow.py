import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "vibsig_ctrl"
PLATFORM = "ihp-sg13g2"
DESIGN = "vibsig_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack in ns from one corner's final_sta.tcl output."""
    units = re.findall(r"^\s*time (\S+)\s*$", text, re.MULTILINE)
    if units != ["1ns"]:
        raise FlowError(f"time unit not read as 1ns: {units}")
    slacks = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind} (.*)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} 'worst slack {kind}' lines")
        value = lines[0].strip()
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise FlowError(f"unreadable {kind} slack: {value}")
        slacks[kind] = float(value)
    return slacks["max"], slacks["min"]


def worst(corners):
    """Least setup and least hold slack over {corner: (setup, hold)}."""
    if not corners:
        raise FlowError("no corner timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def parse_route(report, log):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif not (line[0] in " \t" and count):
            raise FlowError(f"unexpected line in the DRC report: {line}")
    totals = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not totals:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(totals[-1]) != count:
        raise FlowError(f"DRC report lists {count} violations, the router's log {totals[-1]}")
    return count


def run_flow(flow_home, work, env):
    log = work / "flow.log"
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1",
    ]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def time_corner(openroad, flow_home, corner, results, work, env):
    lib = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    inputs = {
        "CTRL_LIB": lib,
        "CTRL_ODB": results / "6_final.odb",
        "CTRL_SDC": FLOW / "constraint.sdc",
        "CTRL_SPEF": results / "6_final.spef",
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    result = subprocess.run(
        [openroad, "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "final_sta.tcl")],
        cwd=work, env=dict(env, **{name: str(path) for name, path in inputs.items()}),
        capture_output=True, text=True,
    )
    (work / f"sta_{corner}.rpt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return parse_slacks(result.stdout)


def main():
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
            raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
        openroad = shutil.which("openroad")
        if openroad is None or shutil.which("make") is None:
            raise FlowError("openroad or make is not installed")

        # every run starts empty, so no earlier result is read
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
        work = (base / "logic_flow").resolve()
        shutil.rmtree(work, ignore_errors=True)
        home = work / "home"
        home.mkdir(parents=True)
        env = dict(os.environ, HOME=str(home))

        # a make above this script (make ci runs with -j2) hands its job server and flags down
        # through the environment, and the stock flow then runs its steps out of order
        for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
            env.pop(name, None)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_flow(flow_home, work, env)
        results = work / "results" / PLATFORM / DESIGN / "base"
        corners = {corner: time_corner(openroad, flow_home, corner, results, work, env) for corner in LIBERTY}
        after = resource.getrusage(resource.RUSAGE_CHILDREN)

        report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
        route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
        for path in (report, route_log):
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        violations = parse_route(report.read_text(), route_log.read_text())
        setup, hold = worst(corners)
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"logic_flow: {corner} setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"logic_flow: {seconds:.0f} s of CPU time", file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
