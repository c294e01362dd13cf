# -----------------------------------------------------------------------------
# test_trim.py    Trim search decisions against synthetic tables
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO))

from busq import measure, trim  # noqa: E402
from busq.trim import TrimError  # noqa: E402


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------

F0_STEPS = [35.0 + 0.55 * code for code in range(16)]   # MHz, 40 between codes 9 and 10


def response(freq, f0, q):
    """Band-pass response; a negative q puts the pair in the right half plane."""
    s  = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return (s * w0 / abs(q)) / (s ** 2 + s * w0 / q + w0 ** 2)


def impulse_table(qs, decays):
    return {code: {"q": q, "decay": decay} for code, (q, decay) in enumerate(zip(qs, decays))}


class Impulses:
    """Stands in for the transients, and records what the search asked for."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, codes):
        self.asked.append(list(codes))
        return {code: self.table[code] for code in codes if code in self.table}


Q_RISING = [4.0 + 0.8 * code for code in range(16)]       # 8.0 at code 5
STABLE   = [0.02] * 16


# -----------------------------------------------------------------------------
# Nearest code
# -----------------------------------------------------------------------------

def test_nearest_rising():
    assert trim.pick_nearest(F0_STEPS, 40.0, "f0") == 9            # 39.95 against 40.5


def test_nearest_falling():
    assert trim.pick_nearest(F0_STEPS[::-1], 40.0, "f0") == 6


def test_nearest_unequal_neighbours_both_orders():
    values = [30, 38.9, 40.3, 45]
    assert trim.pick_nearest(values, 40.0, "f0") == 2
    assert trim.pick_nearest(values[::-1], 40.0, "f0") == 1
    values = [30, 39.8, 41.1, 45]
    assert trim.pick_nearest(values, 40.0, "f0") == 1
    assert trim.pick_nearest(values[::-1], 40.0, "f0") == 2


def test_nearest_end_code_within_half_a_step():
    values = [36.0 + 0.3 * code for code in range(16)]          # 40.5 at code 15
    assert trim.pick_nearest(values, 40.6, "f0") == 15
    assert trim.pick_nearest(values[::-1], 40.6, "f0") == 0


def test_nearest_end_code_inside_window():
    values = [33.0 + 0.45 * code for code in range(16)]         # 39.75 at code 15
    assert trim.pick_nearest(values, 40.0, "f0", window=(38.8, 41.2)) == 15
    assert trim.pick_nearest(values[::-1], 40.0, "f0", window=(38.8, 41.2)) == 0
    with pytest.raises(TrimError, match="runs out"):
        trim.pick_nearest(values, 40.0, "f0")
    low = [value - 1.2 for value in values]                       # 38.55 at code 15
    with pytest.raises(TrimError, match="runs out"):
        trim.pick_nearest(low, 40.0, "f0", window=(38.8, 41.2))


@pytest.mark.parametrize("target", [45.0, 30.0])
def test_nearest_runs_off_the_range(target):
    with pytest.raises(TrimError, match="runs out"):
        trim.pick_nearest(F0_STEPS, target, "f0")
    with pytest.raises(TrimError, match="runs out"):
        trim.pick_nearest(F0_STEPS[::-1], target, "f0")


def test_nearest_keeps_the_end_code_for_a_first_pick():
    assert trim.pick_nearest(F0_STEPS, 45.0, "A", fail_off_range=False) == 15
    assert trim.pick_nearest(F0_STEPS[::-1], 45.0, "A", fail_off_range=False) == 0


def test_nearest_names_the_missing_code():
    with pytest.raises(TrimError, match="code 16"):
        trim.pick_nearest(F0_STEPS, 44.0, "f0")
    with pytest.raises(TrimError, match="code -1"):
        trim.pick_nearest(F0_STEPS, 33.0, "f0")


def test_unstable_codes_are_never_nearest():
    qs = [6.0, 7.0, 7.6, 9.5, -8.1, -12.0]
    assert trim.pick_nearest(qs, 8.0, "A") == 2


@pytest.mark.parametrize("values", [[], [40.0], [39.0, math.nan, 41.0], [39.0, "forty", 41.0],
                                    [39.0, None, 41.0], [39.0, math.inf, 41.0]])
def test_nearest_refuses_bad_tables(values):
    with pytest.raises(TrimError):
        trim.pick_nearest(values, 40.0, "f0")


# -----------------------------------------------------------------------------
# A code moves
# -----------------------------------------------------------------------------

def test_first_a_code():
    assert trim.first_a_code(Q_RISING) == 5
    assert trim.first_a_code(Q_RISING[::-1]) == 10
    assert trim.first_a_code([7.0 + 0.1 * code for code in range(16)]) == 10


def test_first_a_code_leaves_room_above():
    assert trim.first_a_code([3.0 + 0.35 * code for code in range(16)]) == 14
    assert trim.first_a_code([9.0 + 0.2 * code for code in range(16)]) == 0


@pytest.mark.parametrize("q, decay_above, step", [
    (8.0, 0.02, 0),
    (6.7, 0.02, 1),
    (6.8, 0.02, 0),
    (9.3, 0.02, -1),
    (9.2, 0.02, 0),
    (math.inf, 0.9, -1),
    (8.0, 0.6, -1),
    (8.0, 0.5, 0),
    (6.5, 0.9, 1),
])
def test_a_move(q, decay_above, step):
    assert trim.a_move(q, decay_above) == step


@pytest.mark.parametrize("q, decay_above", [(math.nan, 0.1), (8.0, math.nan), (8.0, -0.1),
                                            (8.0, math.inf), ("eight", 0.1), (None, 0.1)])
def test_a_move_refuses_undecided_results(q, decay_above):
    with pytest.raises(TrimError):
        trim.a_move(q, decay_above)


# -----------------------------------------------------------------------------
# A search with impulse checks
# -----------------------------------------------------------------------------

def test_settle_keeps_a_good_code():
    impulses = Impulses(impulse_table(Q_RISING, STABLE))
    code, chosen, above = trim.settle_a(5, impulses)
    assert code == 5
    assert chosen["q"] == Q_RISING[5] and above["q"] == Q_RISING[6]
    assert impulses.asked[0] == [5, 6]


def test_settle_moves_up_from_low_q():
    qs = [5.5 + 1.4 * code for code in range(16)]               # 6.9, 8.3, 9.7 at codes 1, 2, 3
    impulses = Impulses(impulse_table(qs, STABLE))
    code, chosen, _ = trim.settle_a(0, impulses)
    assert code == 2 and chosen["q"] == qs[2]
    assert impulses.asked[:2] == [[0, 1], [2]]


def test_settle_moves_down_from_high_q():
    qs = [5.0 + 1.1 * code for code in range(16)]               # 6.1, 7.2, 8.3, 9.4 at codes 1 to 4
    impulses = Impulses(impulse_table(qs, STABLE))
    code, _, above = trim.settle_a(4, impulses)
    assert code == 3 and above["q"] == qs[4]
    assert impulses.asked[:2] == [[4, 5], [3]]


def test_settle_moves_down_when_the_code_above_rings_on():
    decays = [0.02] * 6 + [0.7] * 10
    impulses = Impulses(impulse_table(Q_RISING, decays))
    code, _, above = trim.settle_a(5, impulses)
    assert code == 4 and above["decay"] == 0.02


@pytest.mark.parametrize("rising", [False, True])
def test_settle_centres_on_the_nearer_neighbour_both_orders(rising):
    # 1/Q: 6.9 is 0.0199 off 1/8, 8.6 is 0.0087 off, so code 3 wins from either start
    qs = [4.0, 5.0, 6.9, 8.6, 10.0] + [12.0] * 11
    for start in (2, 3):
        code, chosen, _ = trim.settle_a(start, Impulses(impulse_table(qs, STABLE)), rising=rising)
        assert code == 3 and chosen["q"] == 8.6
    # 7.7 is 0.0049 off, 9.1 is 0.0151 off, so code 2 wins from either start
    qs = [4.0, 5.0, 7.7, 9.1, 10.0] + [12.0] * 11
    for start in (2, 3):
        code, chosen, _ = trim.settle_a(start, Impulses(impulse_table(qs, STABLE)), rising=rising)
        assert code == 2 and chosen["q"] == 7.7


@pytest.mark.parametrize("rising", [False, True])
def test_settle_centres_in_1_over_q(rising):
    # 7.0 and 9.05 lie 1.0 and 1.05 from 8, but 0.0179 and 0.0145 from 1/8
    qs = [4.0, 5.0, 7.0, 9.05, 10.0] + [12.0] * 11
    code, _, _ = trim.settle_a(2, Impulses(impulse_table(qs, STABLE)), rising=rising)
    assert code == 3


@pytest.mark.parametrize("rising", [False, True])
def test_settle_keeps_the_edge_code_when_the_neighbour_rings_above(rising):
    qs = [4.0, 5.0, 6.9, 8.1, 10.0] + [12.0] * 11
    decays = [0.02] * 4 + [0.7] * 12                           # code 4 rings on
    code, chosen, above = trim.settle_a(2, Impulses(impulse_table(qs, decays)), rising=rising)
    assert code == 2 and chosen["q"] == 6.9 and above["decay"] == 0.02


@pytest.mark.parametrize("rising", [False, True])
def test_settle_fails_when_the_code_below_is_low(rising):
    decays = [0.02] * 5 + [0.7] * 11                            # code 3 has q 6.4
    with pytest.raises(TrimError, match="no A code fits"):
        trim.settle_a(4, Impulses(impulse_table(Q_RISING, decays)), rising=rising)


@pytest.mark.parametrize("rising", [False, True])
def test_settle_fails_between_two_codes(rising):
    qs = [6.0, 6.5, 9.5, 10.5] + [12.0] * 12                    # the window falls between codes 1 and 2
    with pytest.raises(TrimError, match="no A code fits"):
        trim.settle_a(1, Impulses(impulse_table(qs, STABLE)), rising=rising)
    with pytest.raises(TrimError, match="no A code fits"):
        trim.settle_a(2, Impulses(impulse_table(qs, STABLE)), rising=rising)


def test_settle_runs_off_the_top():
    qs = [3.0 + 0.2 * code for code in range(16)]
    with pytest.raises(TrimError, match="runs out"):
        trim.settle_a(14, Impulses(impulse_table(qs, STABLE)))
    with pytest.raises(TrimError, match="runs out"):
        trim.settle_a(15, Impulses(impulse_table(Q_RISING, STABLE)))


def test_settle_runs_off_the_bottom():
    qs = [9.5 + 0.2 * code for code in range(16)]
    with pytest.raises(TrimError, match="runs out"):
        trim.settle_a(1, Impulses(impulse_table(qs, STABLE)))


def test_settle_limits_the_moves():
    qs = [2.0 + 0.5 * code for code in range(16)]               # 7.0 at code 10
    with pytest.raises(TrimError, match="moves"):
        trim.settle_a(2, Impulses(impulse_table(qs, STABLE)))


def test_settle_needs_every_result():
    table = impulse_table(Q_RISING, STABLE)
    del table[6]
    with pytest.raises(TrimError, match="no impulse result"):
        trim.settle_a(5, Impulses(table))


def test_settle_refuses_an_undecided_q():
    qs = list(Q_RISING)
    qs[5] = math.nan
    with pytest.raises(TrimError, match="undecided"):
        trim.settle_a(5, Impulses(impulse_table(qs, STABLE)))


# -----------------------------------------------------------------------------
# Walk to the nearest code
# -----------------------------------------------------------------------------

# Impulse Q of busq_fd at typ, codes 6 to 10 (f0 code 1000)
Q_FD_TYP = [3.9, 4.2, 4.5, 4.8, 5.2, 5.7, 6.32, 7.02, 7.87, 8.99, 10.46, 12.4, 15.4, 19.8, 27.8, 43.0]


def test_walk_asks_only_the_code_and_the_one_above():
    whole, walked = Impulses(impulse_table(Q_FD_TYP, STABLE)), Impulses(impulse_table(Q_FD_TYP, STABLE))
    assert trim.settle_a(8, whole)[0] == trim.settle_a(8, walked, rising=True)[0] == 8
    assert whole.asked == [[8, 9], [7, 10], [6]]
    assert walked.asked == [[8, 9]]


@pytest.mark.parametrize("start, code, asked", [
    (6, 8, [[6, 7], [8], [9]]),                                 # up from the window's low edge
    (9, 8, [[9, 10], [8]]),                                     # down from above the target
])
def test_walk_moves_toward_the_target_both_ways(start, code, asked):
    qs = list(Q_FD_TYP)
    qs[6] = 6.9                                                 # code 6 fits, so the walk starts there
    impulses = Impulses(impulse_table(qs, STABLE))
    assert trim.settle_a(start, impulses, rising=True)[0] == code
    assert impulses.asked == asked


def test_walk_falls_back_where_impulse_q_falls():
    qs = list(Q_FD_TYP)
    qs[9] = 7.5                                                 # below code 8's 7.87
    whole, walked = Impulses(impulse_table(qs, STABLE)), Impulses(impulse_table(qs, STABLE))
    assert trim.settle_a(8, walked, rising=True)[0] == trim.settle_a(8, whole)[0] == 8
    assert walked.asked == whole.asked


def test_walk_agrees_with_the_whole_range():
    rng = np.random.default_rng(7)
    for _ in range(3000):
        inverse = np.sort(rng.uniform(-0.05, 0.3, 16))[::-1]
        inverse[np.abs(inverse) < 1e-3] = 1e-3
        qs = list(1 / inverse)
        decays = list(np.where(rng.random(16) < 0.15, 0.7, 0.02))
        start = int(rng.integers(0, 15))
        results = []
        for rising in (False, True):
            impulses = Impulses(impulse_table(qs, decays))
            try:
                results.append(trim.settle_a(start, impulses, rising=rising)[0])
            except TrimError as error:
                results.append(str(error).split(":")[0])
            results.append(sum(len(asked) for asked in impulses.asked))
        assert results[0] == results[2], (qs, decays, start)
        assert results[3] <= results[1]


def test_rises():
    assert trim.rises(Q_FD_TYP)
    assert not trim.rises(Q_FD_TYP[::-1])
    assert trim.rises([20.1, 44.0, -34.3, -20.9])               # through oscillation
    assert not trim.rises([7.0, 8.0, 8.0, 9.0])
    assert not trim.rises([7.0, 9.0, 8.5, 10.0])


# -----------------------------------------------------------------------------
# A step
# -----------------------------------------------------------------------------

INVERSE_EVEN = [0.2 - 0.03 * code for code in range(16)]      # 1/Q falls 0.03 a code


def test_a_step_even_ladder():
    qs = [1 / value for value in INVERSE_EVEN]
    assert trim.a_step(qs, 5) == pytest.approx(0.03)
    assert trim.a_step(qs, 0) == pytest.approx(0.03)
    assert trim.a_step(qs, 15) == pytest.approx(0.03)


def test_a_step_takes_the_wider_neighbour_both_orders():
    inverse = [0.20, 0.15, 0.13]                                 # 0.05 below code 1, 0.02 above
    assert trim.a_step([1 / value for value in inverse], 1) == pytest.approx(0.05)
    assert trim.a_step([1 / value for value in inverse[::-1]], 1) == pytest.approx(0.05)
    inverse = [0.20, 0.18, 0.10]
    assert trim.a_step([1 / value for value in inverse], 1) == pytest.approx(0.08)
    assert trim.a_step([1 / value for value in inverse[::-1]], 1) == pytest.approx(0.08)


def test_a_step_through_oscillation():
    assert trim.a_step([10.0, -20.0], 0) == pytest.approx(0.15)   # 0.1 to -0.05


def test_a_step_ends_have_one_neighbour():
    inverse = [0.20, 0.18, 0.10, 0.09]
    qs = [1 / value for value in inverse]
    assert trim.a_step(qs, 0) == pytest.approx(0.02)
    assert trim.a_step(qs, 3) == pytest.approx(0.01)


@pytest.mark.parametrize("qs, code", [
    ([8.0], 0),
    ([8.0, 0.0, 9.0], 1),
    ([8.0, math.inf, 9.0], 1),
    ([8.0, math.nan, 9.0], 0),
    ([8.0, "x", 9.0], 0),
    ([8.0, 9.0, 10.0], 3),
    ([8.0, 9.0, 10.0], -1),
    ([8.0, 9.0, 10.0], 1.0),
])
def test_a_step_refuses_bad_input(qs, code):
    with pytest.raises(TrimError, match="A step"):
        trim.a_step(qs, code)


def test_a_floor_is_the_lowest_codes_inverse_q():
    qs = [1 / value for value in INVERSE_EVEN]
    assert trim.a_floor(qs) == pytest.approx(INVERSE_EVEN[0])
    assert trim.a_floor(qs[::-1]) == pytest.approx(INVERSE_EVEN[-1])
    assert trim.a_floor([6.25, 8.0]) == pytest.approx(0.16)       # not 0.125 at code 1


def test_a_floor_keeps_the_sign_of_an_oscillating_pair():
    assert trim.a_floor([-20.0, -10.0]) == pytest.approx(-0.05)


@pytest.mark.parametrize("qs", [[], [0.0, 8.0], [math.inf, 8.0], [math.nan, 8.0], ["x", 8.0], None])
def test_a_floor_refuses_bad_input(qs):
    with pytest.raises(TrimError, match="A floor"):
        trim.a_floor(qs)


# -----------------------------------------------------------------------------
# Impulse records
# -----------------------------------------------------------------------------

def ring(q=8.0, f0=40e6, stop=trim.SEARCH_STOP):
    time = np.arange(0, stop + trim.MAX_STEP / 2, trim.MAX_STEP)
    alpha = math.pi * f0 / q
    after = np.clip(time - trim.KICK_START, 0, None)
    current = 1e-6 * np.exp(-alpha * after) * np.sin(2 * math.pi * f0 * math.sqrt(1 - 1 / (4 * q * q)) * after)
    return time, current


def test_impulses_end_early_except_the_whole_points(monkeypatch):
    asked = []

    def transients(name, runs, stops, environment):
        asked.append(list(stops))
        return [ring(stop=stop) for stop in stops]

    monkeypatch.setattr(trim, "transients", transients)
    found = trim.impulses([(8, 7), (8, 8), (8, 9)], {}, whole=[(8, 8)])
    assert asked == [[trim.SEARCH_STOP, trim.IMPULSE_STOP, trim.SEARCH_STOP]]
    assert found[(8, 7)]["q"] == pytest.approx(8.0, rel=0.01)
    assert found[(8, 8)]["q"] == pytest.approx(found[(8, 7)]["q"], rel=1e-3)


def test_search_stop_keeps_the_windows():
    assert trim.SEARCH_STOP >= trim.KICK_START + measure.RING_START + 0.5 / trim.F0_TARGET


# -----------------------------------------------------------------------------
# Trim overlays
# -----------------------------------------------------------------------------

DECK_ENVIRONMENT = {"header": "header.spice", "netlist": "cells.spice", "folder": Path("run")}


def control(runs):
    text = trim.deck("ac_x", runs, DECK_ENVIRONMENT)
    return text.split(".control\n")[1].splitlines()


def test_pin_levels():
    assert trim.pin_levels({"code_a": 8, "code_f": 3}) == {
        "a3": 1, "a2": 0, "a1": 0, "a0": 0, "f3": 0, "f2": 0, "f1": 1, "f0": 1}
    assert trim.pin_levels({"code_a": 3, "code_f": 8}) == {
        "a3": 0, "a2": 0, "a1": 1, "a0": 1, "f3": 1, "f2": 0, "f1": 0, "f0": 0}


def test_cards_carry_overlays_that_are_off():
    lines = trim.netlist(DECK_ENVIRONMENT).splitlines()
    for pin in trim.TRIM_PINS:
        assert f"Gtrim_{pin} 0 trim_{pin} vdd 0 0" in lines


def test_one_run_needs_no_overlay():
    lines = control([({"code_f": 8, "code_a": 8}, ["ac dec 200 2e+07 8e+07"])])
    assert not any(line.startswith("alter") or line == "op" for line in lines)


@pytest.mark.parametrize("first, second, moved", [
    ((8, 8), (3, 12), {"a2": 1, "f3": -1, "f1": 1, "f0": 1}),
    ((3, 12), (8, 8), {"a2": -1, "f3": 1, "f1": -1, "f0": -1}),
])
def test_codes_move_by_overlays_both_ways(first, second, moved):
    runs = [({"code_f": f, "code_a": a}, [f"ac dec 200 2e+07 8e+07 * f{f} a{a}"]) for f, a in (first, second)]
    lines = control(runs)
    assert not any(line.startswith(("alterparam", "reset")) for line in lines)

    # every pin flipped for the check, then all off for the first run
    check = lines.index("op")
    flipped = trim.pin_levels({"code_f": first[0], "code_a": first[1]})
    assert lines[check - 8:check] == [f"alter gtrim_{pin} gain = {(1 - 2 * level) / 1000:g}"
                                      for pin, level in flipped.items()]
    assert lines[check + 11:check + 19] == [f"alter gtrim_{pin} gain = 0" for pin in trim.TRIM_PINS]

    # the second run moves only the pins that change
    between = lines[lines.index(runs[0][1][0]) + 1:lines.index(runs[1][1][0])]
    assert between == [f"alter gtrim_{pin} gain = {step / 1000:g}" for pin, step in moved.items()]


def test_reset_clears_the_overlays():
    runs = [({"code_f": 8, "code_a": 8, "kick": 1e-5}, ["tran one"]),
            ({"code_f": 8, "code_a": 9, "kick": 1e-5}, ["tran two"]),
            ({"code_f": 8, "code_a": 9, "kick": 2e-5}, ["tran three"])]
    lines = control(runs)
    assert lines[lines.index("tran one") + 1:lines.index("tran two")] == ["alter gtrim_a0 gain = 0.001"]
    after_reset = lines[lines.index("tran two") + 1:lines.index("tran three")]
    assert after_reset[:2] == ["alterparam kick = 2e-05", "reset"]
    assert after_reset[2:] == [f"alter gtrim_{pin} gain = {0.001 if pin == 'a0' else 0:g}" for pin in trim.TRIM_PINS]


def test_overlay_check_passes_the_levels():
    trim.overlay_check(CASES / "trim_overlay.txt", {"code_f": 8, "code_a": 0})


@pytest.mark.parametrize("case, cards, message", [
    ("trim_overlay.txt", {"code_f": 7, "code_a": 0}, "trim_f3 .*trim_f2 .*trim_f1 .*trim_f0"),
    ("trim_overlay.txt", {"code_f": 8, "code_a": 15}, "trim_a3"),
    ("trim_overlay_pin_off.txt", {"code_f": 8, "code_a": 0}, "trim_f1 2.4 V"),
    ("trim_overlay_two_rows.txt", {"code_f": 8, "code_a": 0}, "2 rows"),
    ("trim_overlay_no_pin.txt", {"code_f": 8, "code_a": 0}, "level_f0"),
    ("trim_overlay_garbled.txt", {"code_f": 8, "code_a": 0}, "not a number"),
    ("trim_overlay_missing.txt", {"code_f": 8, "code_a": 0}, "No such file"),
])
def test_overlay_check_refuses_wrong_levels(case, cards, message):
    with pytest.raises(TrimError, match=message):
        trim.overlay_check(CASES / case, cards)


# -----------------------------------------------------------------------------
# AC figures
# -----------------------------------------------------------------------------

FREQ = np.logspace(np.log10(20e6), np.log10(80e6), 121)


@pytest.mark.parametrize("q", [3.0, 8.0, 12.0])
def test_bandwidth_q(q):
    assert trim.bandwidth_q(FREQ, response(FREQ, 40e6, q)) == pytest.approx(q, rel=0.01)


def test_bandwidth_q_negative_beyond_oscillation():
    assert trim.bandwidth_q(FREQ, response(FREQ, 40e6, -8.0)) == pytest.approx(-8.0, rel=0.01)


def test_bandwidth_q_needs_both_edges():
    with pytest.raises(TrimError, match="3 dB"):
        trim.bandwidth_q(FREQ, response(FREQ, 40e6, 0.5))


def test_bandwidth_q_needs_the_phase():
    with pytest.raises(TrimError, match="complex"):
        trim.bandwidth_q(FREQ, np.abs(response(FREQ, 40e6, 8.0)))


def test_bandwidth_q_peak_inside():
    with pytest.raises(TrimError, match="edge"):
        trim.bandwidth_q(FREQ, response(FREQ, 90e6, 8.0))


def test_amplitude_at():
    values = response(FREQ, 40e6, 8.0)
    assert trim.amplitude_at(FREQ, values, 40e6) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(TrimError):
        trim.amplitude_at(FREQ, values, 100e6)


# -----------------------------------------------------------------------------
# THD threshold
# -----------------------------------------------------------------------------

def test_threshold_crossing_either_order():
    points = [(2e-6, -50.0), (100e-6, -20.0), (10e-6, -36.0), (20e-6, -30.0)]
    expected = 10e-6 * 2 ** (1 / 6)
    assert trim.threshold_crossing(points, -35.0) == pytest.approx(expected)
    assert trim.threshold_crossing(points[::-1], -35.0) == pytest.approx(expected)


def test_threshold_crossing_uses_the_tightest_bracket():
    points = [(2e-6, -50.0), (12e-6, -34.0), (11e-6, -36.0), (100e-6, -20.0)]
    assert 11e-6 < trim.threshold_crossing(points, -35.0) < 12e-6


@pytest.mark.parametrize("points", [
    [(2e-6, -50.0), (100e-6, -40.0)],
    [(2e-6, -30.0), (100e-6, -20.0)],
    [(2e-6, -30.0), (100e-6, -40.0)],
    [],
    [(2e-6, math.nan), (100e-6, -20.0)],
    [(-2e-6, -50.0), (100e-6, -20.0)],
])
def test_threshold_crossing_must_be_bracketed(points):
    with pytest.raises(TrimError):
        trim.threshold_crossing(points, -35.0)


# -----------------------------------------------------------------------------
# Noise by device
# -----------------------------------------------------------------------------

def test_device_noise_sums_the_sources():
    devices = trim.device_noise(CASES / "trim_noise_devices.txt")
    assert devices["n.xdut.xcore.xb.xmpb.nsg13_lv_pmos"] == pytest.approx(math.sqrt(0.02 ** 2 + 0.2 ** 2 + 0.1 ** 2) * 1e-6)
    assert devices["n.xdut.xcore.xa.xmnt.nsg13_lv_nmos"] == pytest.approx(math.sqrt(0.01 ** 2 + 0.05 ** 2 + 0.02 ** 2) * 1e-6)
    assert devices["rs"] == pytest.approx(2e-8)
    assert len(devices) == 3


@pytest.mark.parametrize("case, message", [
    ("trim_noise_open.txt", "add to"),
    ("trim_noise_garbled.txt", "no noise figure"),
    ("trim_noise_no_total.txt", "no onoise_total"),
    ("trim_noise_missing.txt", "No such file"),
])
def test_device_noise_refuses_bad_files(case, message):
    with pytest.raises(TrimError, match=message):
        trim.device_noise(CASES / case)


def test_device_label():
    assert trim.device_label("n.xdut.xcore.xb.xmpb.nsg13_lv_pmos") == "xdut_xcore_xb_xmpb"
    assert trim.device_label("rs") == "rs"


# Roles of trim_noise_roles.txt, in nA: the halves and units add in power
NOISE_ROLES = {
    "xdut.xcore.xb.xmpb":      5.0,                                # 3 and 4
    "xdut.xcore.xq.xmq1":      2.0,                                # four units of 1
    "xdut.xcore.xq.xmq2":      13.0,                               # fixed units, 5 and 12
    "xdut.xcore.xq.xmq2t3":    10.0,                               # trim units, 6 and 8
    "xdut.xcore.xa.xmpcn":     7.0,                                # no p twin, so no side
    "xdut.xcore.xa.xca.r1":    math.hypot(2.0, 2.1),
    "xdut.xin":                5.0,                                # input stages, 3 and 4
    "xdut.xbias":              10.0,                               # bias block, 6 and 8
    "xld":                     15.0,                               # loads, 9 and 12
    "rs":                      13.0,                               # Norton resistors, 5 and 12
    "xmrefd":                  1.0,
}


def test_noise_roles_group_both_halves():
    roles = trim.role_noise(trim.device_noise(CASES / "trim_noise_roles.txt"))
    assert roles.keys() == NOISE_ROLES.keys()
    for role, value in NOISE_ROLES.items():
        assert roles[role] == pytest.approx(value * 1e-9, rel=1e-9), role


def test_noise_roles_either_order():
    devices = trim.device_noise(CASES / "trim_noise_roles.txt")
    backward = dict(reversed(list(devices.items())))
    assert trim.role_noise(backward) == pytest.approx(trim.role_noise(devices), rel=1e-12)
    assert trim.largest(trim.role_noise(backward), 3) == trim.largest(trim.role_noise(devices), 3)
    assert [role for role, _ in trim.largest(trim.role_noise(devices), 3)] == ["xld", "rs", "xdut.xcore.xq.xmq2"]


def test_noise_roles_keep_the_total():
    devices = trim.device_noise(CASES / "trim_noise_roles.txt")
    roles = trim.role_noise(devices)
    assert math.hypot(*roles.values()) == pytest.approx(math.hypot(*devices.values()), rel=1e-12)


def test_device_roles():
    names = ["n.xdut.xcore.xq.xmq2t3p_7.nsg13_lv_nmos", "n.xdut.xcore.xq.xmq2t3n_0.nsg13_lv_nmos",
             "n.xdut.xcore.xq.xmip3.nsg13_lv_pmos", "n.xdut.xcore.xq.xmin3.nsg13_lv_nmos",
             "n.xdut.xbias.xmnbp.nsg13_lv_nmos", "n.xlb.xmpref.nsg13_lv_pmos", "rta3"]
    assert list(trim.device_roles(names).values()) == [
        "xdut.xcore.xq.xmq2t3", "xdut.xcore.xq.xmq2t3", "xdut.xcore.xq.xmip3", "xdut.xcore.xq.xmin3",
        "xdut.xbias", "xlb", "rta3"]
    assert trim.device_label("xdut.xcore.xq.xmq2t3") == "xdut_xcore_xq_xmq2t3"


@pytest.mark.parametrize("devices", [
    {"rsp": math.nan, "rsn": 1e-9},
    {"rsp": -1e-9, "rsn": 1e-9},
    {"rsp": "1e-9", "rsn": None},
    {},
])
def test_noise_roles_refuse_bad_figures(devices):
    with pytest.raises(TrimError):
        trim.role_noise(devices)


def test_noise_roles_need_a_device_file():
    with pytest.raises(TrimError, match="No such file"):
        trim.role_noise(trim.device_noise(CASES / "trim_noise_missing.txt"))
    with pytest.raises(TrimError, match="no noise figure"):
        trim.role_noise(trim.device_noise(CASES / "trim_noise_garbled.txt"))


# -----------------------------------------------------------------------------
# ngspice logs
# -----------------------------------------------------------------------------

CLEAN_LOG = """Note: No compatibility mode selected!
Circuit: * busq trim: ac_f
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 121
ngspice-45 done
"""


def test_clean_log():
    assert trim.log_error(CLEAN_LOG) is None


@pytest.mark.parametrize("line", [
    'Too few parameters for subcircuit type "busq_bias" (instance: xxlb)',
    "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22: trouble with node \"na\"",
    "Error: no such vector onoise_spectrum",
    "Error: Could not find include file cells/busq.spice",
    "    Simulation interrupted due to error!",
])
def test_failed_log_names_its_line(line):
    assert trim.log_error(CLEAN_LOG + "\n" + line + "\n\nError: incomplete or empty netlist\n") == line.strip()


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_unknown_mode(capsys):
    assert trim.main(["trims"]) == 2
    assert trim.main([]) == 2
    assert capsys.readouterr().out == ""


def test_options():
    assert trim.options_of(["trim"]) == ("trim", {})
    assert trim.options_of(["trim", "--iref", "0.9", "--code-f", "15"]) == (
        "trim", {"iref_scale": 0.9, "code_f": 15})
    assert trim.options_of(["noise", "--code-f", "0"]) == ("noise", {"code_f": 0})


@pytest.mark.parametrize("arguments", [["trim", "--iref"], ["trim", "--iref", "x"], ["trim", "--iref", "-1"],
                                       ["trim", "--code-f", "16"], ["trim", "--code-f", "1.5"],
                                       ["trim", "--gain", "2"]])
def test_bad_options(arguments):
    with pytest.raises(TrimError):
        trim.options_of(arguments)


def test_peak_option():
    assert trim.options_of(["thd"]) == ("thd", {})
    assert trim.options_of(["thd", "--peak", "2e-6"]) == ("thd", {"peak": 2e-6})
    assert trim.options_of(["thd", "--code-f", "6", "--peak", "2e-05"]) == ("thd", {"code_f": 6, "peak": 20e-6})


@pytest.mark.parametrize("arguments", [["thd", "--peak"], ["thd", "--peak", "2u"], ["thd", "--peak", "0"],
                                       ["thd", "--peak", "-1e-5"], ["thd", "--peak", "nan"],
                                       ["thd", "--peak", "10"], ["trim", "--peak", "1e-5"],
                                       ["noise", "--peak", "1e-5"]])
def test_bad_peak_options(arguments):
    with pytest.raises(TrimError):
        trim.options_of(arguments)


def test_needs_the_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["trim"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "SIGNOFF_HEADER" in printed.err


# -----------------------------------------------------------------------------
# First peak of an impulse
# -----------------------------------------------------------------------------

def test_first_peak_small_on_decaying_ring_fails():
    with pytest.raises(TrimError, match="first peak"):
        trim.check_first_peak({"q": 8.0, "peak": 1e-6, "largest": 4e-6}, "impulse")


def test_first_peak_half_of_largest_passes():
    trim.check_first_peak({"q": 8.0, "peak": 2e-6, "largest": 4e-6}, "impulse")


def test_first_peak_growing_ring_passes():
    trim.check_first_peak({"q": math.inf, "peak": 1e-6, "largest": 8e-5}, "impulse")


# -----------------------------------------------------------------------------
# Single-ended and fully differential decks
# -----------------------------------------------------------------------------

SETTINGS = {"header": "header.spice", "netlist": "cells.spice", "tone_mid": 2e-6, "kick": 1e-5}


def test_filter_option():
    assert trim.options_of(["trim", "--filter", "fd"]) == ("trim", {"variant": "fd"})
    assert trim.options_of(["noise", "--filter", "se"]) == ("noise", {"variant": "se"})
    for value in ("nokit", "FD", ""):
        with pytest.raises(TrimError):
            trim.options_of(["trim", "--filter", value])


def test_single_ended_deck_drives_in_and_reads_vout():
    lines = trim.netlist(SETTINGS).splitlines()
    assert f".include {trim.FIXTURE}" in lines
    assert "Hsense nout 0 Vout 1" in lines
    assert "Imid   0 in sin(0 {tone_mid} 40000000)" in lines
    assert not any("inp" in line or "inn" in line for line in lines)
    assert trim.write_output("a.txt", trim.SINGLE_ENDED) == ["wrdata a.txt i(vout)"]


def test_differential_deck_drives_in_antiphase_and_reads_the_difference():
    lines = trim.netlist(SETTINGS | {"variant": "fd"}).splitlines()
    assert f".include {trim.FIXTURE_FD}" in lines
    assert "Imidp   0 inp sin(0 {tone_mid} 40000000)" in lines
    assert "Imidn   0 inn sin(0 {-tone_mid} 40000000)" in lines
    assert any(line.startswith("Ikickp  0 inp pwl(") and line.count("{kick}") == 1 for line in lines)
    assert any(line.startswith("Ikickn  0 inn pwl(") and line.count("{-kick}") == 1 for line in lines)
    # nout = v(outp sense) - v(outn sense): the second source's sign is negative
    assert "Hsensep nout nsense Voutp 1" in lines and "Hsensen nsense 0 Voutn -1" in lines
    assert trim.write_output("a.txt", trim.DIFFERENTIAL) == ["let iout = i(voutp) - i(voutn)", "wrdata a.txt iout"]

