# ==============================================================================
# test_model_network.py     node equations of the model
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from busq import model

GM, C1, C2, G = 1e-3, 2e-12, 1e-12, 1e-4
NODES = ["in", "a", "b", "out"]


# -----------------------------------------------------------------------------
# Gyrator resonator
# -----------------------------------------------------------------------------
# Node a with G and C1, node b with C2, a gm pair between them, the input
# transconductor into a, and a load at out that node a drives. in and out
# carry no capacitance, so these are solved frequency by frequency.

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
    assert q == pytest.approx(q0, rel=2e-3)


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
    assert q_low == pytest.approx(q_high / 2, rel=3e-3)


def test_peak_outside_the_range_fails():
    with pytest.raises(ValueError):
        model.network_peak(resonator(), f_low=1e6, f_high=5e6)


@pytest.mark.parametrize("change", ["shape", "nan", "node", "load", "twice", "batch"])
def test_garbled_networks_are_refused(change):
    conductance, capacitance = np.zeros((4, 4)), np.zeros((4, 4))
    outside, drive, nodes = {"out": (1e-3, 0.0)}, "in", NODES
    if change == "shape":
        conductance = np.zeros((3, 3))
    elif change == "nan":
        capacitance[1, 1] = math.nan
    elif change == "node":
        drive = "nowhere"
    elif change == "load":
        outside = {}
    elif change == "twice":
        nodes = ["in", "a", "a", "out"]
    else:
        capacitance = np.zeros((2, 4, 4))
    with pytest.raises(ValueError):
        model.Network(nodes, conductance, capacitance, outside, drive=drive)


# -----------------------------------------------------------------------------
# Q-enhanced loop with its mirror nodes
# -----------------------------------------------------------------------------
# The loop of busq/model.Params written out node by node: the Mnq2 units,
# MnB2 and Mn5 draw from npl, whose cascode passes the sum to the np diode,
# and the np mirror returns it into node A. MnB3 draws from the Mpc diode,
# which mirrors into node C. Every node has its own capacitance, so the
# response is a sum over poles. The two forms must agree without any fit.

LOOP = ["a", "b", "c", "npl", "np", "npc", "out"]


def loop_params(**changes):
    w0 = 2 * math.pi * 40e6
    values = dict(gm1=0.57e-3, gmA2=0.57e-3, gmB=0.41e-3, gmB2=0.41e-3, gmB3=0.41e-3, gm5=0.41e-3,
                  CA=1.5 * 0.57e-3 / w0, CB=0.41e-3 / (1.5 * w0), C3=0.41e-3 / (1.5 * w0),
                  gA=20e-6, gB=25e-6, gC=15e-6, A=0.3,
                  wp=2 * math.pi * 260e6, wl=2 * math.pi * 450e6, wc=2 * math.pi * 300e6)
    values.update(changes)
    return model.Params(**values)


def loop_network(p, mirror_sign=1):
    g_cas, g_p, g_c = 0.6e-3, 0.5e-3, 0.7e-3
    at = LOOP.index
    g = np.zeros((7, 7))
    c = np.zeros((7, 7))
    g[at("a"), at("a")], c[at("a"), at("a")] = p.gA + p.gm1, p.CA
    g[at("a"), at("np")] = mirror_sign * g_p
    g[at("b"), at("a")] = p.gmA2
    g[at("b"), at("b")], c[at("b"), at("b")] = p.gB + p.gmB, p.CB
    g[at("c"), at("npc")] = g_c
    g[at("c"), at("c")], c[at("c"), at("c")] = p.gC, p.C3
    g[at("npl"), at("a")] = p.A * p.gm1
    g[at("npl"), at("b")] = p.gmB2
    g[at("npl"), at("c")] = p.gm5
    g[at("npl"), at("npl")], c[at("npl"), at("npl")] = g_cas, g_cas / p.wl
    g[at("np"), at("npl")] = -g_cas
    g[at("np"), at("np")], c[at("np"), at("np")] = g_p, g_p / p.wp
    g[at("npc"), at("b")] = p.gmB3
    g[at("npc"), at("npc")], c[at("npc"), at("npc")] = g_c, g_c / p.wc
    g[at("out"), at("a")] = p.k * p.gm1
    c[at("out"), at("out")] = 1e-18
    return model.Network(LOOP, g, c, {"out": (1e-3, 0.0)}, drive="a", output="out")


@pytest.mark.parametrize("changes", [{}, dict(A=0.45), dict(wl=2 * math.pi * 150e6), dict(gC=60e-6)])
def test_the_node_by_node_loop_reproduces_the_loop_equations(changes):
    p = loop_params(**changes)
    f_network, q_network = model.network_peak(loop_network(p))
    f_loop, q_loop = model.peak(p)
    assert f_network == pytest.approx(f_loop, rel=1e-4)
    assert q_network == pytest.approx(q_loop, rel=1e-3)


def test_the_mirror_poles_raise_q_by_their_phase():
    """Each pole lags node A's feedback by w0/w, which lowers 1/Q by about that."""
    lagged = loop_params(wp=2 * math.pi * 4e9, wl=2 * math.pi * 4e9, wc=2 * math.pi * 4e12)
    fast = loop_params(wp=2 * math.pi * 4e12, wl=2 * math.pi * 4e12, wc=2 * math.pi * 4e12)
    f0, q_lagged = model.network_peak(loop_network(lagged))
    _, q_fast = model.network_peak(loop_network(fast))
    assert 1 / q_fast - 1 / q_lagged == pytest.approx(2 * f0 / 4e9, rel=0.1)


def test_a_swapped_mirror_sign_breaks_the_loop():
    p = loop_params()
    _, q_right = model.network_peak(loop_network(p))
    _, q_wrong = model.network_peak(loop_network(p, mirror_sign=-1))
    assert q_right == pytest.approx(model.peak(p)[1], rel=1e-3)
    assert abs(q_wrong) < q_right / 4


def test_poles_and_direct_solve_give_the_same_response():
    network = loop_network(loop_params())
    freq = np.array([20e6, 40e6, 80e6])
    by_poles = model.network_response(network, freq)
    singular = dataclasses.replace(network)
    singular.capacitance = network.capacitance.copy()
    singular.capacitance[LOOP.index("out"), LOOP.index("out")] = 0.0
    direct = model.network_response(singular, freq)
    assert by_poles == pytest.approx(direct, rel=1e-6)


def test_a_batch_of_networks_matches_single_ones():
    single = [loop_network(loop_params(A=a)) for a in (0.2, 0.3, 0.4)]
    batch = model.Network(LOOP, np.array([n.conductance for n in single]), np.array([n.capacitance for n in single]),
                          {"out": (np.full(3, 1e-3), np.zeros(3))}, drive="a", output="out")
    f0, q, problem = model.network_peaks(batch)
    assert list(problem) == [0, 0, 0]
    for index, network in enumerate(single):
        assert (f0[index], q[index]) == pytest.approx(model.network_peak(network), rel=1e-9)
