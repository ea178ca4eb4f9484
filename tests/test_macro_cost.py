"""Measured cost of the macro's transients."""

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

from taprow.macro.cost import CostError, case_name, peak_bytes, read_case, read_table, render_report, table
from taprow.spice.runner import run_measured

MIB = 1 << 20

# measured points of a made-up table, every peak a different slope
PEAKS = {"compact": [(790, 80 * MIB), (4130, 300 * MIB), (14294, 1100 * MIB), (27714, 2500 * MIB)]}


def test_measured_sizes_give_their_own_peak():
    print("peak_bytes: a measured size gives its own peak")
    for count, peak in PEAKS["compact"]:
        assert peak_bytes(count, "compact", PEAKS) == peak


def test_peak_between_sizes_by_hand():
    print("peak_bytes: off the measured sizes in the first and the last interval, against hand values")
    assert peak_bytes(2460, "compact", PEAKS) == pytest.approx(80 * MIB + 0.5 * 220 * MIB, abs=1)
    share = (20000 - 14294) / (27714 - 14294)
    assert peak_bytes(20000, "compact", PEAKS) == pytest.approx(1100 * MIB + share * 1400 * MIB, abs=1)


def test_peak_outside_the_sizes():
    print("peak_bytes: below the smallest size its peak stands, above the largest its peak a transistor scales")
    assert peak_bytes(100, "compact", PEAKS) == 80 * MIB
    assert peak_bytes(2 * 27714, "compact", PEAKS) == 2 * 2500 * MIB
    with pytest.raises(CostError, match="no measured peak of the subckt form"):
        peak_bytes(1000, "subckt", PEAKS)
    with pytest.raises(CostError, match="0 transistors"):
        peak_bytes(0, "compact", PEAKS)


def _write_table(path, cases):
    path.write_text(json.dumps({"generator": "scripts/macro_cost.py", "commit": {}, "cases": cases}))
    return path


def test_table_reads_back(tmp_path):
    print("read_table: cases sorted by transistors, by form")
    path = _write_table(tmp_path / "cost.json", [
        {"rows": 64, "width": 8, "form": "compact", "transistors": 4130, "peak_bytes": 300 * MIB},
        {"rows": 16, "width": 4, "form": "compact", "transistors": 790, "peak_bytes": 80 * MIB},
        {"rows": 16, "width": 4, "form": "subckt", "transistors": 790, "peak_bytes": 600 * MIB},
    ])
    assert read_table(path) == {"compact": [(790, 80 * MIB), (4130, 300 * MIB)], "subckt": [(790, 600 * MIB)]}


@pytest.mark.parametrize("cases, message", [
    ([{"form": "compact", "transistors": 790}], "garbled"),
    ([{"form": "flat", "transistors": 790, "peak_bytes": 1}], "unknown form"),
    ([{"form": "compact", "transistors": 790, "peak_bytes": -5}], "not a positive whole number"),
    ([{"form": "compact", "transistors": 790.5, "peak_bytes": 5}], "not a positive whole number"),
])
def test_garbled_table_fails(tmp_path, cases, message):
    print(f"read_table: a table with {cases} fails")
    with pytest.raises(CostError, match=message):
        read_table(_write_table(tmp_path / "cost.json", cases))


def test_missing_or_broken_table_fails(tmp_path):
    print("read_table: a missing file and a file that is not JSON fail")
    with pytest.raises(CostError, match="is missing"):
        read_table(tmp_path / "none.json")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(CostError, match="garbled"):
        read_table(tmp_path / "broken.json")


def _summary(folder, peak, access):
    folder.mkdir(parents=True)
    (folder / "summary.json").write_text(json.dumps({
        "failures": [], "peak_bytes": peak, "process_s": 30.0, "high_s": 2.2e-9, "low_s": 2.2e-9,
        "points": [{"transient_s": 20.0, "time_points": 700,
                    "reads": [{"access_s": {"0": {"edge": "fall", "delay_s": access},
                                            "3": {"edge": "fall", "delay_s": access + 1e-12}}}]}],
    }))


