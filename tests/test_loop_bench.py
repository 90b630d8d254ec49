"""Tests of the loop-gain bench's netlist split and margins"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kwmeas  # noqa: E402
import loop_bench  # noqa: E402

FREQ = np.logspace(2, 10, 321)

NETLIST = """* cells
.subckt kw_ivs VDDA VSNS VIV VZ ISNK EN VSS
X12 b g x VDDA sg13_lv_pmos w=4u l=0.5u
X49 a x VIV VDDA sg13_lv_pmos w=4u l=0.5u
X61 foot nb x VSS sg13_lv_nmos w=2u l=2u
Cw63 VIV x 1.8e-16
.ends
.subckt kw_pkd VIV HOLD PD_RST ITAIL ILIM EN VDDM VSS
X49 na x VIV VDDM sg13_lv_pmos w=4u l=0.13u
.ends
"""


def loaded_loop(gm=2e-3, r_out=10e3, c_out=1e-12, r_in=20e3, c_in=0.5e-12, pole_hz=10e6):
    """What Tian's probe reads on a transconductor loop whose break is loaded on both sides."""
    s = 2j * np.pi * FREQ
    z_out = 1 / (1 / r_out + s * c_out)
    z_in = 1 / (1 / r_in + s * c_in)
    forward = gm / (1 + s / (2 * np.pi * pole_hz))

    # 1 V in series: receiver = driver + 1
    receiver_v = 1 / (1 + z_out * forward + z_out / z_in)
    driver_v = receiver_v - 1

    # 1 A into the driver side; the probe's current runs from receiver to driver
    node = 1 / (forward + 1 / z_out + 1 / z_in)
    probe_i = -node / z_in
    exact = forward * z_out * z_in / (z_out + z_in)
    return driver_v, receiver_v, probe_i, exact


def two_pole(gain, first_hz, second_hz):
    s = 1j * FREQ
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_double_injection_gives_the_loaded_loop_gain():
    driver_v, receiver_v, probe_i, exact = loaded_loop()
    gain = loop_bench.double_injection(driver_v, receiver_v, probe_i)
    assert np.max(np.abs(gain / exact - 1)) < 1e-9


def test_voltage_injection_alone_would_read_high():
    # the receiver loads the break, so the series run alone overstates the gain by Zo/Zi
    driver_v, receiver_v, _, exact = loaded_loop()
    assert abs(-driver_v[0] / receiver_v[0]) > 1.4 * abs(exact[0])


def test_margin_of_a_two_pole_loop():
    # crossover at the second pole: 45 deg from it, 89.99 deg from the first
    gain = np.sqrt(2) * np.sqrt(1 + 1e8)
    values = two_pole(gain, 1e3, 1e7)
    margin, crossing, low_db = loop_bench.margins(FREQ, values)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(1e4)) - 45, abs=0.2)
    assert crossing == pytest.approx(1e7, rel=0.02)
    assert low_db == pytest.approx(20 * np.log10(abs(values[0])), abs=0.01)


def test_double_gain_moves_the_crossing_and_the_margin():
    gain = np.sqrt(2) * np.sqrt(1 + 1e8)
    margin, crossing, _ = loop_bench.margins(FREQ, two_pole(2 * gain, 1e3, 1e7))
    assert crossing > 1.4e7
    assert margin < 40


def test_positive_loop_fails():
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.margins(FREQ, -two_pole(1e4, 1e3, 1e7))


def test_loop_below_unity_fails():
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.margins(FREQ, two_pole(0.5, 1e3, 1e7))


def test_loop_above_unity_at_the_last_point_fails():
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.margins(FREQ, two_pole(1e4, 1e9, 1e11))


def test_loop_gain_that_is_not_finite_fails():
    values = two_pole(1e4, 1e3, 1e7)
    values[5] = np.nan
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.margins(FREQ, values)


@pytest.mark.parametrize("first, second", [((60.0, 3e7, 20.0), (48.0, 5e7, 30.0)),
                                           ((48.0, 5e7, 30.0), (60.0, 3e7, 20.0))])
