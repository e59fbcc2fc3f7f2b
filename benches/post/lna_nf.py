"""Post script of lna_nf: reads the input-referred noise density (V^2/Hz at the source, 50 ohm source
resistor included) that the deck wrote for each range and prints the worst noise figure over
23.8..24.2 GHz per range (nf_lp_db, nf_hg_db) and the worse of the two (nf_db). The source resistor's
simulated temperature is the corner's .temp line in run.sp."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import io, rf  # noqa: E402

R_SOURCE = 50.0


def sim_temp_k():
    """The simulation temperature in kelvin, from the '.temp' line of the run's netlist."""
    path = os.path.join(io.run_dir(), "run.sp")
    if not os.path.exists(path):
        raise io.Missing("run.sp was not found")
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*\.temp\s+([-+0-9.eE]+)", line, re.I)
            if m:
                return float(m.group(1)) + 273.15
    raise io.Missing("run.sp has no .temp line")


def body():
    tk = sim_temp_k()
    worst = -np.inf
    for rng in ("lp", "hg"):
        d = io.read_wrdata(f"nf_{rng}.dat", ["frequency", "sin2"])
        nf = rf.noise_figure_db(d["sin2"], R_SOURCE, tk)
        io.emit(f"nf_{rng}_db", float(np.max(nf)))
        worst = max(worst, float(np.max(nf)))
    io.emit("nf_db", worst)


if __name__ == "__main__":
    io.main(body)
