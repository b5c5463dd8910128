# ==============================================================================
# test_sta_path.py : OpenSTA's chain of ten against ngspice
# ==============================================================================
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from tailcheck import ROOT
from tailcheck.char import chain, driver, edges, runner
from tailcheck.views import liberty
from test_sta_chain import paths, sta

LIBS     = ROOT / "lib"
SHARE    = 0.05                         # of the ngspice arrival
FLOOR    = 2e-12                        # s
SENSES   = {True: "^", False: "v"}

# one worker runs the chains for every test here
pytestmark = pytest.mark.xdist_group("chain")


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def library_thresholds(lib):
    """Delay and slew shares of a Liberty file, each the same for rise and fall."""
    attributes = liberty.read(lib).attributes
    shares = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        values = set()
        for edge in ("rise", "fall"):
            text = attributes.get(f"{name}_{edge}")
            try:
                values.add(float(text) / 100)
            except (TypeError, ValueError):
                raise ValueError(f"{lib}: {name}_{edge} is {text!r}, not a number") from None
        if len(values) != 1:
            raise ValueError(f"{lib}: {name} differs between rise and fall")
        shares[name] = values.pop()
    return edges.Thresholds(input=shares["input_threshold_pct"], output=shares["output_threshold_pct"],
                            lower=shares["slew_lower_threshold_pct"], upper=shares["slew_upper_threshold_pct"])


def path_fault(timed, simulated):
    """What is wrong with the tenth arrival of OpenSTA against ngspice, or None."""
    if simulated <= 0:
        raise ValueError(f"ngspice arrival {simulated * 1e12:.4g} ps is not positive")
    allowed = max(SHARE * simulated, FLOOR)
    if abs(timed - simulated) <= allowed:
        return None
    return (f"OpenSTA {timed * 1e12:.1f} ps against ngspice {simulated * 1e12:.1f} ps, "
            f"{(timed - simulated) * 1e12:+.1f} ps, allowed {allowed * 1e12:.1f} ps")


# ------------------------------------------------------------------------------
# Chain
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def traces(tmp_path_factory):
    corners = runner.corners()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(chain.run, corners[name], tmp_path_factory.mktemp(f"chain_{name}"))
                for name in ("tt", "ss")}
        return {name: run.result() for name, run in runs.items()}


@pytest.fixture(params=["tt", "ss"])
def simulated(request, traces):
    return request.param, traces[request.param]


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_tenth_arrival_against_ngspice(simulated, rising, tmp_path):
    corner, trace = simulated
    lib    = LIBS / f"cml_{corner}.lib"
    timed  = paths(sta(lib, tmp_path))[SENSES[rising]]
    found  = chain.arrivals(trace, library_thresholds(lib), rising)
    print(f"{corner} {SENSES[rising]}, OpenSTA against ngspice: " + ", ".join(
        f"x{k + 1} {t * 1e12:.1f}/{a * 1e12:.1f} ps" for k, ((_, t), (a, _)) in enumerate(zip(timed, found))))
    assert path_fault(timed[-1][1], found[-1][0]) is None, path_fault(timed[-1][1], found[-1][0])


# ------------------------------------------------------------------------------
# The characterisation's driver, from the same runs
# ------------------------------------------------------------------------------
def test_driver_waveform_is_the_generated_one(traces):
    made, committed = driver.shape(traces[driver.SHAPE_AT]), driver.read_waveform()
    assert [share for _, share in made] == [share for _, share in committed]
    assert all(abs(a - b) <= 2 * 10 ** -driver.DIGITS for (a, _), (b, _) in zip(made, committed))


def test_output_share_is_the_generated_one(traces):
    assert driver.crossing(traces.values()) == pytest.approx(edges.OUTPUT_AT, abs=1e-3)


# ------------------------------------------------------------------------------
# The comparison itself
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("timed, simulated", [(210.1e-12, 200e-12), (189.9e-12, 200e-12), (32.1e-12, 30e-12),
                                              (27.9e-12, 30e-12)],
                         ids=["late_past_share", "early_past_share", "late_past_floor", "early_past_floor"])
def test_arrival_just_past_limit_fails(timed, simulated):
    assert path_fault(timed, simulated)


@pytest.mark.parametrize("timed, simulated", [(209.9e-12, 200e-12), (190.1e-12, 200e-12), (31.9e-12, 30e-12),
                                              (28.1e-12, 30e-12)],
                         ids=["late_inside_share", "early_inside_share", "late_inside_floor", "early_inside_floor"])
