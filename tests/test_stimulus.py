"""The FSK stimulus: phase continuity, the pre-warp, the committed includes and the decks' steps."""
import glob
import math
import os
import re

import numpy as np
import pytest

from ptrx import packet, stimulus

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_phase_slope_is_the_deviation():
    starts, bits = packet.beacon_bits(0.0, 1)
    t, phi = packet.phase_pwl(starts, bits)
    slope = np.diff(phi) / np.diff(t) / (2 * np.pi)
    assert slope == pytest.approx(np.where(bits == 1, 200e6, -200e6))


def test_committed_includes_are_current():
    assert stimulus.main(["--check"]) == 0


def test_prewarp_of_the_plan_example():
    """At h = 2 ps the trapezoidal rule hears 23.8205 GHz as 24.0 GHz."""
    assert stimulus.prewarp(24.0e9, 2e-12) == pytest.approx(23.8205e9, abs=0.1e6)


def test_prewarp_inverts_the_trapezoidal_map():
    """The rule answers at tan(pi f h) / (pi h); applied to the pre-warped tone it gives f back."""
    h = 1e-12
    for f in (23.8e9, 24.0e9, 24.2e9):
        fs = stimulus.prewarp(f, h)
        assert fs < f
        assert np.tan(np.pi * fs * h) / (np.pi * h) == pytest.approx(f, rel=1e-12)


def test_fsk_source_puts_mark_and_space_each_on_its_prewarped_tone():
    h = 2e-12
    fc, dev = stimulus.fsk_source(h)
    assert fc + dev == pytest.approx(stimulus.prewarp(24.2e9, h), rel=1e-15)
    assert fc - dev == pytest.approx(stimulus.prewarp(23.8e9, h), rel=1e-15)


def test_cw_phase_runs_each_segment_at_its_own_tone():
    """In each CW segment the phase about fsrc grows at 2 pi (prewarp(f) - fsrc)."""
    h = 1e-12
    fc, _ = stimulus.fsk_source(h)
    gate, pts = stimulus.cw(h, stimulus.DETECTOR)
    t, phi = np.array(pts).T
    for (t0, t1, f), k in zip(stimulus.DETECTOR, range(1, len(pts))):
        want = 0.0 if f is None else 2 * math.pi * (stimulus.prewarp(f, h) - fc)
        assert (phi[k] - phi[k - 1]) / (t[k] - t[k - 1]) == pytest.approx(want, abs=1e-3)


def _deck_text(path, seen=None):
    """A deck's text with the project files it .includes, recursively."""
    seen = seen or set()
    if path in seen:
        return ""
    seen.add(path)
    text = open(path).read()
    for inc in re.findall(r"^\.include\s+(\S+)", text, re.M):
        full = os.path.join(ROOT, inc)
        if os.path.exists(full) and inc.startswith("benches/"):
            text += _deck_text(full, seen)
    return text


def test_every_rf_deck_runs_at_the_step_its_stimulus_was_prewarped_for():
    """Each deck that includes a stimulus of step h runs every transient at maximum step h (step_check
    also at h / 4), under trap, with reltol 1e-4 or less set in the deck."""
    decks = glob.glob(os.path.join(ROOT, "benches", "*.sp"))
    checked = 0
    for deck in decks:
        text = _deck_text(deck)
        tags = re.findall(r"benches/stim/\w+?_(\d+(?:p\d+)?)ps\.inc", text)
        if not tags:
            continue
        assert len(set(tags)) == 1, deck
        h = float(tags[0].replace("p", ".")) * 1e-12
        allowed = {h, h / 4} if "step_check" in deck else {h}
        steps = re.findall(r"^\s*tran\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
        assert steps, deck
        for s in steps:
            val = float(s.replace("p", "e-12"))
            assert any(abs(val - a) < 1e-18 for a in allowed), (deck, s)
        assert re.search(r"^\.option\s+.*method=trap", text, re.M | re.I), deck
        tol = re.findall(r"reltol=([0-9.e+-]+)", text)
        assert tol and all(float(x) <= 1e-4 for x in tol), deck
        checked += 1
    assert checked >= 5
