# ==============================================================================
# test_sta_path.py : OpenSTA's chain of ten against ngspice
# ==============================================================================
import re

import pytest

from tailcheck import ROOT
from tailcheck.char import chain, edges, runner
from tailcheck.views import liberty
from test_sta_chain import paths, sta

LIBS     = ROOT / "lib"
SHARE    = 0.05                         # of the ngspice arrival
FLOOR    = 2e-12                        # s
SENSES   = {True: "^", False: "v"}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def library_thresholds(lib):
    """Delay and slew shares of a Liberty file, which must agree for rise and fall."""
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
    if shares["input_threshold_pct"] != shares["output_threshold_pct"]:
        raise ValueError(f"{lib}: input and output thresholds differ")
    return edges.Thresholds(delay=shares["output_threshold_pct"], lower=shares["slew_lower_threshold_pct"],
                            upper=shares["slew_upper_threshold_pct"])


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
@pytest.fixture(scope="module", params=["tt", "ss"])
def simulated(request, tmp_path_factory):
    corner = runner.corners()[request.param]
    return request.param, chain.run(corner, tmp_path_factory.mktemp(f"chain_{request.param}"))


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_tenth_arrival_against_ngspice(simulated, rising, tmp_path):
    corner, trace = simulated
    lib    = LIBS / f"cml_{corner}.lib"
    timed  = paths(sta(lib, tmp_path))[SENSES[rising]]
    found  = chain.arrivals(trace, library_thresholds(lib), rising)
    print(f"{corner} {SENSES[rising]}: " + ", ".join(
        f"x{k + 1} {t * 1e12:.1f}/{a * 1e12:.1f} ps" for k, ((_, t), (a, _)) in enumerate(zip(timed, found))))
    assert path_fault(timed[-1][1], found[-1][0]) is None, path_fault(timed[-1][1], found[-1][0])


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
    assert 0 < limits.lower < limits.delay < limits.upper < 1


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
