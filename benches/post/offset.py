"""Post script of the offset bench: reads offset_sweep.dat (the swept differential current, if1p - if1n and
RXD) and the operating point's if1p - if1n and VDDD/2 from run.log, and prints

offset_mv   if1p - if1n where RXD first crosses VDDD/2 in the sweep, less its value at the closed-loop
            operating point, in mV (ptrx.dc.offset_at_trip): the decision offset referred to if1
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import numpy as np  # noqa: E402

from ptrx import dc  # noqa: E402
from ptrx import io  # noqa: E402


def body():
    path = os.path.join(io.run_dir(), "offset_sweep.dat")
    if not os.path.exists(path):
        raise io.Missing("offset_sweep.dat was not written")
    with open(path) as fh:
        head = fh.readline().split()
        data = np.loadtxt(fh, ndmin=2)
    x = data[:, 0]
    if1 = data[:, head.index("if1d")]
    rxd = data[:, head.index("v(rxd)")]
    if1_op = io.read_log_value("if1_op_v")
    vmid = io.read_log_value("vmid_v")
    off = dc.offset_at_trip(x, if1, rxd, vmid, if1_op)
    if not np.isfinite(off):
        raise io.Missing("RXD did not cross VDDD/2 within the sweep")
    io.emit("offset_mv", off * 1e3)


if __name__ == "__main__":
    io.main(body)
