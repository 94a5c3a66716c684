import pytest

from hokfilt import guards


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_lowest_against_a_floor(order):
    assert guards.worst([0.9, 0.4, 1.3][::order], 0.5, None) == 0.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_highest_against_a_ceiling(order):
    assert guards.worst([0.01, 0.05, 0.02][::order], None, 0.03) == 0.05


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_furthest_from_a_window(order):
    assert guards.worst([0.2, -0.9, 0.6][::order], -1.0, 1.0) == -0.9


@pytest.mark.parametrize("order", [1, -1])
def test_judge_fails_on_one_bad_corner(order):
    corners = [("tt", {"gap_ns": 1.2}), ("slow", {"gap_ns": 0.3}), ("fast", {"gap_ns": 0.9})][::order]
    lines, held = guards.judge(dict(corners), [("gap_ns", 0.5, None)])
    assert not held
    assert "worst 0.3" in lines[0]


def test_judge_passes_when_every_corner_holds():
    lines, held = guards.judge({"tt": {"gap_ns": 1.2}, "fast": {"gap_ns": 0.9}}, [("gap_ns", 0.5, None)])
    assert held and "pass" in lines[0]


def test_judge_fails_on_a_missing_figure():
    lines, held = guards.judge({"tt": {"gap_ns": 1.2}, "fast": {}}, [("gap_ns", 0.5, None)])
    assert not held and "missing" in lines[0]


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        guards.worst([], 0.5, None)


def test_settling_error_keeps_its_sign_and_reference():
    fast = {"int1_step_mv": -99.0, "int2_step_mv": 20.2}
    slow = {"int1_step_mv": -100.0, "int2_step_mv": 20.0}
    errors = guards.settling_errors(fast, slow)
    assert errors["int1_error_pct"] == pytest.approx(-1.0)
    assert errors["int2_error_pct"] == pytest.approx(1.0)


def test_listed_misses_come_from_guard_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("hokfilt:spec:noise  not built\nguards:hold:int2_hold_loss_pct  0.32% at fast\n")
    assert guards.listed_misses(pending) == {("hold", "int2_hold_loss_pct"): "0.32% at fast"}
    assert guards.listed_misses(tmp_path / "absent") == {}


def test_a_listed_miss_does_not_fail_but_another_does(capsys):
    corners = {"fast": {"int1_hold_loss_pct": 0.01, "int2_hold_loss_pct": 0.3}}
    assert guards.check("hold", corners, None, {("hold", "int2_hold_loss_pct"): "known"})
    assert not guards.check("hold", corners, None, {})
    assert "listed miss" in capsys.readouterr().out
