import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "report.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report(slow="slow.log", fast="fast.log", route="route.log", sdc="final.sdc"):
    arguments = ["--slow", CASES / slow, "--fast", CASES / fast, "--route", CASES / route, "--sdc", CASES / sdc]
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = value
    return found


def test_known_answer():
    result = report()
    assert result.returncode == 0, result.stderr
    # setup from the slow corner, hold from the fast one, the router's last count
    assert figures(result.stdout) == {"setup_slack_ns": "0.274", "hold_slack_ns": "-0.021", "route_violations": "2"}


def test_missing_report_fails():
    result = report(fast="absent.log")
    assert result.returncode != 0
    assert "can't read the timing log of the fast corner" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_no_constrained_path_fails():
    result = report(fast="no_paths.log")
    assert result.returncode != 0
    assert "no constrained setup path at the fast corner" in result.stderr


def test_unconstrained_endpoint_fails():
    result = report(slow="unconstrained.log")
    assert result.returncode != 0
    assert "unconstrained endpoint" in result.stderr


def test_garbled_slack_fails():
    result = report(slow="garbled_slack.log")
    assert result.returncode != 0
    assert "0.2.74" in result.stderr


def test_garbled_violation_count_fails():
    result = report(route="garbled_route.log")
    assert result.returncode != 0
    assert "violation count" in result.stderr


def test_unfinished_routing_fails():
    result = report(route="unfinished_route.log")
    assert result.returncode != 0
    assert "does not end its detailed routing" in result.stderr


def test_corner_mixup_fails():
    result = report(slow="fast.log")
    assert result.returncode != 0
    assert "does not name the slow corner" in result.stderr


def test_missing_derate_fails():
    result = report(sdc="no_late_derate.sdc")
    assert result.returncode != 0
    assert "late delay" in result.stderr
