"""Tests of the logic benches' runner (tests/logic/run_logic.py): its log parsers, a missing tool
or file, a failing simulation, the reset test on an RTL whose reset misses a flop, and the logic
faults (tests/faults/logic_mean_before_last.patch, logic_req_ignored_in_search.patch) caught by
the logic bench."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run_logic  # noqa: E402
from run_logic import LogicError  # noqa: E402

COPIED = ["model/s2i_sh.sv", "model/params/ideal.par", "rtl/s2i_cal.sv",
          "tests/logic/tb_logic.sv", "tests/logic/tb_reset.sv"]


def tool(name):
    path = shutil.which(name)
    assert path, f"missing tool: {name}"
    return path


def copy_root(tmp_path, leave_out=()):
    root = tmp_path / "root"
    for name in COPIED:
        if name in leave_out:
            continue
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    return root


def logic_log(verdicts=None, failures=None, declared=None, extra=()):
    verdicts = verdicts or {name: "PASS" for name in run_logic.LOGIC_CASES}
    lines = ["tb_logic: params model/params/ideal.par, trim window -3750.0 to 4000.0 nA"]
    for name, verdict in verdicts.items():
        lines.append(f"CASE {name} {verdict}: detail")
    lines.extend(extra)
    lines.append(f"tb_logic: {len(verdicts) if declared is None else declared} cases")
    count = sum(v == "FAIL" for v in verdicts.values()) if failures is None else failures
    lines.append(f"failures = {count}")
    lines.append("tests/logic/tb_logic.sv:553: $finish called at 16485531000 (1ps)")
    return "\n".join(lines) + "\n"


def reset_log(points=run_logic.RESET_POINTS, unknown_bits=0, figure=None):
    lines = []
    for k in range(1, points + 1):
        bits = "x" if (unknown_bits and k == 1) else "0"
        lines.append(f"point {k}, somewhere: trim 10000 cal_en 0 cal_done {bits}, "
                     f"{1 if bits == 'x' else 0} unknown bits")
    lines.append(f"tb_reset: {points} points, 7 output bits each")
    lines.append(f"unknown_outputs = {unknown_bits if figure is None else figure}")
    return "\n".join(lines) + "\n"


# PARSERS
def test_logic_log_parses():
    verdicts = {name: "PASS" for name in run_logic.LOGIC_CASES}
    verdicts["cmp_stuck_low"] = "FAIL"
    failures, report = run_logic.parse_logic(
        logic_log(verdicts, extra=["  note: cmp_stuck_low: final code 30, end code 31 expected"]))
    assert failures == 1
    assert any("CASE cmp_stuck_low FAIL" in line for line in report)


@pytest.mark.parametrize("text", [
    "",                                                                     # empty log
    logic_log().replace("failures = 0\n", ""),                              # no figure
    logic_log() + "failures = 0\n",                                         # figure twice
    logic_log().replace("failures = 0", "failures = zero"),                 # not a count
    logic_log(failures=1),                                                  # count disagrees
    logic_log(declared=12),                                                 # case count
    logic_log(extra=["stray text"]),                                        # unparsed line
    logic_log(extra=["worst_na = 3"]),                                      # stray figure
    logic_log(extra=["CASE sweep_nearest_code PASS: again"]),               # repeated case
    logic_log(extra=["CASE no_such_case PASS: detail"]),                    # unknown case
    logic_log(extra=["CASE sweep_nearest_code MAYBE: detail"]),             # garbled verdict
    logic_log({name: "PASS" for name in run_logic.LOGIC_CASES[1:]}),        # missing case
    logic_log()[: len(logic_log()) // 2],                                   # cut short
])
def test_garbled_logic_log_fails(text):
    with pytest.raises(LogicError):
        run_logic.parse_logic(text)


def test_reset_log_parses():
    assert run_logic.parse_reset(reset_log())[0] == 0
    assert run_logic.parse_reset(reset_log(unknown_bits=1))[0] == 1


@pytest.mark.parametrize("text", [
    "",
    reset_log(points=run_logic.RESET_POINTS - 1),                           # a point missing
    reset_log(figure=0, unknown_bits=1),                                    # sum disagrees
    reset_log().replace("unknown_outputs = 0\n", ""),                       # no figure
    reset_log().replace("point 3,", "point 4,"),                            # out of order
    reset_log().replace("0 unknown bits", "2 unknown bits", 1),             # bits disagree
    reset_log() + "garbage\n",                                              # unparsed line
])
def test_garbled_reset_log_fails(text):
    with pytest.raises(LogicError):
        run_logic.parse_reset(text)


# RUNNER
@pytest.mark.parametrize("bench", ["logic", "reset"])
def test_missing_tool_fails(bench, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert run_logic.main([bench, "--out", str(tmp_path / "out")]) != 0
    captured = capsys.readouterr()
    assert "missing tool" in captured.err
    assert "=" not in captured.out


@pytest.mark.parametrize("bench,missing", [
    ("logic", "rtl/s2i_cal.sv"),
    ("logic", "model/s2i_sh.sv"),
    ("logic", "model/params/ideal.par"),
    ("logic", "tests/logic/tb_logic.sv"),
    ("reset", "rtl/s2i_cal.sv"),
    ("reset", "tests/logic/tb_reset.sv"),
])
def test_missing_file_fails(bench, missing, tmp_path, capsys):
    root = copy_root(tmp_path, leave_out=[missing])
    assert run_logic.main([bench, "--root", str(root), "--out", str(tmp_path / "out")]) != 0
    captured = capsys.readouterr()
    assert "missing file" in captured.err
    assert "=" not in captured.out


def test_simulation_that_stops_fails(tmp_path, capsys):
    """A parameter file the model refuses stops vvp with $fatal: no figure."""
    tool("iverilog")
    root = copy_root(tmp_path)
    (root / "model/params/ideal.par").write_text("i_mid 50e-6\n")
    assert run_logic.main(["logic", "--root", str(root), "--out", str(tmp_path / "out")]) != 0
    captured = capsys.readouterr()
    assert "vvp exited" in captured.err
    assert "=" not in captured.out


def test_compile_error_fails(tmp_path, capsys):
    root = copy_root(tmp_path)
    (root / "rtl/s2i_cal.sv").write_text("module s2i_cal (\n")
    assert run_logic.main(["reset", "--root", str(root), "--out", str(tmp_path / "out")]) != 0
    assert "iverilog failed" in capsys.readouterr().err


def test_reset_bench_as_shipped():
    figure, report = run_logic.run("reset", out=None)
    assert figure == "unknown_outputs = 0"
    assert len(report) == run_logic.RESET_POINTS


def test_reset_bench_sees_a_flop_left_out_of_reset(tmp_path):
    """cal_done left out of the reset branch stays x, and the search with it, until the request
    clears it: x at the 13 points before the request's edge, known at the 4 from it on."""
    root = copy_root(tmp_path)
    source = root / "rtl/s2i_cal.sv"
    text = source.read_text()
    reset_branch = "      cal_done <= 1'b0;\n      req_q    <= 1'b1;\n    end else if (start) begin\n"
    assert text.count(reset_branch) == 1
    source.write_text(text.replace(reset_branch, reset_branch.split("\n", 1)[1]))
    figure, report = run_logic.run("reset", root=root, out=tmp_path / "out")
    assert figure == f"unknown_outputs = {run_logic.RESET_POINTS - 4}"
    assert all(line.endswith(" 1 unknown bits") for line in report[:-4])


@pytest.mark.parametrize("fault,case", [
    ("logic_mean_before_last", "sweep_nearest_code"),
    ("logic_req_ignored_in_search", "req_in_search"),
])
def test_logic_fault_is_caught(fault, case, tmp_path):
    """The deliberate test bugs of tests/faults/logic_*.patch fail the bench."""
    root = copy_root(tmp_path)
    patch = ROOT / f"tests/faults/{fault}.patch"
    subprocess.run([tool("patch"), "-p1", "-i", str(patch)], cwd=root, check=True,
                   capture_output=True)
    figure, report = run_logic.run("logic", root=root, out=tmp_path / "out")
    failures = int(figure.split("=")[1])
    assert failures > 0
    assert any(line.startswith(f"CASE {case} FAIL") for line in report)
