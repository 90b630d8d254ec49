"""Tests of the crossing table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossings  # noqa: E402

IVS_LOG = """
Circuit: * run at ff, 1.32 v, -20 c

No. of Data Rows : 121
g                   =  1.744516e+00
vz_v                =  9.337746e-02
g = 1.74452
vz_v = 0.0933775
viv550_v = 0.263693
Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
Node                                   Voltage
vdda                                      1.32
settle_ns = 8.80621
"""

PKD_LOG = """
droop_mv = 0.41    (limit 1)
error: no oscillation at HOLD - VZ = 0
f0_mhz = nan
"""

GARBLED_LOG = """
\x00\x17g ==== 1.7
vz_v = 0.09.3
ngspice stopped: timestep too small
= 1.2
"""


def write_log(root, bench, corner, text):
    path = crossings.log_path(root, bench, corner)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_known_log_gives_its_figures():
    figures, errors = crossings.read_figures(IVS_LOG)
    assert figures == {
        "g": pytest.approx(1.74452),
        "vz_v": pytest.approx(0.0933775),
        "viv550_v": pytest.approx(0.263693),
        "settle_ns": pytest.approx(8.80621),
    }
    assert errors == []


def test_limit_notes_errors_and_nan_are_kept_apart():
    figures, errors = crossings.read_figures(PKD_LOG)
    assert figures == {"droop_mv": pytest.approx(0.41)}
    assert errors == ["error: no oscillation at HOLD - VZ = 0", "f0_mhz is nan"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(crossings.RunError, match="no log"):
        crossings.read_log(crossings.log_path(tmp_path, "blk_ivs", "fast_cold"))


def test_garbled_log_fails(tmp_path):
    path = write_log(tmp_path, "blk_ivs", "fast_cold", GARBLED_LOG)
    with pytest.raises(crossings.RunError, match="no figures"):
        crossings.read_log(path)


def test_run_must_name_bench_and_corner():
    assert crossings.parse_run("blk_vco:fast_cold") == ("blk_vco", "fast_cold")
    for run in ("blk_vco", "blk_vco:", ":fast_cold", "a:b:c"):
        with pytest.raises(crossings.RunError):
            crossings.parse_run(run)


def test_table_holds_every_run_and_fails_on_a_missing_one(tmp_path, capsys):
    write_log(tmp_path, "blk_ivs", "slow_cold", IVS_LOG)
    write_log(tmp_path, "blk_ivs", "fast_cold", IVS_LOG.replace("1.74452", "1.7311"))
    write_log(tmp_path, "droop", "fast_cold", PKD_LOG)
    runs = ["blk_ivs:slow_cold", "blk_ivs:fast_cold", "droop:fast_cold", "droop:slow_cold"]
    status = crossings.main(["--root", str(tmp_path), *runs])
    assert status == 1

    table = (tmp_path / "table.txt").read_text().splitlines()
    assert table[0].split() == ["blk_ivs", "slow_cold", "fast_cold"]
    assert table[1].split() == ["g", "1.745", "1.731"]
    assert ["droop", "fast_cold", "slow_cold"] == next(
        line.split() for line in table if line.startswith("droop")
    )
    assert "  slow_cold: no log" in table
    assert "  fast_cold: error: no oscillation at HOLD - VZ = 0" in table

    output = capsys.readouterr().out
    assert "blk_ivs at slow_cold: 4 figures" in output
    assert "1 of 4 runs failed or gave no figures:" in output


def test_voided_run_keeps_its_figures_and_fails(tmp_path, capsys):
    write_log(tmp_path, "blk_row", "ss_vdda_high", "ipk                 =  2.576498e-08\n")
    (tmp_path / "blk_row" / "ss_vdda_high.rc").write_text("1\n")
    (tmp_path / "blk_row" / "ss_vdda_high.txt").write_text(
        "blk_row ss_vdda_high: ngspice: error: word line never reached 90 %\n"
    )
    assert crossings.main(["--root", str(tmp_path), "blk_row:ss_vdda_high"]) == 1
    table = (tmp_path / "table.txt").read_text().splitlines()
    assert table[1].split() == ["ipk", "2.576e-08"]
    assert table[2].startswith("  ss_vdda_high: signoff sim exited 1 (blk_row ss_vdda_high: ngspice")
    assert "1 figures, signoff sim exited 1" in capsys.readouterr().out


def test_passing_exit_status_is_no_failure(tmp_path):
    write_log(tmp_path, "blk_hdr", "fast_cold", "rmh_ohm = 2.33\n")
    (tmp_path / "blk_hdr" / "fast_cold.rc").write_text("0\n")
    assert crossings.main(["--root", str(tmp_path), "blk_hdr:fast_cold"]) == 0


def test_table_passes_when_every_run_gave_figures(tmp_path):
    write_log(tmp_path, "blk_ivs", "tt_rc_wcs", IVS_LOG)
    out = tmp_path / "table" / "crossings.txt"
    assert crossings.main(["--root", str(tmp_path), "--out", str(out), "blk_ivs:tt_rc_wcs"]) == 0
    assert out.read_text().startswith("blk_ivs")
