# ============================================================================
# test_search_rtl.py  result parsing and run failures of the logic bench
# ============================================================================

import os
import stat
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import search_rtl  # noqa: E402
from search_rtl import BenchError  # noqa: E402

# a whole run of the bench with both search phases: every case passed, no unknown output
with open(os.path.join(HERE, "cases", "search_rtl_raise_output.log")) as handle:
    OUTPUT = handle.read()

# a whole run of the dropper search alone: two cases failed, no raise case
with open(os.path.join(HERE, "cases", "search_rtl_output.log")) as handle:
    DROPPER_OUTPUT = handle.read()

# the run above with two of its cases failing
FAILING = (OUTPUT.replace("PASS start_last_clock", "FAIL start_last_clock")
           .replace("PASS raise_stuck_below", "FAIL raise_stuck_below")
           .replace("failures = 0", "failures = 2"))


def edited(old, new, text=None):
    text = FAILING if text is None else text
    assert old in text
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_output():
    cases, figures = search_rtl.parse(OUTPUT)
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert cases["raise_1010"] == "PASS" and cases["verify_kept_code"] == "PASS"
    assert cases["code_0110"] == "PASS" and len(cases) == len(search_rtl.CASES)


def test_known_failures():
    cases, figures = search_rtl.parse(FAILING)
    assert figures == {"failures": 2, "unknown_outputs": 0}
    assert cases["start_last_clock"] == "FAIL" and cases["raise_stuck_below"] == "FAIL"
    assert cases["raise_stuck_above"] == "PASS"


def test_figures_are_not_swapped():
    text = OUTPUT.replace("unknown_outputs = 0", "unknown_outputs = 3")
    assert search_rtl.parse(text)[1] == {"failures": 0, "unknown_outputs": 3}


def test_run_without_the_raise_phase_fails():
    with pytest.raises(BenchError, match="raise_0000"):
        search_rtl.parse(DROPPER_OUTPUT)


# ----------------------------------------------------------------------------
# Output that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 0\n", ""),
    ("failures = 2\n", ""),
    ("PASS reset_values ", "PASS reset_value "),
    ("PASS verify_kept_code ", "PASS verify_kept "),
])
def test_missing_result_fails(old, new):
    with pytest.raises(BenchError):
        search_rtl.parse(edited(old, new))


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = two"),
    ("unknown_outputs = 0", "unknown_outputs = -1"),
    ("failures = 2", "failures: 2"),
    ("PASS code_0101            DropCode", "PASS code_0101\nDropCode"),
    ("PASS raise_0101           DropCode", "PASS raise_0101\nDropCode"),
    ("PASS code_0101", "PASSED code_0101"),
    ("FAIL start_last_clock", "fail start_last_clock"),
])
def test_garbled_line_fails(old, new):
    with pytest.raises(BenchError):
        search_rtl.parse(edited(old, new))


def test_failures_must_match_fail_lines():
    with pytest.raises(BenchError):
        search_rtl.parse(edited("failures = 2", "failures = 1"))
    with pytest.raises(BenchError):
        search_rtl.parse(edited("PASS code_1000", "FAIL code_1000"))
    with pytest.raises(BenchError):
        search_rtl.parse(edited("FAIL raise_stuck_below", "PASS raise_stuck_below"))


def test_repeated_result_fails():
    with pytest.raises(BenchError):
        search_rtl.parse(FAILING + "failures = 2\n")
    with pytest.raises(BenchError):
        search_rtl.parse(OUTPUT + "PASS code_0000            DropCode 0000\n")
    with pytest.raises(BenchError):
        search_rtl.parse(OUTPUT + "PASS raise_0000           DropCode 0110\n")


def test_simulator_error_fails():
    with pytest.raises(BenchError):
        search_rtl.parse("ERROR: tb/search_lane.sv:120: $fatal\n" + OUTPUT)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_crash_exit_fails(tmp_path):
    with pytest.raises(BenchError):
        search_rtl.run([sys.executable, "-c", "import sys; sys.exit(3)"], str(tmp_path), "crash")
    assert (tmp_path / "crash.log").exists()


def tools(tmp_path, monkeypatch, vvp_exit):
    """iverilog and vvp stand-ins; vvp prints the known output and exits with vvp_exit."""
    folder = tmp_path / "bin"
    folder.mkdir()
    scripts = {
        "iverilog": "import sys\n",
        "vvp": ("import sys\n"
                "if 'calibration.vvp' in sys.argv:\n"
                "    open('code_offsets.svh', 'w').write('// offsets\\n')\n"
                "    sys.exit(0)\n"
                f"sys.stdout.write(open({os.path.join(HERE, 'cases', 'search_rtl_raise_output.log')!r}).read())\n"
                f"sys.exit({vvp_exit})\n"),
    }
    for name, body in scripts.items():
        path = folder / name
        path.write_text(f"#!{sys.executable}\n{body}")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.chdir(os.path.join(HERE, ".."))


def test_whole_run_prints_figures(tmp_path, monkeypatch, capsys):
    tools(tmp_path, monkeypatch, 0)
    assert search_rtl.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 0" in printed and "unknown_outputs = 0" in printed


def test_simulator_crash_fails(tmp_path, monkeypatch, capsys):
    tools(tmp_path, monkeypatch, 139)
    assert search_rtl.main() == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out and "search_tb exited with 139" in captured.err


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert search_rtl.main() == 1
    assert "search_rtl:" in capsys.readouterr().err
