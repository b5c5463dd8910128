# ==============================================================================
# test_hand.py : schematic reading, fits and comparisons by hand
# ==============================================================================
import math

import pytest

from tailcheck import ROOT
from tailcheck.catalog import Entry
from tailcheck.cells import cml_buf
from tailcheck.char import hand

CELLS    = ROOT / "cells"
BENCHES  = ROOT / "benches"
BUF      = CELLS / "cml_buf_1.cdl"
NETLIST  = ROOT / "build" / "extracted" / "cml_buf_1.spice"
BUF_L     = 5.665                       # um, each load of cml_buf_1.cdl
DLAT_L    = 6.735                       # um, each load of cml_dlat_1.cdl
BUF_LOAD  = 260 * BUF_L / 0.506 + 2 * 35 / 0.5
DLAT_LOAD = 260 * DLAT_L / 0.506 + 2 * 35 / 0.5


def entry(name="cml_buf_1", n=2, i_ref_na=50000):
    return Entry(name=name, ports=(), inputs=(), outputs=(), pairs=(), bias_inputs=(), current_outputs=(),
                 tail_na=n * i_ref_na, n=n, i_ref_na=i_ref_na)


def cells_with(tmp_path, cell, old, new):
    """A cells folder holding one schematic with a line changed."""
    text = (CELLS / f"{cell}.cdl").read_text()
    assert old in text, f"{cell}.cdl has no '{old}'"
    (tmp_path / f"{cell}.cdl").write_text(text.replace(old, new, 1))
    return tmp_path


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [("3.6u", 3.6e-6), ("10.8U", 10.8e-6), ("2f", 2e-15), ("1meg", 1e6),
                                         ("4", 4.0), ("1.5e-3", 1.5e-3), (".5n", 0.5e-9)])
def test_spice_number(text, value):
    assert hand.spice_number(text, "here") == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.6x", "u", "", "3.6um", "1.2.3"])
def test_garbled_number_fails(text):
    with pytest.raises(hand.HandError, match="here: .* is not a number"):
        hand.spice_number(text, "here")


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------
def test_buffer_schematic():
    devices = hand.read_cdl(BUF, "cml_buf_1")
    sizes   = cml_buf.BUF_1
    assert hand.tail_device("cml_buf_1") == pytest.approx((sizes.tail_width * 1e-9, sizes.tail_length * 1e-9,
                                                           sizes.tail_fingers))
    assert devices["RR2"].nodes == ("Y", "VDD", "VDD")
    assert devices["RR2"].params["w"] == pytest.approx(sizes.load_width * 1e-9)


def test_continuation_line(tmp_path):
    ng    = f"ng={cml_buf.BUF_1.tail_fingers}"
    cells = cells_with(tmp_path, "cml_buf_1", f"{ng}\nMT2", f"\n+ {ng}\nMT2")
    assert hand.tail_device("cml_buf_1", cells) == pytest.approx(hand.tail_device("cml_buf_1"))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(hand.HandError, match="none.cdl: file not found"):
        hand.read_cdl(tmp_path / "none.cdl", "cml_buf_1")


@pytest.mark.parametrize("old, new, says", [
    ("MT1 TAIL IREF VSS VSS", "MT1 TAIL IREF VSS", "as a MOS or resistor line"),
    ("RR2 Y VDD VDD rppd w=0.5u", "RR2 Y rppd w=0.5u", "as a MOS or resistor line"),
    ("u\nRR2", "q\nRR2", "is not a number"),
    (" w=", " w= ", "as name=value"),
    ("MR IREF", "CR IREF", "as a MOS or resistor line"),
    ("* loads over the well", "loads over the well", "as a MOS or resistor line"),
    (".ENDS", "", "no complete .SUBCKT"),
    (".SUBCKT cml_buf_1", ".SUBCKT cml_buf_2", "expected one .SUBCKT cml_buf_1"),
    (".ENDS", ".ENDS\nMX A B C D nmos w=1u", "outside .SUBCKT"),
])
def test_garbled_schematic_fails(tmp_path, old, new, says):
    cells = cells_with(tmp_path, "cml_buf_1", old, new)
    with pytest.raises(hand.HandError, match=says):
        hand.read_cdl(cells / "cml_buf_1.cdl", "cml_buf_1")


def test_missing_tail_device_fails(tmp_path):
    cells = cells_with(tmp_path, "cml_buf_1", "MT1 TAIL", "MT9 TAIL")
    with pytest.raises(hand.HandError, match="no tail device MT1"):
        hand.tail_device("cml_buf_1", cells)


def test_fingerless_tail_fails(tmp_path):
    ng    = f" ng={cml_buf.BUF_1.tail_fingers}\nMT2"
    cells = cells_with(tmp_path, "cml_buf_1", ng, "\nMT2")
    with pytest.raises(hand.HandError, match="MT1 has no ng"):
        hand.tail_device("cml_buf_1", cells)


