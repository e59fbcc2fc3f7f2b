"""The committed crossings configuration is what its generator writes from the project's configuration."""
import tomllib

from ptrx import crossings


def test_committed_config_is_generated():
    with open("crossings/pairedtank_crossings.toml") as fh:
        assert fh.read() == crossings.render()


def test_every_bench_and_corner_present():
    cfg = tomllib.loads(crossings.render())
    assert [b["name"] for b in cfg["bench"]] == crossings.BENCHES
    assert len(cfg["corner"]) == len(crossings.CORNERS)
    assert {r["figure"].split(".")[0] for r in cfg["spec"]} == set(crossings.BENCHES)
