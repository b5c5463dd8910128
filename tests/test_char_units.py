# ==============================================================================
# test_char_units.py : thresholds, ramps, waveforms and measures
# ==============================================================================
import math

import pytest

from tailcheck import ROOT
from tailcheck.char import arcs, edges, library, plan, runner, waves

CASES = ROOT / "tests" / "cases" / "char"
TT    = edges.thresholds()
HALF  = edges.Thresholds(input=0.5, output=0.5, lower=0.3, upper=0.7)


# ------------------------------------------------------------------------------
# Thresholds and levels
# ------------------------------------------------------------------------------
def test_thresholds_are_shares_of_the_swing():
    assert (TT.input, TT.output, TT.lower, TT.upper) == (0.5, edges.OUTPUT_AT, 0.3, 0.7)
    assert TT.span == pytest.approx(0.4)


@pytest.mark.parametrize("share, lower, upper", [
    (0.5, 0.0, 0.7), (0.5, 0.3, 1.0), (0.3, 0.3, 0.7), (0.7, 0.3, 0.7), (0.2, 0.3, 0.7), (0.8, 0.3, 0.7)],
    ids=["lower_at_0", "upper_at_1", "share_at_lower", "share_at_upper", "share_below", "share_above"])
@pytest.mark.parametrize("which", ["input", "output"])
def test_thresholds_at_each_limit_fail(share, lower, upper, which):
    shares = {"input": 0.5, "output": 0.5, which: share}
    with pytest.raises(edges.EdgeError, match=r"expected 0 < lower < (input|output) < upper < 1"):
        edges.Thresholds(**shares, lower=lower, upper=upper)


@pytest.mark.parametrize("share, lower, upper", [
    (0.5, 0.001, 0.7), (0.5, 0.3, 0.999), (0.301, 0.3, 0.7), (0.699, 0.3, 0.7)],
    ids=["lower_just_above_0", "upper_just_below_1", "share_just_above_lower", "share_just_below_upper"])
@pytest.mark.parametrize("which", ["input", "output"])
def test_thresholds_just_inside_each_limit(share, lower, upper, which):
    shares = {"input": 0.5, "output": 0.5, which: share}
    assert edges.Thresholds(**shares, lower=lower, upper=upper).span == pytest.approx(upper - lower)


@pytest.mark.parametrize("share", ["half", None, True])
def test_garbled_threshold_fails(share):
    with pytest.raises(edges.EdgeError, match="not all numbers"):
        edges.Thresholds(input=0.5, output=share, lower=0.3, upper=0.7)


@pytest.mark.parametrize("text, value", [("vdd - 0.28", 0.92), ("vdd-0.03", 1.17), ("vdd", 1.2),
                                         ("vdd + 0.1", 1.3), ("0.5", 0.5), (0.7, 0.7)])
def test_level(text, value):
    assert edges.level(text, 1.2) == pytest.approx(value)


@pytest.mark.parametrize("text", ["vdd * 0.9", "", "vss - 0.1", "0.9 V", "vdd - "])
def test_garbled_level_fails(text):
    with pytest.raises(edges.EdgeError):
        edges.level(text, 1.2)