# ------------------------------------------------------------------------------
# Loads and swing
# ------------------------------------------------------------------------------
def test_load_from_rule_table(rules):
    assert hand.rppd_ohm(rules, 0.5e-6, BUF_L * 1e-6) == pytest.approx(BUF_LOAD)
    assert hand.rppd_ohm(rules, 0.5e-6, DLAT_L * 1e-6) == pytest.approx(DLAT_LOAD)
    assert hand.load_ohms(rules, "cml_buf_1") == pytest.approx({"RR1": BUF_LOAD, "RR2": BUF_LOAD})
    assert hand.load_ohms(rules, "cml_dlat_1") == pytest.approx({"RR1": DLAT_LOAD, "RR2": DLAT_LOAD})
    assert hand.load_on(rules, "cml_buf_1", "Y") == pytest.approx(BUF_LOAD)
    assert hand.load_on(rules, "cml_dlat_1", "Q_N") == pytest.approx(DLAT_LOAD)


def test_hand_swing_is_tail_times_load(rules):
    least, most = hand.hand_swing(rules, entry())
    assert least == pytest.approx(100e-6 * BUF_LOAD) and most == pytest.approx(least)


@pytest.mark.parametrize("load", ["RR1", "RR2"])
def test_unequal_loads_give_least_and_greatest(rules, tmp_path, load):
    text  = BUF.read_text()
    lines = [line.replace(f"l={BUF_L}u", "l=6.0u") if line.startswith(load) else line for line in text.splitlines()]
    (tmp_path / "cml_buf_1.cdl").write_text("\n".join(lines) + "\n")
    cells = tmp_path
    longer = 100e-6 * hand.rppd_ohm(rules, 0.5e-6, 6.0e-6)
    assert hand.hand_swing(rules, entry(), cells) == pytest.approx((100e-6 * BUF_LOAD, longer))


def test_load_without_length_fails(rules, tmp_path):
    cells = cells_with(tmp_path, "cml_buf_1", f"RR2 Y VDD VDD rppd w=0.5u l={BUF_L}u", "RR2 Y VDD VDD rppd w=0.5u")
    with pytest.raises(hand.HandError, match="load RR2 has no l"):
        hand.load_ohms(rules, "cml_buf_1", cells)


def test_cell_without_load_fails(rules):
    with pytest.raises(hand.HandError, match="cml_ibias_4: no rppd load"):
        hand.load_ohms(rules, "cml_ibias_4")


def test_cell_without_tail_fails():
    with pytest.raises(hand.HandError, match="cml_tap: no tail"):
        hand.tail_current(entry("cml_tap", 0, 0))


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def line_points(lam, i0=50e-6, vsup=1.2, steps=40):
    return [(vsup * k / steps, i0 * (1 + lam * vsup * k / steps)) for k in range(1, steps + 1)]


def test_lambda_of_a_straight_line():
    points = line_points(0.09)
    points[0] = (points[0][0], 1e-6)            # below the fit range, ignored
    assert hand.fit_lambda(points, vdsat=0.25, vsup=1.2) == pytest.approx(0.09)
    assert hand.fit_lambda(points, vdsat=-0.25, vsup=1.2) == pytest.approx(0.09)


def test_lambda_with_too_few_points_fails():
    with pytest.raises(hand.HandError, match="at least 8 needed"):
        hand.fit_lambda(line_points(0.09), vdsat=1.0, vsup=1.2)


def test_mirror_error_sign():
    assert hand.mirror_error(0.1, 0.5, 0.6) == pytest.approx(1.05 / 1.06 - 1)
    assert hand.mirror_error(0.1, 0.6, 0.5) > 0 > hand.mirror_error(0.1, 0.5, 0.6)


def ekv_points(vt, n=1.3, ut=0.0257, step=0.002):
    """A charge-model curve from deep weak inversion, threshold at vt."""
    volts = [vt - 0.5 + k * step for k in range(round(1.0 / step))]
    return [(v, 1e-6 * math.log1p(math.exp((v - vt) / (2 * n * ut))) ** 2) for v in volts]


@pytest.mark.parametrize("vt", [0.30, 0.45])
def test_threshold_of_a_charge_model(vt):
    assert hand.vth_gm_over_id(ekv_points(vt)) == pytest.approx(vt, abs=1e-3)


def test_threshold_of_an_exponential_fails():
    points = [(k * 0.002, 1e-9 * math.exp(k * 0.002 / 0.035)) for k in range(1, 200)]
    with pytest.raises(hand.HandError, match="never falls"):
        hand.vth_gm_over_id(points)


def test_threshold_of_a_zero_current_fails():
    points = ekv_points(0.3)
    points[5] = (points[5][0], 0.0)
    with pytest.raises(hand.HandError, match="at or below zero"):
        hand.vth_gm_over_id(points)


