import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import decimator_flow  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "decimator_flow.py")
CASES = os.path.join(HERE, "cases")
STAGE = os.path.join("ihp-sg13g2", "decimator", "base")
FILES = {
    "slack": (os.path.join("reports", STAGE, "6_corner_slack.rpt"), "decimator_flow_slack.rpt"),
    "route": (os.path.join("logs", STAGE, "5_2_route.json"), "decimator_flow_route.json"),
    "final": (os.path.join("logs", STAGE, "6_report.json"), "decimator_flow_final.json"),
    "drc": (os.path.join("reports", STAGE, "6_drc.lyrdb"), "decimator_flow_drc.lyrdb"),
}


def make_run(work, **replace):
    """A finished run's reports in work, with (old, new) text replacements per report."""
    for report, (path, case) in FILES.items():
        target = work / path
        target.parent.mkdir(parents=True, exist_ok=True)
        with open(os.path.join(CASES, case)) as source:
            text = source.read()
        for old, new in replace.get(report, ()):
            assert old in text
            text = text.replace(old, new)
        target.write_text(text)
    return work


def run(work, *extra, env=None):
    return subprocess.run(
        [sys.executable, SCRIPT, "--work", str(work), *extra], capture_output=True, text=True, env=env
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# KNOWN REPORTS
def test_known_reports(tmp_path):
    values = figures(run(make_run(tmp_path), "--reports-only"))
    assert values["setup_slack_ns"] == pytest.approx(-0.8123, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.0412, abs=1e-4)
    assert values["setup_slack_fast_ns"] == pytest.approx(3.25, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.2886, abs=1e-4)
    assert values["violations"] == 10
    assert values["route_drc"] == 3 and values["antenna_nets"] == 1
    assert values["max_cap"] == 4 and values["max_fanout"] == 1
    assert values["klayout_drc"] == 1 and values["density_rules_waived"] == 2
    assert values["area_um2"] == pytest.approx(23757.8, abs=0.05)
    assert values["die_area_um2"] == pytest.approx(74343.5, abs=0.05)


def test_clean_run_prints_zero_violations(tmp_path):
    work = make_run(
        tmp_path,
        route=[("\"detailedroute__route__drc_errors\": 3", "\"detailedroute__route__drc_errors\": 0"),
               ("\"detailedroute__antenna__violating__nets\": 1", "\"detailedroute__antenna__violating__nets\": 0")],
        final=[("\"finish__timing__drv__max_cap\": 4", "\"finish__timing__drv__max_cap\": 0"),
               ("\"finish__timing__drv__max_fanout\": 1", "\"finish__timing__drv__max_fanout\": 0")],
        drc=[("<category>'M2.b'</category>", "<category>'M2Fil.h/k'</category>")],
    )
    values = figures(run(work, "--reports-only"))
    assert values["violations"] == 0 and values["density_rules_waived"] == 3


# WORST OF THE CORNERS
def test_worst_corner_in_both_orders():
    slacks = {("slow", "setup_slack_ns"): -0.5, ("fast", "setup_slack_ns"): 2.0}
    assert decimator_flow.worst(slacks, "setup_slack_ns") == (-0.5, "slow")
    slacks = {("slow", "setup_slack_ns"): 2.0, ("fast", "setup_slack_ns"): -0.5}
    assert decimator_flow.worst(slacks, "setup_slack_ns") == (-0.5, "fast")


def test_worst_corner_with_the_corners_exchanged(tmp_path):
    swapped = [("slow setup", "SLOW setup"), ("fast setup", "slow setup"), ("SLOW setup", "fast setup"),
               ("slow hold", "SLOW hold"), ("fast hold", "slow hold"), ("SLOW hold", "fast hold")]
    values = figures(run(make_run(tmp_path, slack=swapped), "--reports-only"))
    assert values["setup_slack_ns"] == pytest.approx(-0.8123, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.0412, abs=1e-4)
    assert values["setup_slack_fast_ns"] == pytest.approx(-0.8123, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(-0.0412, abs=1e-4)


def test_slack_against_the_flow_own_figure(tmp_path):
    work = make_run(tmp_path, final={("\"finish__timing__setup__ws\": -0.812", "\"finish__timing__setup__ws\": 0.812")})
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "differs from the flow's own" in result.stderr


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("report", sorted(FILES))
def test_missing_report_fails(tmp_path, report):
    work = make_run(tmp_path)
    os.remove(work / FILES[report][0])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "no such file" in result.stderr and result.stdout == ""


def test_garbled_slack_fails(tmp_path):
    work = make_run(tmp_path)
    shutil.copy(os.path.join(CASES, "decimator_flow_slack_garbled.rpt"), work / FILES["slack"][0])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "not a number" in result.stderr and result.stdout == ""


def test_missing_corner_fails(tmp_path):
    work = make_run(tmp_path, slack=[("fast setup_slack_ns 3.2500\n", "")])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "no setup_slack_ns at the fast corner" in result.stderr


def test_unconstrained_slack_fails(tmp_path):
    work = make_run(tmp_path, slack=[("fast setup_slack_ns 3.2500", "fast setup_slack_ns 1e+30")])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "no constrained path" in result.stderr


def test_truncated_metrics_fail(tmp_path):
    work = make_run(tmp_path)
    path = work / FILES["final"][0]
    path.write_text(path.read_text()[:500])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "not JSON" in result.stderr


def test_drc_that_did_not_run_fails(tmp_path):
    work = make_run(tmp_path)
    (work / FILES["drc"][0]).write_text("DRC not supported on this platform\n")
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "not a KLayout report database" in result.stderr


def test_drc_marker_of_unknown_rule_fails(tmp_path):
    work = make_run(tmp_path, drc=[("<category>'M2.b'</category>", "<category>'M9.z'</category>")])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "unknown rule" in result.stderr


def test_missing_metric_fails(tmp_path):
    work = make_run(tmp_path, route=[("\"detailedroute__route__drc_errors\": 3,", "")])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "no metric detailedroute__route__drc_errors" in result.stderr


def test_text_metric_fails(tmp_path):
    work = make_run(tmp_path, final=[("\"finish__design__die__area\": 74343.5", "\"finish__design__die__area\": \"N/A\"")])
    result = run(work, "--reports-only")
    assert result.returncode != 0 and "is not a number" in result.stderr


# FLOW
def test_failing_flow_fails(tmp_path):
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("finish:\n\texit 3\n")
    env = dict(os.environ, FLOW_HOME=str(flow))
    result = run(make_run(tmp_path / "work"), env=env)
    assert result.returncode != 0 and "exit code" in result.stderr and result.stdout == ""


def test_flow_home_needed(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = run(make_run(tmp_path), env=env)
    assert result.returncode != 0 and "FLOW_HOME" in result.stderr