# ------------------------------------------------------------------------------
# Driver ramps
# ------------------------------------------------------------------------------
def value_at(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


SHAPED = edges.Driver(((-2.0, 0.0), (-0.5, 0.3), (0.0, 0.5), (0.5, 0.7), (3.0, 1.0)))


def test_straight_ramp_spans_slew_over_threshold_share():
    assert edges.STRAIGHT.length(10e-12, TT) == pytest.approx(25e-12)
    with pytest.raises(edges.EdgeError, match="not positive"):
        edges.STRAIGHT.scale(0.0, TT)


def test_driver_is_scaled_by_its_slew_thresholds():
    assert SHAPED.scale(30e-12, TT) == pytest.approx(30e-12)
    assert SHAPED.length(30e-12, TT) == pytest.approx(150e-12)
    assert SHAPED.lead(30e-12, TT) == pytest.approx(60e-12)


@pytest.mark.parametrize("points, message", [
    (((0, 0), (1, 0.5)), "not 0 to 1"),
    (((0, 0.1), (1, 1)), "not 0 to 1"),
    (((0, 0), (1, 0.5), (1, 0.7), (2, 1)), "does not rise"),
    (((0, 0), (1, 0.5), (2, 0.5), (3, 1)), "does not rise"),
    (((0, 0), (2, 0.5), (1, 1)), "does not rise"),
    (((0, 0), ("late", 1)), "not a list"),
    (((0, 0),), "not a list"),
    (((0, 0), (True, 1)), "not a list"),
    ("ramp", "not a list")],
    ids=["short_of_1", "not_from_0", "step", "flat", "back_in_time", "garbled", "one_point", "bool", "text"])
def test_bad_driver_fails(points, message):
    with pytest.raises(edges.EdgeError, match=message):
        edges.Driver(points)


@pytest.mark.parametrize("driver", [edges.STRAIGHT, SHAPED], ids=["straight", "shaped"])
@pytest.mark.parametrize("rising", [True, False])
def test_pair_crosses_at_input_share(rising, driver):
    edge = edges.Edge("A", rising, 300e-12, 30e-12)
    true, comp = edges.waveforms([edge], not rising, 0.92, 1.17, TT, driver)
    at = 0.92 + TT.input * 0.25
    assert value_at(true, 300e-12) == pytest.approx(at)
    assert value_at(comp, 300e-12) == pytest.approx(at)
    lower, upper = (0.92 + share * 0.25 for share in (TT.lower, TT.upper))
    first, second = (lower, upper) if rising else (upper, lower)
    assert crossing_of(true, second) - crossing_of(true, first) == pytest.approx(30e-12)


def crossing_of(points, level):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {level}")


def test_edge_that_does_not_flip_fails():
    with pytest.raises(edges.EdgeError, match="rising edge"):
        edges.waveforms([edges.Edge("A", True, 300e-12, 30e-12)], 1, 0.92, 1.17, TT, edges.STRAIGHT)


def test_overlapping_edges_fail():
    first  = edges.Edge("A", True, 300e-12, 30e-12)
    second = edges.Edge("A", False, 350e-12, 30e-12)
    with pytest.raises(edges.EdgeError, match="starts before"):
        edges.waveforms([first, second], 0, 0.92, 1.17, TT, edges.STRAIGHT)


@pytest.mark.parametrize("order", [1, -1], ids=["early_first", "late_first"])
def test_first_start_and_last_end_in_both_orders(order):
    early = edges.Edge("A", True, 100e-12, 10e-12)
    late  = edges.Edge("CK", False, 500e-12, 30e-12)
    found = [early, late][::order]
    assert edges.first_start(found, TT, SHAPED) == pytest.approx(edges.edge_span(early, TT, SHAPED)[0])
    assert edges.last_end(found, TT, SHAPED) == pytest.approx(edges.edge_span(late, TT, SHAPED)[1])


def test_config_with_garbled_driver_fails():
    config = plan.read_config()
    config["models"] = {"waveform": [[0, 0], [1, 0.5]]}
    with pytest.raises(plan.PlanError, match=r"\[models\] driver waveform"):
        plan.setting("cml_buf_1", config)


def test_config_driver_is_the_committed_waveform():
    assert plan.setting("cml_buf_1").driver.points == edges.Driver(plan.read_config()["models"]["waveform"]).points
    assert plan.setting("cml_buf_1").driver != edges.STRAIGHT


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------
def write(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = write(tmp_path, " time v(a) i(vvdd)\n 0 1.0 -1e-4\n 1e-12 1.1 -1.2e-4\n")
    columns = waves.read(path, ["v(a)", "i(vvdd)"])
    assert columns["v(a)"] == [1.0, 1.1]
    assert columns["time"] == [0.0, 1e-12]


def test_garbled_line_fails():
    with pytest.raises(waves.MeasureError, match="line 3"):
        waves.read(CASES / "waves_garbled.txt", ["v(a)", "i(vvdd)"])


@pytest.mark.parametrize("text, message", [
    (" time v(b) i(vvdd)\n 0 1 1\n 1e-12 1 1\n", "columns"),
    (" time v(a) i(vvdd)\n 0 1 1\n 0 1 1\n", "does not rise"),
    (" time v(a) i(vvdd)\n 0 1 1\n 1e-12 nan 1\n", "cannot read"),
    (" time v(a) i(vvdd)\n 0 1 1\n 1e-12 1\n", "cannot read"),
    ("", "empty"),
])
def test_bad_waveforms_fail(tmp_path, text, message):
    with pytest.raises(waves.MeasureError, match=message):
        waves.read(write(tmp_path, text), ["v(a)", "i(vvdd)"])


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(waves.MeasureError, match="not found"):
        waves.read(tmp_path / "none.txt", ["v(a)"])


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
TIME = [k * 1e-12 for k in range(11)]
RAMP = [0.9 + 0.03 * k for k in range(11)]


def test_crossing_interpolates():
    assert waves.crossing(TIME, RAMP, 1.05, True) == pytest.approx(5e-12)
    assert waves.crossing(TIME, RAMP[::-1], 1.05, False) == pytest.approx(5e-12)
    assert waves.crossing(TIME, RAMP, 1.11, True, after=5e-12) == pytest.approx(7e-12)


@pytest.mark.parametrize("level, rising", [(1.25, True), (1.05, False)])
def test_failed_crossing_fails(level, rising):
    with pytest.raises(waves.MeasureError, match="never"):
        waves.crossing(TIME, RAMP, level, rising)


def test_integral():
    assert waves.integral(TIME, [1.0] * 11) == pytest.approx(10e-12)
    assert waves.integral(TIME, RAMP, 2.5e-12, 4.5e-12) == pytest.approx(2e-12 * (0.9 + 0.03 * 3.5))


def trace(**columns):
    return {"time": TIME[:len(next(iter(columns.values())))], **columns}


def test_output_edge():
    # 0.90 V to 1.20 V: delay at 1.05 V, slew from 0.99 V to 1.11 V
    found = trace(**{"v(y)": RAMP})
    delay, slew = arcs.output_edge(found, "Y", True, 1e-12, HALF, "case")
    assert delay == pytest.approx(4e-12)
    assert slew == pytest.approx(4e-12)


def test_output_edge_against_own_levels():
    # the same edge, 0.27 V from 0.93 V: delay at 1.065 V
    found = trace(**{"v(y)": [0.93] + RAMP[1:]})
    delay, slew = arcs.output_edge(found, "Y", True, 0.0, HALF, "case")
    assert delay == pytest.approx(5.5e-12)
    assert slew == pytest.approx(0.108 / 0.03 * 1e-12)


def test_falling_output_edge():
    found = trace(**{"v(y)": RAMP[::-1]})
    delay, slew = arcs.output_edge(found, "Y", False, 0.0, HALF, "case")
    assert delay == pytest.approx(5e-12)
    assert slew == pytest.approx(4e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_output_edge_in_the_wrong_sense_fails(rising):
    found = trace(**{"v(y)": RAMP[::-1] if rising else RAMP})
    with pytest.raises(arcs.CharError, match="not up" if rising else "not down"):
        arcs.output_edge(found, "Y", rising, 0.0, HALF, "case")


def test_flat_output_fails():
    with pytest.raises(arcs.CharError, match="settles from 1.0000 V to 1.0000 V"):
        arcs.output_edge(trace(**{"v(y)": [1.0] * 11}), "Y", True, 0.0, TT, "case")


def test_supply_energy_takes_each_state_static():
    # 100 uA before the switch at 5 ps, 110 uA after, a 30 uA peak at the switch
    current = [-100e-6] * 5 + [-130e-6] + [-110e-6] * 5
    found = trace(**{"i(vvdd)": current})
    assert arcs.supply_energy(found, 1.2, 5e-12) == pytest.approx(1.2 * (15e-18 + 10e-18))


def test_pin_capacitance_is_charge_over_swing():
    current = [0.0] * 11
    current[3:6] = [-1e-6] * 3                  # 1 uA into the pin for 3 ps
    found = trace(**{"i(va)": current})
    assert arcs.pin_capacitance(found, "A", 0.25) == pytest.approx(3e-18 / 0.25)


# ------------------------------------------------------------------------------
# Latch criteria
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("q, qn, worst", [(0.03, 0.01, 0.03), (0.01, 0.03, 0.03)], ids=["q_worse", "q_n_worse"])
def test_disturbance_and_shift_take_the_worse_output(q, qn, worst):
    reference = trace(**{"v(q)": [1.2, 1.2, 1.2], "v(q_n)": [0.84, 0.84, 0.84]})
    found = trace(**{"v(q)": [1.2, 1.2 - q, 1.2 - q / 2], "v(q_n)": [0.84, 0.84 + qn, 0.84 + qn / 2]})
    assert arcs.disturbance(found, reference, ("Q", "Q_N")) == pytest.approx(worst)
    assert arcs.shift(found, reference, ("Q", "Q_N")) == pytest.approx(worst / 2)


def test_disturbance_between_samples_of_the_reference():
    reference = {"time": [0.0, 2e-12], "v(q)": [1.0, 1.2]}
    found = {"time": [0.0, 1e-12, 2e-12], "v(q)": [1.0, 1.0, 1.2]}
    assert arcs.disturbance(found, reference, ("Q",)) == pytest.approx(0.1)


def test_swing_of_equal_outputs_fails():
    with pytest.raises(arcs.CharError, match="end equal"):
        arcs.swing_of(trace(**{"v(q)": [1.0, 1.1], "v(q_n)": [1.1, 1.1]}), ("Q", "Q_N"))


@pytest.mark.parametrize("t, value", [(-1e-12, 1.0), (0.0, 1.0), (0.5e-12, 1.05), (1e-12, 1.1), (5e-12, 1.1)])
def test_value_at(t, value):
    assert waves.value_at([0.0, 1e-12], [1.0, 1.1], t) == pytest.approx(value)


@pytest.mark.parametrize("boundary", [-123.4e-12, 0.0, 37.7e-12, 350e-12])
def test_bisect_finds_least_working_offset(boundary):
    found = arcs.bisect(lambda offset: offset >= boundary)
    step = (arcs.SEARCH_HIGH - arcs.SEARCH_LOW) / 2 ** arcs.SEARCH_CUTS
    assert boundary <= found <= boundary + step


def test_bisect_fails_outside_bracket():
    with pytest.raises(arcs.CharError, match="fails even"):
        arcs.bisect(lambda offset: False)
    with pytest.raises(arcs.CharError, match="works even"):
        arcs.bisect(lambda offset: True)


# ------------------------------------------------------------------------------
# Plan and configuration
# ------------------------------------------------------------------------------
def test_setting_follows_configuration():
    setting = plan.setting("cml_dlat_1")
    assert setting.pairs == {"D": "D_N", "CK": "CK_N"}
    assert setting.outputs == ("Q", "Q_N")
    assert setting.level("D", 1.2) == pytest.approx((0.92, 1.17))
    assert setting.fixture == ("iref VDD IREF 50u",)


def test_cell_without_levels_fails():
    config = plan.read_config()
    for entry in config["cell"]:
        if entry["name"] == "cml_buf_1":
            del entry["levels"]["A_N"]
    with pytest.raises(plan.PlanError, match="A_N"):
        plan.setting("cml_buf_1", config)


@pytest.mark.parametrize("cell", ["cml_tap", "nokit_inv_1"])
def test_cell_without_plan_or_entry_fails(cell):
    with pytest.raises(plan.PlanError):
        plan.plan(cell)


def test_configuration_reads_included_files():
    config = plan.read_config()
    assert config["library"]["cells"][:2] == ["cml_buf_1", "cml_dlat_1"]
    assert "include" not in config and config["spec"] and config["cell"]


def test_key_set_twice_in_included_files_fails(tmp_path):
    config = tmp_path / "twice.toml"
    config.write_text('include = ["signoff/library.toml"]\n[library]\ncells = ["cml_buf_1"]\n')
    with pytest.raises(plan.PlanError, match="library is set both there and in signoff/library.toml"):
        plan.read_config(config)


def test_garbled_configuration_fails():
    with pytest.raises(plan.PlanError, match="cannot read"):
        plan.read_config(CASES / "config_garbled.toml")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(arcs.CharError, match="not found"):
        arcs.netlist("cml_buf_1", tmp_path)
    corner = runner.corners()["tt"]
    with pytest.raises(runner.RunError, match="not found"):
        runner.simulate("* case", [".end"], [tmp_path / "none.spice"], corner, tmp_path / "run")


@pytest.mark.parametrize("stdout", ["static_w = nan\n", "static_w = 1.2e-4 W\n", "nothing\n"])
def test_unparsed_figure_fails(stdout):
    with pytest.raises(runner.RunError, match="no figure"):
        runner.figures(stdout, ["static_w"], "case")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def test_when():
    assert library.when((("D", 0), ("CK", 1), ("Q", 0))) == "!D&CK&!Q"


def fake_run(up_true, delays, energy, capacitance):
    """An arc run whose true output rises when up_true; delays of true and complement."""
    true_delay, comp_delay = delays
    return {"outputs": {"Y": {"rising": up_true, "delay": true_delay, "slew": 2 * true_delay},
                        "Y_N": {"rising": not up_true, "delay": comp_delay, "slew": 2 * comp_delay}},
            "energy": energy, "capacitance": {"A": capacitance, "A_N": 2 * capacitance}}


@pytest.mark.parametrize("inverting", [False, True], ids=["positive", "negative"])
def test_assemble_places_each_edge(monkeypatch, inverting):
    monkeypatch.setattr(plan, "SLEWS", (10e-12,))
    monkeypatch.setattr(plan, "LOADS", (1e-15,))
    corner = runner.corners()["tt"]
    setting = plan.setting("cml_buf_1")
    up   = fake_run(not inverting, (11e-12, 22e-12), 1e-15, 4e-15)
    down = fake_run(inverting, (33e-12, 44e-12), 3e-15, 6e-15)
    results = [(library.Task("arc", "cml_buf_1", "tt", (0, 1, 10e-12, 1e-15)), up),
               (library.Task("arc", "cml_buf_1", "tt", (0, 0, 10e-12, 1e-15)), down),
               (library.Task("static", "cml_buf_1", "tt", ((("A", 0),),)), 1e-4),
               (library.Task("static", "cml_buf_1", "tt", ((("A", 1),),)), 2e-4)]
    monkeypatch.setattr(plan, "PLANS", {"cml_buf_1": plan.Plan(
        functions=(("Y", "A"), ("Y_N", "!A")), arcs=(plan.Arc("A", plan.COMBINATIONAL),),
        states=((("A", 0),), (("A", 1),)))})
    found = library.assemble("cml_buf_1", setting, corner, results)
    y, y_n = found["timing"]
    rise_run, fall_run = (down, up) if inverting else (up, down)
    assert y["sense"] == ("negative_unate" if inverting else "positive_unate")
    assert y_n["sense"] == ("positive_unate" if inverting else "negative_unate")
    assert y["cell_rise"] == [[rise_run["outputs"]["Y"]["delay"]]]
    assert y["cell_fall"] == [[fall_run["outputs"]["Y"]["delay"]]]
    assert y_n["cell_rise"] == [[fall_run["outputs"]["Y_N"]["delay"]]]
    assert y_n["fall_transition"] == [[rise_run["outputs"]["Y_N"]["slew"]]]
    assert y["rise_power"][0][0] == pytest.approx(rise_run["energy"] - 1e-15 * 1.2 ** 2)
    assert y_n["rise_power"][0][0] == pytest.approx(fall_run["energy"] - 1e-15 * 1.2 ** 2)
    assert found["capacitance"] == {"A": pytest.approx(5e-15), "A_N": pytest.approx(10e-15)}
    assert [s["power"] for s in found["leakage"]] == [1e-4, 2e-4]
    assert math.isclose(sum(s["power"] for s in found["leakage"]) / 2, 1.5e-4)
