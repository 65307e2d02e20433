# ------------------------------------------------------------------------------
# test_stress.py    figures of the stress bench's post script
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import load_bench
from lna.raw import RawError

stress_post = load_bench("stress_post")

PERIODS = 550
POINTS = 64


def tone_run(growth=0.0):
    """D and X swing in opposite phase, with the peak of the sine on a sample."""
    time = np.arange(PERIODS * POINTS + 1) / (POINTS * stress_post.TONE_HZ)
    sine = np.sin(2 * np.pi * stress_post.TONE_HZ * time) * (1 + growth * time / time[-1])
    flat = np.ones_like(time)
    nodes = {"d": 1.3 + 0.8 * sine, "x": 0.5 - 0.2 * sine, "vcas": 1.2 * flat,
             "g1": 0.8 * flat, "s": 0.0 * flat, "g3": 0.35 * flat}
    return time, {stress_post.NODES[node]: wave for node, wave in nodes.items()}


def test_largest_vds_of_a_known_sine():
    figures = stress_post.stress_figures(*tone_run())
    expected = {"m2_vds_v": 1.8, "m2_vdg_v": 0.9, "m2_vgs_v": 0.9, "m2_vdb_v": 2.1,
                "m1_vds_v": 0.7, "m1_vdg_v": 0.5, "m3_vdg_v": 0.35,
                "vds_max_v": 1.8, "gate_max_v": 0.9, "margin_v": 1.5 - 1.8}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name
    assert figures["drift_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_vector_fails():
    time, vectors = tone_run()
    del vectors[stress_post.NODES["vcas"]]
    with pytest.raises(RawError, match="vcas"):
        stress_post.stress_figures(time, vectors)


def test_growing_swing_is_not_settled():
    with pytest.raises(SystemExit, match="not settled"):
        stress_post.stress_figures(*tone_run(growth=0.05))
