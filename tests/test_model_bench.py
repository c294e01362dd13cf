# ==============================================================================
# test_model_bench.py       netlist readers of the model bench
# ==============================================================================

from pathlib import Path

import pytest

from busq import model_bench as bench
from busq.trim import TrimError

CASES = Path(__file__).parent / "cases" / "model_bench"


def test_core_body_keeps_the_core_lines_with_continuations():
    ports, body = bench.core_body(CASES / "core.spice")
    assert ports == ["vdd", "vss", "in", "out"]
    assert body[0] == "Xa.xmn1 na in vss vss sg13_lv_nmos w=1u l=1u ng=1"
    assert len(body) == 4


def test_nets_of_reads_devices_and_capacitors():
    _, body = bench.core_body(CASES / "core.spice")
    assert bench.nets_of(body) == ["in", "na", "vss", "xb.nc"]


@pytest.mark.parametrize("name", ["no_core.spice", "empty_core.spice", "absent.spice"])
def test_a_missing_core_fails(name):
    with pytest.raises((TrimError, OSError)):
        bench.core_body(CASES / name)


def test_probe_names_follow_the_fixture():
    assert bench.probe_of("vss") is None
    assert bench.probe_of("vbq") == "v(iref)"
    assert bench.probe_of("trim_a2") == "v(trim_a2)"
    assert bench.probe_of("xb.nc") == "v(xdut.xcore.xb.nc)"


def test_printed_reads_values_and_refuses_missing_or_garbled_ones():
    text = "foo = 1.5e-3\nbar = nan\nbaz = 2\n"
    assert bench.printed(text, ["foo", "baz"]) == {"foo": 1.5e-3, "baz": 2.0}
    with pytest.raises(TrimError):
        bench.printed(text, ["bar"])
    with pytest.raises(TrimError):
        bench.printed(text, ["qux"])


def test_mismatch_header_switches_only_the_mos_sections_and_sets_the_seed(tmp_path):
    environment = {"header": CASES / "header.spice", "folder": tmp_path}
    text = bench.mismatch_header(environment, 7).read_text()
    assert "mos_tt_mismatch" in text
    assert "res_typ\n" in text
    assert "seed=7 " in text and "seed=1" not in text
