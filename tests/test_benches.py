"""Checks on the channel benches' shared control files."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRAN = re.compile(r"^tran .*$", re.M)


def tran_lines(name):
    return TRAN.findall((ROOT / "benches" / name).read_text())


def test_edge_stop_runs_the_same_transient():
    # the measurement's transient (kw_edges.ctl) and the ripple bench's (kw_tran.ctl) take the
    # same step control; top_bench.py reads it from kw_tran.ctl
    assert tran_lines("kw_tran.ctl") == ["tran 1n $t_stop 0 10n"]
    assert tran_lines("kw_edges.ctl") == tran_lines("kw_tran.ctl")


def test_measurement_ends_at_the_sixth_edge():
    text = (ROOT / "benches" / "kw_measure.ctl").read_text()
    assert ".include $ROOT/benches/kw_edges.ctl" in text
    assert not TRAN.findall(text)
    assert "edge_rises lt 6" in (ROOT / "benches" / "kw_edges.ctl").read_text()