def test_arrival_just_inside_limit_passes(timed, simulated):
    assert path_fault(timed, simulated) is None


@pytest.mark.parametrize("simulated", [0.0, -1e-12])
def test_arrival_that_is_not_positive_fails(simulated):
    with pytest.raises(ValueError, match="not positive"):
        path_fault(10e-12, simulated)


def test_thresholds_of_the_library():
    limits = library_thresholds(LIBS / "cml_tt.lib")
    assert 0 < limits.lower < min(limits.input, limits.output) <= max(limits.input, limits.output) < limits.upper < 1


def test_thresholds_that_differ_between_edges_fail(tmp_path):
    text = (LIBS / "cml_tt.lib").read_text()
    path = tmp_path / "cml_tt.lib"
    path.write_text(re.sub(r"output_threshold_pct_fall : [0-9.]+;", "output_threshold_pct_fall : 40;", text))
    with pytest.raises(ValueError, match="differs between rise and fall"):
        library_thresholds(path)


@pytest.mark.parametrize("replace", ["", "output_threshold_pct_fall : half;"], ids=["missing", "garbled"])
def test_missing_or_garbled_threshold_fails(tmp_path, replace):
    text = (LIBS / "cml_tt.lib").read_text()
    path = tmp_path / "cml_tt.lib"
    path.write_text(re.sub(r"output_threshold_pct_fall : [0-9.]+;", replace, text))
    with pytest.raises(ValueError, match="not a number"):
        library_thresholds(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(Exception, match="not found"):
        chain.run(runner.corners()["tt"], tmp_path / "run", folder=tmp_path)


def test_garbled_chain_waveforms_fail(tmp_path):
    trace = {"time": [0.0, 1e-12], **{name: [1.0, 1.0] for name in chain.vectors()}}
    with pytest.raises(chain.ChainError, match="does not move"):
        chain.arrivals(trace, edges.thresholds(), True)


# ------------------------------------------------------------------------------
# Driver generator
# ------------------------------------------------------------------------------
def synthetic(width=5e-12):
    """A chain trace whose ninth pair has a tanh edge at RISE_AT and a flat tenth stage."""
    time  = [k * 0.1e-12 for k in range(int(chain.STOP / 0.1e-12) + 1)]
    trace = {"time": time, **{name: [1.0] * len(time) for name in chain.vectors()}}
    true, comp = chain.nets(driver.SHAPE_STAGE)
    trace[f"v({true})"] = [1.0 + 0.1 * math.tanh((t - chain.RISE_AT) / width) for t in time]
    trace[f"v({comp})"] = [1.0 - 0.1 * math.tanh((t - chain.RISE_AT) / width) for t in time]
    return trace


def test_shape_of_a_known_edge():
    points = dict((share, t) for t, share in driver.shape(synthetic()))
    assert points[0.5] == pytest.approx(0.0, abs=1e-3)
    assert points[0.7] - points[0.3] == pytest.approx(1.0, abs=1e-3)
    # tanh: the 10 % to 90 % time is ln 9 / ln (7 / 3) of the 30 % to 70 % time
    assert points[0.9] - points[0.1] == pytest.approx(math.log(9) / math.log(7 / 3), rel=1e-3)


def test_pair_that_does_not_rise_fails():
    trace = synthetic()
    true, comp = chain.nets(driver.SHAPE_STAGE)
    trace[f"v({true})"], trace[f"v({comp})"] = trace[f"v({comp})"], trace[f"v({true})"]
    with pytest.raises(driver.DriverError, match="does not rise"):
        driver.shape(trace)


def test_file_without_waveform_fails(tmp_path):
    path = tmp_path / "driver.toml"
    path.write_text("[models]\n")
    with pytest.raises(driver.DriverError, match="no \\[models\\] waveform"):
        driver.read_waveform(path)


@pytest.mark.parametrize("text, message", [("[models\n", "cannot read"),
                                           ("[models]\nwaveform = [[0, 0], [1, 0.5]]\n", "not 0 to 1")],
                         ids=["garbled", "bad_edge"])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "driver.toml"
    path.write_text(text)
    with pytest.raises(driver.DriverError, match=message):
        driver.read_waveform(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(driver.DriverError, match="not found"):
        driver.read_waveform(tmp_path / "none.toml")


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "driver.toml"
    path.write_text(driver.toml(driver.shape(synthetic())))
    assert driver.read_waveform(path) == edges.Driver(driver.shape(synthetic())).points
