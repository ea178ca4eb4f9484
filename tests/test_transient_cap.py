"""Point cap of every transient."""

import pytest

import taprow.spice.runner as runner
from taprow.spice.runner import (
    POINT_FACTOR, POINT_FLOOR, POINTS_TAG, Circuit, Point, SpiceError, capped_tran, check_log, check_points,
    parse_bench, point_cap, run_batch, transient_lines,
)

DECK = "build/runs/cap/rc.sp"

RC_BENCH = """\
* RC line for the point cap
.param load=1e-12
Vin in 0 pulse(0 1 1n 10p 10p 5n 10n)
Rline in out 1k
Cload out 0 'load'

.control
tran ${step} ${stop} 0 ${max_step}
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
"""


def test_point_cap_by_hand():
    print("point_cap: 20 times the points at the largest step, plus 5000")
    assert POINT_FACTOR == 20 and POINT_FLOOR == 5000
    assert point_cap(1e-12, 3e-9) == 20 * 3000 + 5000
    assert point_cap(1e-11, 2e-3, 0, 1e-6) == 20 * 2000 + 5000
    # tstep longer than a 50th of the span gives way to the span
    assert point_cap(1e-6, 1e-5) == 20 * 50 + 5000


@pytest.mark.parametrize("step, stop, start, largest", [
    (0, 1e-9, 0, None), (1e-12, 0, 0, None), (1e-12, 1e-9, 2e-9, None), (1e-12, 1e-9, 0, -1e-12),
])
def test_point_cap_of_no_transient_fails(step, stop, start, largest):
    print(f"point_cap: step {step}, stop {stop}, start {start}, largest {largest} fails")
    with pytest.raises(SpiceError, match="do not describe a transient"):
        point_cap(step, stop, start, largest)


def test_transient_lines():
    print("transient_lines: stop line, tran, count and echo, breakpoint deleted")
    assert transient_lines(1e-11, 2e-3, max_step=1e-6, index=3) == [
        "stop after 45000",
        "tran 1e-11 0.002 0.0 1e-06",
        "let taprow_count = length(time)",
        f'echo "{POINTS_TAG} 3 $&taprow_count 45000"',
        "delete all",
    ]
    assert transient_lines(1e-12, 1e-9, cap=40)[1] == "tran 1e-12 1e-09"
    for cap in (1, 0, 2.5, True):
        with pytest.raises(SpiceError, match="whole number"):
            transient_lines(1e-12, 1e-9, cap=cap)


@pytest.mark.parametrize("line", ["tran 1p 1n", "tran 1e-12", "tran 1e-12 1e-9 0 1e-12 5", "tran"])
def test_unreadable_tran_fails(line):
    print(f"capped_tran: '{line}' fails")
    with pytest.raises(SpiceError, match="cannot read"):
        capped_tran(line, 0, "bench rc")


def test_tran_with_uic_fails():
    print("capped_tran: a transient with uic is refused")
    with pytest.raises(SpiceError, match="uic"):
        capped_tran("tran 1e-12 1e-09 0 1e-12 uic", 0, "bench rc")


def counts(*lines) -> str:
    return "\n".join(f"{POINTS_TAG} {line}" for line in lines) + "\n"


def test_count_just_under_cap_passes():
    print("check_points: 4999 points under a cap of 5000 passes")
    assert check_points(counts("0 4999 5000"), DECK, {0: "point A"}, {0: 1}) == {0: [4999]}


def test_count_at_cap_fails():
    print("check_points: 5000 points at a cap of 5000 fails, naming the deck and point")
    with pytest.raises(SpiceError) as failure:
        check_points(counts("0 12 5000", "1 5000 5000"), DECK, {0: "point A", 1: "point B"})
    message = str(failure.value)
    assert DECK in message and "point B" in message and "cap of 5000" in message


@pytest.mark.parametrize("line", ["0 many 5000", "0 12", "0 12 5000 7", "x 12 5000"])
def test_garbled_count_fails(line):
    print(f"check_points: '{line}' fails")
    with pytest.raises(SpiceError, match="garbled"):
        check_points(counts(line), DECK, {0: "point A"})


def test_missing_count_fails():
    print("check_points: a point whose transient gave no count fails")
    with pytest.raises(SpiceError, match="no point count"):
        check_points(counts("0 12 5000"), DECK, {0: "point A", 1: "point B"}, {0: 1, 1: 1})
    with pytest.raises(SpiceError, match="no point count"):
        check_points(counts("0 12 5000"), DECK, {0: "point A"}, {0: 2})


def test_transient_stopped_by_its_cap(tmp_path, monkeypatch):
    print("run_batch: ngspice stops an RC transient at its cap, and the run fails on it")
    spinit = tmp_path / "spinit"
    spinit.write_text("* no models\n")
    circuit = Circuit(parse_bench("rc", RC_BENCH), {})
    fields = {"step": 1e-12, "stop": 4e-9, "max_step": 1e-12}

    # run the transient under its own cap
    results = run_batch(circuit, [Point("free", {}, fields)], tmp_path / "free", spinit)
    assert 0.6e-9 < results[0]["delay"] < 0.8e-9
    log = (tmp_path / "free" / "rc.log").read_text()
    taken = check_points(log, "rc", {0: "free"}, {0: 1})[0][0]
    print(f"  free run took {taken} points under a cap of {point_cap(1e-12, 4e-9, 0, 1e-12)}")
    assert taken > 400

    # run it again under a cap of 400 points
    monkeypatch.setattr(runner, "POINT_FACTOR", 0)
    monkeypatch.setattr(runner, "POINT_FLOOR", 400)
    with pytest.raises(SpiceError) as failure:
        run_batch(circuit, [Point("capped", {}, fields)], tmp_path / "capped", spinit)
    print(f"  capped run: {failure.value}")
    assert "point capped" in str(failure.value) and "cap of 400 time points" in str(failure.value)
    assert "interrupted" in (tmp_path / "capped" / "rc.log").read_text()


def test_check_log_order():
    print("check_log: exit status first, then the cap, then error lines, then the done tag")
    good = counts("0 12 5000") + "taprow_done\n"
    assert check_log(good, DECK, 0, {0: "point A"}, {0: 1}) == {0: [12]}
    capped = counts("0 5000 5000") + "Error: measure d failed\ntaprow_done\n"
    with pytest.raises(SpiceError, match="exited with 1"):
        check_log(capped, DECK, 1, {0: "point A"}, {0: 1})
    with pytest.raises(SpiceError, match="cap of 5000"):
        check_log(capped, DECK, 0, {0: "point A"}, {0: 1})
    with pytest.raises(SpiceError, match="reports an error at ff: Error: measure d failed"):
        check_log(good.replace("taprow_done", "Error: measure d failed\ntaprow_done"), DECK, 0, {0: "point A"},
                  {0: 1}, at="ff")
    with pytest.raises(SpiceError, match="stopped before the last result"):
        check_log(counts("0 12 5000"), DECK, 0, {0: "point A"}, {0: 1})
