import re
import shutil
from pathlib import Path

import pytest

from vibsig import dac_loop

ROOT = Path(__file__).resolve().parent.parent

# the bench joins the core and the rest as vibsig_dac does, except at the two probes
OPENED = {
    "vibsig_dac_core": {"nw": "nwb", "well": "nwb", "amp": "amp"},
    "vibsig_dac_rest": {"nw": "nwb", "sense": "ndb"},
}
PROBES = {
    "vinjb nwb amp dc 0 ac 0",
    "iinjb 0 nwb dc 0 ac 0",
    "vinjs ndb nd dc 0 ac 0",
    "iinjs 0 ndb dc 0 ac 0",
}


def unfold(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def connections(text, cell):
    """Port-to-net map of the one instance of cell in a netlist."""
    ports = next(line.split()[2:] for line in unfold((ROOT / "spice" / f"{cell}.spice").read_text())
                 if line.startswith(f".subckt {cell} "))
    found = [line.split()[1:-1] for line in unfold(text) if line.split()[-1:] == [cell]]
    assert len(found) == 1, f"expected one instance of {cell}"
    assert len(found[0]) == len(ports)
    return dict(zip(ports, found[0]))


def test_bench_joins_the_cells_as_the_wrapper_does():
    wrapper = (ROOT / "spice" / "vibsig_dac.spice").read_text()
    bench = (ROOT / "benches" / "dac_loop.sp").read_text()

    # bench nets are the wrapper's, with vss as 0 and iout on the integrator's input
    renamed = {"vss": "0", "iout": "iin"}
    for cell, opened in OPENED.items():
        expected = {port: renamed.get(net, net) for port, net in connections(wrapper, cell).items()}
        expected.update(opened)
        assert connections(bench, cell) == expected
    assert PROBES <= {line.strip() for line in bench.splitlines()}

    # the pnp stand-ins of the wrapper, the cascode's on the opened well
    pnps = {line.split()[0]: line.split()[1:4] for line in unfold(wrapper) if line.startswith("xq")}
    bench_pnps = {line.split()[0]: line.split()[1:4] for line in unfold(bench) if line.startswith("xq")}
    assert pnps == {"xq2": ["vss", "nw", "nb"], "xq0c": ["vss", "ny", "na"]}
    assert bench_pnps == {"xq2": ["0", "nwb", "nb"], "xq0c": ["0", "ny", "na"]}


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


def test_servo_alone_reads_only_the_servo_runs(run_ngspice, capsys, tmp_path):
    folder = run_ngspice("tian_known_loop.sp")
    alone = tmp_path / "alone"
    for name in dac_loop.SERVO_FOLDERS:
        (alone / name).mkdir(parents=True)
        for file in ("tian_v.txt", "tian_i.txt"):
            shutil.copy(folder / file, alone / name / file)
    assert dac_loop.main([str(folder)]) == 1
    capsys.readouterr()
    assert dac_loop.main(["--servo", str(alone)]) == 0
    servo = float(re.search(r"^pm_deg = (\S+)", capsys.readouterr().out, re.M).group(1))
    assert 30.0 < servo < 90.0
    assert not re.search(r"servo_pm_deg", capsys.readouterr().out)


def test_servo_alone_missing_level_fails(run_ngspice, tmp_path):
    folder = run_ngspice("tian_known_loop.sp")
    (tmp_path / "servo_high").mkdir()
    for file in ("tian_v.txt", "tian_i.txt"):
        shutil.copy(folder / file, tmp_path / "servo_high" / file)
    assert dac_loop.main(["--servo", str(tmp_path)]) == 1
