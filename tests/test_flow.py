import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("clire_flow", ROOT / "flow" / "clire_flow.py")
clire_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clire_flow)


def case(name):
    return (CASES / name).read_text()


def test_setup_slack_is_the_least_of_the_groups():
    # the worst path is the second of two
    assert clire_flow.worst_slack(case("setup_slow.rpt"), "setup") == pytest.approx(5.7502)


def test_violated_hold_slack_is_negative():
    # the worst path is the first of two
    assert clire_flow.worst_slack(case("hold_violated.rpt"), "hold") == pytest.approx(-0.0420)
    assert clire_flow.worst_slack(case("hold_fast.rpt"), "hold") == pytest.approx(0.1891)


@pytest.mark.parametrize("name", ["setup_garbled.rpt", "setup_no_paths.rpt"])
def test_unreadable_slack_fails(name):
    with pytest.raises(clire_flow.FlowError):
        clire_flow.worst_slack(case(name), "setup")


def test_empty_report_fails():
    with pytest.raises(clire_flow.FlowError):
        clire_flow.worst_slack("", "setup")


def test_power_in_milliwatts():
    assert clire_flow.total_power_mw(case("power_typ.rpt")) == pytest.approx(0.5059174)


@pytest.mark.parametrize("name", ["power_garbled.rpt", "power_factor.rpt"])
def test_unreadable_power_fails(name):
    with pytest.raises(clire_flow.FlowError):
        clire_flow.total_power_mw(case(name))


def test_route_violations():
    assert clire_flow.route_violations(case("route_three.json")) == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json"])
def test_unreadable_route_metrics_fail(name):
    with pytest.raises(clire_flow.FlowError):
        clire_flow.route_violations(case(name))


def test_unloaded_drivers_need_no_parasitics():
    clire_flow.check_annotation(case("annotation_slow.rpt"), "slow")


def test_loaded_driver_without_parasitics_fails():
    with pytest.raises(clire_flow.FlowError):
        clire_flow.check_annotation(case("annotation_loaded.rpt"), "slow")
    with pytest.raises(clire_flow.FlowError):
        clire_flow.check_annotation("Found 5 unannotated drivers.\n", "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(clire_flow.FlowError):
        clire_flow.read_report(tmp_path / "setup.rpt")
