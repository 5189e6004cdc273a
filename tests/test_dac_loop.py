import re
import shutil
from pathlib import Path

import pytest

from vibsig import dac_loop

ROOT = Path(__file__).resolve().parent.parent

# the bench opens the boost loop at the cascode's gate and well and the servo loop at its input
BREAKS = {
    "xp2 ns nw nb nw": "xp2 ns nwb nb nwb",
    "xq2 vss nw nb": "xq2 vss nwb nb",
    "xsa sm nd st st": "xsa sm ndb st st",
}
INJECTIONS = {
    "vinjb nwb nw dc 0 ac 0",
    "iinjb 0 nwb dc 0 ac 0",
    "vinjs ndb nd dc 0 ac 0",
    "iinjs 0 ndb dc 0 ac 0",
}


def subckt(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}", text, re.S | re.M)
    assert match, f"no subcircuit {name}"
    lines = [line.split(" $ ")[0].strip() for line in match.group(2).splitlines()]
    return match.group(1).split(), [line for line in lines if line and not line.startswith("*")]


def test_bench_copy_matches_the_cell():
    ports, cell = subckt((ROOT / "spice" / "vibsig_dac.spice").read_text(), "vibsig_dac")
    copy_ports, copy = subckt((ROOT / "benches" / "dac_loop.sp").read_text(), "dac_loop_copy")
    assert copy_ports == ports

    expected = []
    for line in cell:
        for old, new in BREAKS.items():
            if line.startswith(old + " "):
                line = new + line[len(old):]
        expected.append(line)
    assert [line for line in copy if line not in INJECTIONS] == expected
    assert INJECTIONS <= set(copy)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_servo_in_either_order(order):
    runs = [(2e6, 70.0, 60.0), (3e6, 55.0, 58.0)][::order]
    assert dac_loop.worst_servo(runs) == (3e6, 55.0, 58.0)


def test_no_servo_run_fails():
    with pytest.raises(ValueError):
        dac_loop.worst_servo([])


def test_known_loops_from_ngspice(run_ngspice, capsys):
    folder = run_ngspice("tian_known_loop.sp")
    for name in dac_loop.SERVO_FOLDERS:
        (folder / name).mkdir()
        for file in ("tian_v.txt", "tian_i.txt"):
            shutil.copy(folder / file, folder / name / file)
    assert dac_loop.main([str(folder)]) == 0
    printed = capsys.readouterr().out
    boost = float(re.search(r"^pm_deg = (\S+)", printed, re.M).group(1))
    servo = float(re.search(r"^servo_pm_deg = (\S+)", printed, re.M).group(1))
    assert servo == pytest.approx(boost)
    assert 30.0 < boost < 90.0


def test_missing_servo_run_fails(run_ngspice):
    folder = run_ngspice("tian_known_loop.sp")
    assert dac_loop.main([str(folder)]) == 1
