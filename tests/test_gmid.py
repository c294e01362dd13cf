# -----------------------------------------------------------------------------
# test_gmid.py    gm/ID table reading and lookup
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from tools import gmid  # noqa: E402

HEADER = ",".join(gmid.COLUMNS)


def _synthetic_rows():
    """L = 1 um: gm/ID = 25 - 30*(vgs-0.2), ID/W = 1e-8*exp(10*(vgs-0.2)),
    fT = 1e9*2**((vgs-0.2)/0.1), gm/gds = 10 + 100*(vgs-0.2), vgs 0.2..0.8.
    A first row at vgs = 0.1 sits below the gm/ID peak (weak-inversion wiggle).
    L = 0.5 um: the same with ID/W doubled and fT halved, to catch a wrong L.
    """
    rows = []
    for l_um, k_id, k_ft in ((0.5, 2.0, 0.5), (1.0, 1.0, 1.0)):
        rows.append((l_um, 0.1, k_id * 5e-9, 24.0, k_ft * 5e8, 9.0))
        for i in range(7):
            x = 0.1 * i
            rows.append((l_um, 0.2 + x, k_id * 1e-8 * math.exp(10 * x),
                         25 - 30 * x, k_ft * 1e9 * 2 ** (x / 0.1), 10 + 100 * x))
    return rows


@pytest.fixture
def table_path(tmp_path):
    p = tmp_path / "synthetic.csv"
    lines = [gmid.GENERATOR_LINE, "# synthetic", HEADER]
    lines += [",".join(repr(v) for v in r) for r in _synthetic_rows()]
    p.write_text("\n".join(lines) + "\n")
    return p


def test_lookup_known_answer(table_path):
    t = gmid.read_table(table_path)
    r = gmid.lookup(t, 1.0, 17.5)          # halfway between grid rows: vgs = 0.45
    assert r["l_um"] == 1.0
    assert r["gm_id_per_v"] == 17.5
    assert r["vgs_v"] == pytest.approx(0.45, rel=1e-9)
    assert r["id_a_per_um"] == pytest.approx(1e-8 * math.exp(2.5), rel=1e-9)
    assert r["ft_hz"] == pytest.approx(1e9 * 2 ** 2.5, rel=1e-9)
    assert r["gm_gds"] == pytest.approx(35.0, rel=1e-9)
    r5 = gmid.lookup(t, 0.5, 17.5)         # the other L: ID/W doubled, fT halved
    assert r5["id_a_per_um"] == pytest.approx(2e-8 * math.exp(2.5), rel=1e-9)
    assert r5["ft_hz"] == pytest.approx(0.5e9 * 2 ** 2.5, rel=1e-9)


def test_lookup_ends_and_plateau(table_path):
    t = gmid.read_table(table_path)
    assert gmid.gm_id_range(t, 1.0) == pytest.approx((7.0, 25.0))
    assert gmid.lookup(t, 1.0, 25.0)["vgs_v"] == pytest.approx(0.2)
    assert gmid.lookup(t, 1.0, 7.0)["vgs_v"] == pytest.approx(0.8)
    # 24.5 /V lies on the branch above the peak, not before it
    assert gmid.lookup(t, 1.0, 24.5)["vgs_v"] == pytest.approx(0.2 + 0.5 / 30)


@pytest.mark.parametrize("l_um, gm_id", [(1.0, 25.5), (1.0, 6.9), (1.0, float("nan")),
                                         (0.13, 12.0), (2.0, 12.0)])