def test_worst_point_takes_the_smaller_margin(first, second):
    tag, result = loop_bench.worst_point({"row0": first, "row550": second})
    assert result[0] == 48.0
    assert tag == ("row550" if second[0] < first[0] else "row0")


def test_split_moves_the_one_gate_inside_its_cell():
    text = loop_bench.split_gate(NETLIST, "kw_ivs", "x", "viv", "x_loop")
    lines = text.splitlines()
    assert "X49 a x_loop VIV VDDA sg13_lv_pmos w=4u l=0.5u" in lines
    assert "X12 b g x VDDA sg13_lv_pmos w=4u l=0.5u" in lines
    assert "X61 foot nb x VSS sg13_lv_nmos w=2u l=2u" in lines
    assert "X49 na x VIV VDDM sg13_lv_pmos w=4u l=0.13u" in lines


def test_split_reads_a_schematic_netlist():
    schematic = ".subckt kw_vco HOLD VZ\nXMNFH DH YH SF VSS sg13_lv_nmos w=16u l=2u ng=1 m=1\n" \
                "XMNCH EH YH SC VSS sg13_lv_nmos w=16u l=2u ng=1 m=1\n.ends\n"
    text = loop_bench.split_gate(schematic, "kw_vco", "yh", "dh", "yh_loop")
    assert "XMNFH DH yh_loop SF VSS sg13_lv_nmos w=16u l=2u ng=1 m=1" in text
    assert "XMNCH EH YH SC VSS" in text


@pytest.mark.parametrize("cell, gate, other", [("kw_ivs", "x", "vz"), ("kw_vco", "x", "viv"),
                                               ("kw_ivs", "g", "b")])
def test_split_needs_exactly_one_device(cell, gate, other):
    # no such device, no such cell, and two fingers of M2 on the same nets
    netlist = NETLIST.replace("X12 b g x", "X12 b g x VDDA sg13_lv_pmos\nX13 b g x")
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.split_gate(netlist, cell, gate, other, "net_loop")


def test_garbled_break_fails():
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.parse_split("kw_ivs/x")


def write_point(folder, tag, driver_v, receiver_v, probe_i):
    for run in ("voltage", "current"):
        columns = []
        for vector in (driver_v, receiver_v, probe_i):
            columns += [FREQ, vector.real, vector.imag]
        np.savetxt(folder / f"{tag}_{run}.txt", np.column_stack(columns))


def test_evaluate_reads_every_announced_point(tmp_path):
    driver_v, receiver_v, probe_i, exact = loaded_loop()
    write_point(tmp_path, "row0", driver_v, receiver_v, probe_i)
    log = "loop point row0\nloop_done = 1\n"
    results, (tag, result) = loop_bench.evaluate(tmp_path, log)
    assert tag == "row0"
    assert result == loop_bench.margins(FREQ, exact)


def test_unfinished_deck_fails(tmp_path):
    driver_v, receiver_v, probe_i, _ = loaded_loop()
    write_point(tmp_path, "row0", driver_v, receiver_v, probe_i)
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.evaluate(tmp_path, "loop point row0\n")


def test_missing_point_file_fails(tmp_path):
    driver_v, receiver_v, probe_i, _ = loaded_loop()
    write_point(tmp_path, "row0", driver_v, receiver_v, probe_i)
    (tmp_path / "row0_current.txt").unlink()
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.evaluate(tmp_path, "loop point row0\nloop_done = 1\n")


def test_garbled_point_file_fails(tmp_path):
    (tmp_path / "row0_voltage.txt").write_text("1e3 0.5 nan\n2e3 0.4\n")
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.read_columns(tmp_path / "row0_voltage.txt")


def test_deck_that_announces_no_point_fails(tmp_path):
    with pytest.raises(kwmeas.MeasureError):
        loop_bench.evaluate(tmp_path, "loop_done = 1\n")
