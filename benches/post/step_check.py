"""Post script of step_check: reads the mark and space means of its four runs from run.log and prints

step_h_mv, step_q_mv            the CW step at h and at h/4, reltol 1e-4 (mV)
step_h_tol5_mv, step_q_tol5_mv  the same at reltol 1e-5
step_err_pct                    the worse of the two tolerances of 100 abs(step_h / step_q - 1)
centre_shift_hs                 the worse of the two of the centre's move, in half steps (ptrx.rf.step_agreement)
reruns                          how many runs stopped short and ran again
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from ptrx import io  # noqa: E402
from ptrx import rf  # noqa: E402


def body():
    tags = ("h4", "h5", "q4", "q5")
    got = io.read_log_values([f"{side}_{tag}_mv" for tag in tags for side in ("mark", "space")])
    runs = {tag: (got[f"mark_{tag}_mv"], got[f"space_{tag}_mv"]) for tag in tags}
    io.emit("step_h_mv", runs["h4"][0] - runs["h4"][1])
    io.emit("step_q_mv", runs["q4"][0] - runs["q4"][1])
    io.emit("step_h_tol5_mv", runs["h5"][0] - runs["h5"][1])
    io.emit("step_q_tol5_mv", runs["q5"][0] - runs["q5"][1])
    err, shift = rf.step_agreement(runs["h4"], runs["h5"], runs["q4"], runs["q5"])
    io.emit("step_err_pct", err)
    io.emit("centre_shift_hs", shift)
    with open(os.path.join(io.run_dir(), "run.log"), errors="replace") as fh:
        io.emit("reruns", sum(line.startswith("rerun:") for line in fh))


if __name__ == "__main__":
    io.main(body)
