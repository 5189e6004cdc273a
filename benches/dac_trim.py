"""Trim search of the DAC mirror ratio at one corner and mismatch sample.

Runs ngspice once on the cell as signoff configures it, steps the five trim
inputs through all 32 codes with the output held at vcm, and prints the
ratio error before and after trim.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vibsig import decks, ratio  # noqa: E402

DECK = """dac mirror ratio over the trim codes
.include {header}
.include {netlist}
.include {root}/spice/vibsig_dac.spice

vdd vdd 0 {{vdd}}
vpd pd 0 0

* reference and bias as the outside world and vibsig_bias deliver them
iref iref 0 2u
rref iref 0 100meg
ibias vdd ibias 1u
ribias vdd ibias 100meg

* bit high, output held at vcm by the first integrator
vbitq bitq 0 {{vdd}}
vout out 0 {{0.375*vdd}}
vsense iout out 0

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
xdut vdd 0 pd iref ibias bitq t0 t1 t2 t3 t4 iout vibsig_dac

* every code starts its operating point afresh, so the nets of the mirror and its loops get a start
.nodeset v(xdut.nx)={{vdd-0.6}} v(xdut.ny)={{vdd-0.5}} v(xdut.na)={{vdd-0.25}} v(xdut.nb)={{vdd-0.25}}
.nodeset v(xdut.nw)={{vdd-0.52}} v(xdut.ns)={{0.375*vdd+0.02}} v(xdut.nd)={{0.375*vdd}}

.control
set numdgt=12
shell rm -f dac_trim.txt
{steps}
.endc
.end
"""


def code_steps(supply):
    lines = []
    for code in range(ratio.CODES):
        for bit in range(5):
            level = supply if (code >> bit) & 1 else 0.0
            lines.append(f"alter vt{bit} dc = {level}")
        lines.append("op")
        lines.append("print i(vsense) >> dac_trim.txt")
    return "\n".join(lines)


def search(folder, supply):
    """Output currents at the 32 codes on this sample, and the trim figures."""
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        root=Path(__file__).resolve().parent.parent,
        netlist=os.environ["SIGNOFF_NETLIST"],
        steps=code_steps(supply),
    )
    decks.run_ngspice(folder, deck, "dac_trim")
    currents = ratio.read_currents(folder / "dac_trim.txt")
    return currents, ratio.summary(ratio.ratios(currents))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        currents, figures = search(folder, supply)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"dac_trim: {error}", file=sys.stderr)
        return 1

    for code, value in enumerate(currents / ratio.REFERENCE_A):
        print(f"dac_trim: code {code:2d} ratio {value:.6f}", file=sys.stderr)
    print(f"untrimmed_error_pct = {figures['untrimmed_error_pct']:.4f}")
    print(f"trimmed_error_pct = {figures['trimmed_error_pct']:.4f}")
    print(f"code = {figures['code']}")
    for name in ("ratio_code0", "ratio_code16", "ratio_code31"):
        print(f"{name} = {figures[name]:.6f}")
    print(f"step_min_pct = {figures['step_min_pct']:.4f}")
    print(f"step_max_pct = {figures['step_max_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
