import re
from pathlib import Path

import numpy as np
import pytest

from vibsig import bulk, rout

ROOT = Path(__file__).resolve().parent.parent


def write_sweep(folder, resistances):
    folder.mkdir()
    with open(folder / rout.OP_FILE, "w") as handle:
        for level in np.linspace(0.3, 0.6, len(resistances)):
            handle.write(f"1.2 {level} 1.2 0.2 1.2 -0.1\n")
    with open(folder / rout.AC_FILE, "w") as handle:
        for value in resistances:
            handle.write(f"1 {1.0 / value} 0 1 1 0\n")


@pytest.mark.parametrize("order", [1, -1])
def test_gain_is_the_ratio_of_the_least_values(tmp_path, capsys, order):
    write_sweep(tmp_path / "driven", [9e9, 6e9, 3e9, 4e9, 5e9, 7e9, 8e9][::order])
    write_sweep(tmp_path / "source", [2e9, 8e9, 8e9, 8e9, 8e9, 8e9, 4e9][::order])
    assert bulk.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "rout_driven_gohm = 3\n" in printed
    assert "rout_source_gohm = 2\n" in printed
    assert "rout_gain = 1.5\n" in printed


def test_loss_reads_below_one(tmp_path):
    write_sweep(tmp_path / "driven", [1e9] * 7)
    write_sweep(tmp_path / "source", [4e9] * 7)
    assert bulk.gain(tmp_path)[2] == pytest.approx(0.25)


def test_missing_source_run_fails(tmp_path):
    write_sweep(tmp_path / "driven", [1e9] * 7)
    assert bulk.main([str(tmp_path)]) == 1


def test_negative_source_resistance_fails(tmp_path):
    write_sweep(tmp_path / "driven", [1e9] * 7)
    write_sweep(tmp_path / "source", [4e9, -2e9, 4e9, 4e9, 4e9, 4e9, 4e9])
    assert bulk.main([str(tmp_path)]) == 1


def test_source_tied_copy_differs_from_the_dac_only_at_the_well():
    wrapper = (ROOT / "spice" / "vibsig_dac.spice").read_text()
    bench = (ROOT / "benches" / "dac_bulk.sp").read_text()

    def body(text, name):
        match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends {name}", text, re.S | re.M)
        assert match, f"no subcircuit {name}"
        lines = re.sub(r"\n\+", " ", match.group(2)).splitlines()
        return match.group(1).split(), [line.split("$")[0].split() for line in lines if line and not line.startswith("*")]

    ports, cells = body(wrapper, "vibsig_dac")
    copy_ports, copy = body(bench, "vibsig_dac_source")
    assert copy_ports == ports

    # the well is the core's eighth port and the cascode pnp's base, both on nb in the copy
    core, rest = (dict((line[-1], line) for line in cells)[name] for name in ("vibsig_dac_core", "vibsig_dac_rest"))
    core_copy, rest_copy = (dict((line[-1], line) for line in copy)[name] for name in ("vibsig_dac_core", "vibsig_dac_rest"))
    assert core_copy == core[:8] + ["nb"] + core[9:]
    assert rest_copy == rest
    pnps, pnps_copy = ({line[0]: line for line in lines if line[0].startswith("xq")} for lines in (cells, copy))
    assert pnps_copy["xq0c"] == pnps["xq0c"]
    assert pnps["xq2"][1:4] == ["vss", "nw", "nb"]
    assert pnps_copy["xq2"] == pnps["xq2"][:2] + ["nb"] + pnps["xq2"][3:]

    # the same wire loads between core and periphery
    loads, loads_copy = ({line[0]: line for line in lines if line[0].startswith("xw")} for lines in (cells, copy))
    assert loads and loads_copy == loads