def test_lookup_out_of_range_or_absent_l(table_path, l_um, gm_id):
    t = gmid.read_table(table_path)
    with pytest.raises(ValueError):
        gmid.lookup(t, l_um, gm_id)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="tools/gmid.py"):
        gmid.read_table(tmp_path / "nope.csv")


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    "# only a comment\n",
    HEADER + "\n",                                        # no rows
    "l_um,vgs_v,id,gm_id_per_v,ft_hz,gm_gds\n1,0.5,1e-6,10,1e9,30\n",   # bad header
    HEADER + "\n1,0.5,1e-6,10,1e9\n",                     # short row
    HEADER + "\n1,0.5,1e-6,10,1e9,30,7\n",                # long row
    HEADER + "\n1,0.5,abc,10,1e9,30\n",                   # not a number
    HEADER + "\n1,0.5,nan,10,1e9,30\n",                   # not finite
    HEADER + "\n1,0.5,-1e-6,10,1e9,30\n",                 # negative current
])
def test_garbled_file(tmp_path, text):
    p = tmp_path / "bad.csv"
    p.write_text(text)
    with pytest.raises(ValueError, match="bad.csv"):
        gmid.read_table(p)


def test_binary_file(tmp_path):
    p = tmp_path / "bin.csv"
    p.write_bytes(b"\xff\xfe\x00\x81garbage")
    with pytest.raises(ValueError):
        gmid.read_table(p)


@pytest.mark.parametrize("device", gmid.DEVICES)
@pytest.mark.parametrize("condition", list(gmid.CONDITIONS))
def test_committed_tables_read(device, condition):
    p = REPO / "gmid" / f"{device}_{condition}.csv"
    assert p.read_text().splitlines()[0] == gmid.GENERATOR_LINE
    t = gmid.read_table(p)
    assert gmid.lengths(t) == pytest.approx(list(gmid.LENGTHS_UM))


def test_committed_nmos_typ_sane():
    t = gmid.read_table(REPO / "gmid" / "sg13_lv_nmos_typ.csv")
    for l_um in gmid.LENGTHS_UM:
        rows = [r for r in t if abs(r["l_um"] - l_um) < 1e-9]
        low = min(rows, key=lambda r: r["id_a_per_um"])
        high = max(rows, key=lambda r: r["id_a_per_um"])
        assert 15 < low["gm_id_per_v"] < 40, (l_um, low)    # weak inversion
        assert high["gm_id_per_v"] < 8, (l_um, high)        # strong inversion
        assert all(r["id_a_per_um"] >= 1e-9 for r in rows)


def test_deck_geometry_and_corner():
    deck = gmid.build_deck("sg13_lv_pmos", "slow_cold", "/kit/cornerMOSlv.lib")
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in deck
    assert ".temp -20" in deck
    inst = [ln for ln in deck.splitlines() if ln.startswith("X")]
    assert len(inst) == 4
    for ln, l_um in zip(inst, gmid.LENGTHS_UM):
        assert " sg13_lv_pmos " in ln and f" l={l_um:g}u " in ln
        for key in ("w=1e-05", "ng=1", "as=3.4e-12", "ad=3.4e-12",
                    "ps=2.068e-05", "pd=2.068e-05"):
            assert key in ln.split(), (key, ln)
    assert "@n.x4.nsg13_lv_pmos[cgg]" in deck
    assert "dc VGATE 0.1 1.2 0.01" in deck


def test_sweep_output_checks(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.check_log("Note: ok\nError: no such vector @n.x1.nsg13_lv_nmos[gm]\n")
    gmid.check_log("Note: No compatibility mode selected!\nNo. of Data Rows : 111\n")
    with pytest.raises(gmid.GmidError, match="no data"):
        gmid.parse_sweep(tmp_path / "none.dat", "sg13_lv_nmos")
    vecs = gmid.vectors("sg13_lv_nmos")
    short = tmp_path / "short.dat"
    row = " ".join(["1e-6"] * len(vecs))
    short.write_text(" v-sweep " + " ".join(vecs) + "\n"
                     + "".join(f" {0.1 + 0.01 * k:.2f} {row}\n" for k in range(5)))
    with pytest.raises(gmid.GmidError, match="sweep points"):
        gmid.parse_sweep(short, "sg13_lv_nmos")
