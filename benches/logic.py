import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "vibsig_ctrl.sv", ROOT / "benches" / "logic_tb.sv"]
SEED = 1
CYCLES = 20000
COUNTS = (
    "checks", "pulses", "short_pulses", "restarts_before_rst", "restarts_before_ready",
    "restarts_after_ready", "failures", "unknown_outputs",
)
COVERAGE = ("pulses", "short_pulses", "restarts_before_rst", "restarts_before_ready", "restarts_after_ready")
END = "end of test"

# the bench prints only the first few of each
MISMATCH_LINES = 20
UNKNOWN_LINES = 10


class BenchError(Exception):
    pass


def parse(text, cycles):
    """Counts printed by the bench, checked for completeness against the cycles it was given."""
    values = {}
    mismatches = unknowns = 0
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if ended:
            raise BenchError(f"output after the end of the test: {line}")
        if line == END:
            ended = True
            continue
        if line.startswith("mismatch at "):
            mismatches += 1
            continue
        if line.startswith("unknown at "):
            unknowns += 1
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match is None or match[1] not in COUNTS:
            raise BenchError(f"unexpected line: {line}")
        if match[1] in values:
            raise BenchError(f"{match[1]} printed twice")
        values[match[1]] = int(match[2])

    if not ended:
        raise BenchError("the bench ended early")
    missing = [name for name in COUNTS if name not in values]
    if missing:
        raise BenchError(f"missing counts: {', '.join(missing)}")

    # a quarter period after each of the two edges of every cycle, and one inside each pulse
    planned = 2 * cycles + values["pulses"]
    if values["checks"] < planned:
        raise BenchError(f"{values['checks']} checks made, {planned} planned")
    for name in COVERAGE:
        if values[name] == 0:
            raise BenchError(f"the bench made no {name.replace('_', ' ')}")
    if mismatches != min(values["failures"], MISMATCH_LINES):
        raise BenchError(f"{mismatches} mismatch lines for {values['failures']} failures")
    if unknowns != min(values["unknown_outputs"], UNKNOWN_LINES):
        raise BenchError(f"{unknowns} unknown-value lines for {values['unknown_outputs']} unknown outputs")
    return values


def run(work, sources=SOURCES, seed=SEED, cycles=CYCLES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    result = subprocess.run(
        ["vvp", "-n", str(image), f"+seed={seed}", f"+cycles={cycles}"],
        capture_output=True, text=True,
    )
    (work / "logic_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    return parse(result.stdout, cycles)


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    try:
        values = run(work)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(
        f"logic: {values['checks']} checks, {values['pulses']} pd pulses "
        f"({values['short_pulses']} shorter than a clock period), seed {SEED}",
        file=sys.stderr,
    )
    print(f"failures = {values['failures']}")
    print(f"unknown_outputs = {values['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