def test_sweep_points_need_figures():
    assert hand.sweep_points({"vds_1": 0.1, "id_1": 1e-6, "vds_2": 0.2}, "vds", "id", "fit") == [(0.1, 1e-6)]
    with pytest.raises(hand.HandError, match="fit: no vds_1"):
        hand.sweep_points({"vdsat": 0.2}, "vds", "id", "fit")


# ------------------------------------------------------------------------------
# Delay and wiring
# ------------------------------------------------------------------------------
def test_rc_delay():
    assert hand.rc_delay(3000, 10e-15) == pytest.approx(math.log(2) * 30e-12)


def test_wiring_on_output():
    assert NETLIST.is_file(), "run make extract first"
    total = sum(float(line.split()[3]) for line in NETLIST.read_text().splitlines()
                if line.startswith("C") and "Y" in line.split()[1:3])
    assert hand.wiring_capacitance(NETLIST, "Y") == pytest.approx(total)
    assert total > 0


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "bad.spice"
    netlist.write_text("Cw0 A Y\n")
    with pytest.raises(hand.HandError, match="line 1: cannot read"):
        hand.wiring_capacitance(netlist, "Y")
    netlist.write_text("Cw0 A B 1f\n")
    with pytest.raises(hand.HandError, match="no capacitor on Y"):
        hand.wiring_capacitance(netlist, "Y")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_tran_step():
    text = (BENCHES / "delay_fo1.sp").read_text()
    assert hand.tran_step(text, "delay_fo1.sp") == pytest.approx(0.2e-12)
    finer = hand.set_step(text, "delay_fo1.sp", 0.05e-12)
    assert hand.tran_step(finer, "delay_fo1.sp") == pytest.approx(0.05e-12)
    assert "tran 5e-14 1.2n 0 5e-14" in finer


@pytest.mark.parametrize("tran", ["tran 0.2p 1.2n", "tran 0.2p 1.2n 0 0.1p", "tran 0.2p 1.2n 0 0.2p\ntran 1p 2n 0 1p"])
def test_unclear_step_fails(tran):
    text = (BENCHES / "delay_fo1.sp").read_text().replace("tran 0.2p 1.2n 0 0.2p", tran)
    with pytest.raises(hand.HandError, match="delay_fo1.sp"):
        hand.tran_step(text, "delay_fo1.sp")


def test_set_params():
    text = (BENCHES / "lambda_fit.sp").read_text()
    out  = hand.set_params(text, "lambda_fit.sp", w_fit="7.2u", l_fit="0.3u", ng_fit=8, vgs_fit="0.5")
    assert ".param w_fit=7.2u l_fit=0.3u ng_fit=8 vgs_fit=0.5\n" in out
    with pytest.raises(hand.HandError, match="0 '.param w_fit=' lines"):
        hand.set_params(out.replace(".param w_fit", "* w_fit"), "lambda_fit.sp", w_fit="1u")


def test_sense_devices_of_tail_bench():
    found = hand.sense_devices((BENCHES / "tail.sp").read_text(), "tail.sp")
    assert {name: cell for name, (cell, *_) in found.items()} == {
        "xsense1": "cml_buf_1", "xsense2": "cml_buf_1", "xsense3": "cml_dlat_1", "xsense4": "cml_dlat_1"}


@pytest.mark.parametrize("old, new, says", [
    ("ed3 d3 0 x3.tail 0 1", "ed3 d3 0 x3.nt 0 1", "copies no cell's tail node"),
    ("ed3 d3 0 x3.tail 0 1", "ed3 d3 0 x3.tail 0", "as a voltage copy"),
    ("xsense3 d3 g3 0 0 sg13_lv_nmos w=10.8u l=0.3u ng=12", "xsense3 d3 g3 0 0 sg13_lv_nmos w=10.8u l=0.3u",
     "xsense3 has no ng"),
])
def test_garbled_sense_device_fails(old, new, says):
    text = (BENCHES / "tail.sp").read_text()
    assert old in text
    with pytest.raises(hand.HandError, match=says):
        hand.sense_devices(text.replace(old, new), "tail.sp")


# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------
def test_comparison_limits():
    assert hand.absolute("v", 1.0, 1.0015, 0.002, "V").passed
    assert not hand.absolute("v", 1.0, 1.0021, 0.002, "V").passed
    assert not hand.absolute("v", 1.0021, 1.0, 0.002, "V").passed
    assert hand.relative("s", 0.34, 0.30, 0.15, "V").passed
    assert not hand.relative("s", 0.346, 0.30, 0.15, "V").passed
    assert not hand.relative("s", 0.254, 0.30, 0.15, "V").passed
    assert not hand.absolute("v", math.nan, 1.0, 0.002, "V").passed
    assert "outside" in str(hand.absolute("v", 1.0, 1.5, 0.002, "V"))