def test_report_of_cases(tmp_path):
    print("render_report: both forms side by side, a case without result with its last line, and the table")
    _summary(tmp_path / case_name(16, 4, "compact"), 80 * MIB, 753.4e-12)
    _summary(tmp_path / case_name(16, 4, "subckt"), 640 * MIB, 753.4e-12)
    (tmp_path / f"{case_name(64, 8, 'subckt')}.out").write_text("bench cost: starting\nMemoryError\n")
    cases = [read_case(tmp_path, 16, 4, "compact"), read_case(tmp_path, 16, 4, "subckt"),
             read_case(tmp_path, 64, 8, "subckt")]
    assert cases[0]["transistors"] == 790 and cases[2]["outcome"] == "no result"
    text = render_report(cases, {(256, 16, "subckt"): "It does not fit."}, "cmd", {"head": "b" * 40, "work_tree_changed": False},
                         "now", 16)
    assert "| R 16, W 4 | 790 | compact | pass | 20.0 | 30.0 | 0.08 | 0.106 |" in text
    assert "| R 16, W 4 | 790 | subckt | pass | 20.0 | 30.0 | 0.62 | 0.849 |" in text
    assert "no result: MemoryError" in text and "It does not fit." in text
    assert ("with `cmd` from the run of `.venv/bin/python scripts/macro_cost.py` that ended now at commit "
            "bbbbbbbbbb; do not edit.") in text
    assert [case["form"] for case in table(cases, {})["cases"]] == ["compact", "subckt"]


def test_garbled_summary_fails(tmp_path):
    print("read_case: a summary without its peak fails")
    folder = tmp_path / case_name(16, 4, "compact")
    folder.mkdir()
    (folder / "summary.json").write_text(json.dumps({"failures": [], "points": []}))
    with pytest.raises(CostError, match="garbled summary"):
        read_case(tmp_path, 16, 4, "compact")


def test_peak_and_seconds_of_a_known_process(tmp_path):
    print("run_measured: a process that holds 300 MiB for a second peaks near 300 MiB and takes about a second")
    script = "import time; block = bytearray(300 * 1024 * 1024); block[::4096] = b'x' * len(block[::4096]); time.sleep(1)"
    run = run_measured([sys.executable, "-c", script], tmp_path, tmp_path / "hold.log", 60.0)
    print(f"  peak {run.peak_bytes / MIB:.0f} MiB in {run.seconds:.2f} s")
    assert run.status == 0
    assert 300 * MIB <= run.peak_bytes <= 360 * MIB
    assert 1.0 <= run.seconds <= 5.0


def test_process_past_its_time_limit_is_stopped(tmp_path):
    print("run_measured: a process still running at its limit is stopped and the time-out raised")
    import subprocess

    with pytest.raises(subprocess.TimeoutExpired):
        run_measured([sys.executable, "-c", "import time; time.sleep(60)"], tmp_path, tmp_path / "slow.log", 1.0)


SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "macro_cost.py"


def _script():
    spec = importlib.util.spec_from_file_location("macro_cost", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_stopped_case_is_recorded_and_reported(tmp_path):
    print("macro_cost --stop: a running case is stopped, its time and peak so far recorded, and the report "
          "gives them as lower bounds")
    name = case_name(256, 16, "compact")
    folder = tmp_path / name
    folder.mkdir()
    program = tmp_path / "ngspice"
    program.symlink_to("/bin/sleep")
    process = subprocess.Popen([str(program), "60"], cwd=folder)
    try:
        _script().stop(tmp_path, name)
        assert process.wait(timeout=10) != 0
    finally:
        if process.poll() is None:
            process.kill()
    record = json.loads((tmp_path / f"{name}.stopped").read_text())
    assert 0 <= record["process_s"] < 30 and record["peak_bytes"] > 0
    case = read_case(tmp_path, 256, 16, "compact")
    assert case["outcome"] == "stopped" and case["transistors"] == 27714
    text = render_report([case], {}, "cmd", {"head": "c" * 40, "work_tree_changed": False}, "now", 16)
    assert "| R 256, W 16 | 27714 | compact | stopped at " in text and "so each is a lower bound" in text
    assert case not in [each for each in table([case], {})["cases"]]


def test_stop_needs_one_running_case(tmp_path):
    print("macro_cost --stop: a case with no ngspice running fails")
    (tmp_path / "cost_taprow_r16_w4_tt").mkdir()
    with pytest.raises(SystemExit, match="0 ngspice processes"):
        _script().stop(tmp_path, "cost_taprow_r16_w4_tt")


def test_garbled_stopped_record_fails(tmp_path):
    print("read_case: a record of a stopped case without its peak fails")
    (tmp_path / f"{case_name(16, 4, 'compact')}.stopped").write_text(json.dumps({"process_s": 5}))
    with pytest.raises(CostError, match="garbled record"):
        read_case(tmp_path, 16, 4, "compact")


def test_committed_table_reads():
    print("read_table: the committed cost table holds both forms, and the compact form peaks below the subcircuit "
          "form at every size that both ran")
    peaks = read_table()
    assert set(peaks) == {"compact", "subckt"}
    subckt = dict(peaks["subckt"])
    for count, peak in peaks["compact"]:
        if count in subckt:
            assert peak < subckt[count]
    print(f"  compact at R 256, W 16 taken as {peak_bytes(27714, 'compact', peaks) / 2 ** 30:.2f} GiB")
