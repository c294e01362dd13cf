# ==============================================================================
# test_model_network.py     node equations of the model
# ==============================================================================
# A gyrator resonator with known f0 and Q: node a with G and C1, node b with
# C2, a gm pair between them, the input transconductor into a, and a load at
# out that node a drives.

import math

import numpy as np
import pytest

from busq import model

GM, C1, C2, G = 1e-3, 2e-12, 1e-12, 1e-4
NODES = ["in", "a", "b", "out"]


def resonator(c1=C1, c2=C2, g=G, gm=GM, sign=-1):
    conductance = np.array([[0.0, 0, 0, 0],
                            [1e-3, g, gm, 0],
                            [0, sign * gm, 0, 0],
                            [0, 1e-3, 0, 0]])
    capacitance = np.diag([0.0, c1, c2, 0.0])
    return model.Network(NODES, conductance, capacitance,
                         {"in": (1.0, 0.0), "out": (1e-3, 0.0)}, drive="in", output="out")


def expected(c1=C1, c2=C2, g=G, gm=GM):
    w0 = gm / math.sqrt(c1 * c2)
    return w0 / (2 * math.pi), w0 * c1 / g


def test_peak_and_q_of_a_known_resonator():
    f_peak, q = model.network_peak(resonator())
    f0, q0 = expected()
    assert f_peak == pytest.approx(f0, rel=1e-3)
    assert q == pytest.approx(q0, rel=0.02)


def test_doubled_capacitance_moves_the_peak_by_root_two():
    f_peak, _ = model.network_peak(resonator(c1=2 * C1))
    assert f_peak == pytest.approx(expected(c1=2 * C1)[0], rel=1e-3)
    assert f_peak == pytest.approx(model.network_peak(resonator())[0] / math.sqrt(2), rel=1e-3)


def test_a_swapped_feedback_sign_gives_no_peak():
    with pytest.raises(ValueError):
        model.network_peak(resonator(sign=1))


def test_loss_lowers_q():
    _, q_low = model.network_peak(resonator(g=2 * G))
    _, q_high = model.network_peak(resonator(g=G))
    assert q_low == pytest.approx(q_high / 2, rel=0.03)


def test_peak_outside_the_range_fails():
    with pytest.raises(ValueError):
        model.network_peak(resonator(), f_low=1e6, f_high=5e6)


@pytest.mark.parametrize("change", ["shape", "nan", "node", "load"])
def test_garbled_networks_are_refused(change):
    conductance, capacitance = np.zeros((4, 4)), np.zeros((4, 4))
    outside, drive = {"out": (1e-3, 0.0)}, "in"
    if change == "shape":
        conductance = np.zeros((3, 3))
    elif change == "nan":
        capacitance[1, 1] = math.nan
    elif change == "node":
        drive = "nowhere"
    else:
        outside = {}
    with pytest.raises(ValueError):
        model.Network(NODES, conductance, capacitance, outside, drive=drive)
