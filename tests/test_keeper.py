import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from zipfa import keeper, spice

CASES = Path(__file__).parent / "cases"
VDD = 1.08
TWO_CYCLES = [0b100, 0b011]
ROWS = [("CO_N", "evaluate"), ("S_N", "evaluate"), ("CO_N", "precharge"), ("S_N", "precharge")]


def figures(name, sequence=TWO_CYCLES):
    waves = keeper.read_raw(CASES / name)
    return keeper.measure(waves, VDD, sequence, keeper.logic(), name)


def only(result, key):
    assert len(result[key]) == 1
    return result[key][0]


def row(figure):
    return keeper.Row("slow_1p08V_125C", "CO_N", "evaluate", figure)


# stimulus

def test_every_state_follows_every_state():
    sequence = keeper.states()
    assert len(sequence) == 65
    pairs = [(cycle.previous, cycle.state) for cycle in keeper.measured(sequence)]
    assert sorted(pairs) == list(itertools.product(range(8), repeat=2))


def test_evaluating_states():
    level = keeper.logic()
    discharge = [state for state in range(8) if keeper.evaluates(level, "CO_N", state)]
    charge = [state for state in range(8) if keeper.evaluates(level, "S_N", state)]
    assert discharge == [0b011, 0b101, 0b110, 0b111]
    assert charge == [0b000, 0b011, 0b101, 0b110]
    assert all(level("CO_N", state, 0) == 1 and level("S_N", state, 0) == 0 for state in range(8))


def test_deck(monkeypatch):
    monkeypatch.setattr(spice, "kit", lambda: Path("/kit"))
    corner = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125)
    text = keeper.deck(corner, keeper.NETLIST, [0b000, 0b111], ["A", "B", "CI", "CLK", "CLK_N", "S_N", "CO_N",
                                                                 "VDD", "VSS"], [])
    assert "Vclk CLK 0 PULSE(0 1.08 2.49n 20p 20p 2.48n 5n)" in text
    assert "Vclk_n CLK_N 0 PULSE(1.08 0 2.49n 20p 20p 2.48n 5n)" in text
    # inputs change in the middle of the precharge phase
    assert "VA A 0 PWL(0.0000n 0 6.2400n 0 6.2600n 1.08)" in text
    assert "tran 1p 12.5n 0 5p" in text
    assert "Xload_co_n load_co_n CO_N VDD VSS sg13g2_inv_1" in text
    assert "mos_ss" in text


# raw files

def test_pass_case():
    result = figures("keeper_pass.txt")
    assert only(result, ("CO_N", "evaluate")).ns == pytest.approx(1.0, abs=1e-6)
    assert only(result, ("S_N", "evaluate")).ns == pytest.approx(1.5, abs=1e-6)
    assert only(result, ("CO_N", "precharge")).ns == pytest.approx(0.4, abs=1e-6)
    assert only(result, ("S_N", "precharge")).ns == pytest.approx(0.3, abs=1e-6)
    assert only(result, ("S_N", "evaluate")).cycle.label == "011 after 100"


@pytest.mark.parametrize("key", ROWS)
def test_level_just_inside(key):
    assert row(only(figures("keeper_level_inside.txt"), key)).passed


@pytest.mark.parametrize("key", ROWS)
def test_level_just_outside(key):
    figure = only(figures("keeper_level_outside.txt"), key)
    assert figure.ns is None
    assert not row(figure).passed


@pytest.mark.parametrize("key", ROWS)
def test_time_just_before(key):
    figure = only(figures("keeper_time_before.txt"), key)
    assert row(figure).margin_ns == pytest.approx(0.001, abs=1e-6)
    assert row(figure).passed


@pytest.mark.parametrize("key", ROWS)
def test_time_just_after(key):
    figure = only(figures("keeper_time_after.txt"), key)
    assert row(figure).margin_ns == pytest.approx(-0.001, abs=1e-6)
    assert not row(figure).passed


def test_worst_of_two_cycles():
    # CO_N is later in the second measured cycle and S_N in the first
    result = figures("keeper_worst.txt", [0b100, 0b011, 0b101])
    carry = keeper.latest(result[("CO_N", "evaluate")])
    assert (carry.cycle.label, round(carry.ns, 6)) == ("101 after 011", 1.2)
    total = keeper.latest(result[("S_N", "evaluate")])
    assert (total.cycle.label, round(total.ns, 6)) == ("011 after 100", 1.5)


def test_missing_raw(tmp_path):
    with pytest.raises(keeper.KeeperError, match="cannot read raw file"):
        keeper.read_raw(tmp_path / "keeper.raw")


@pytest.mark.parametrize("name, message", [
    ("keeper_garbled.txt", "not a number"),
    ("keeper_truncated.txt", "cut short or garbled"),
])
def test_garbled_raw(name, message):
    with pytest.raises(keeper.KeeperError, match=message):
        keeper.read_raw(CASES / name)


def test_wrong_cycle_count():
    with pytest.raises(keeper.KeeperError, match="expected 3 cycles"):
        figures("keeper_pass.txt", [0b100, 0b011, 0b000])


def test_holding_output_that_moves():
    # with 000 in place of 011, CO_N must hold high but falls
    with pytest.raises(keeper.KeeperError, match="CO_N is .* at the end of evaluation, expected high"):
        figures("keeper_pass.txt", [0b100, 0b000])


# worst state

@pytest.mark.parametrize("times, expected", [((0.9, 1.1), 1), ((1.1, 0.9), 0), ((None, 2.4), 0), ((2.4, None), 1)])
def test_latest(times, expected):
    own = [keeper.Figure(keeper.Cycle(index, 0b011, 0b000), ns) for index, ns in enumerate(times)]
    assert keeper.latest(own).cycle.index == expected


def test_latest_of_nothing():
    with pytest.raises(keeper.KeeperError):
        keeper.latest([])


# second method

def test_crossing_against_closed_form():
    # an RC discharge from 1.08 V with tau = 200 ps, starting 100 ps after the edge, reaches
    # 10% after 100 ps + 200 ps * ln 10 = 560.5 ps
    time = np.arange(0.0, 5.0, 0.005)
    start, tau = 2.6, 0.2
    values = np.where(time < start, VDD, VDD * np.exp(-(time - start) / tau))
    moment = keeper.crossing(time, values, 0.1 * VDD, -1, 2.5, 5.0)
    assert moment - 2.5 == pytest.approx(0.1 + tau * math.log(10), abs=0.0005)


def test_second_values():
    text = (CASES / "keeper_ngspice.txt").read_text()
    second = keeper.second_values(text, ["co_n_evaluate_1", "s_n_evaluate_1"], "case")
    assert second["co_n_evaluate_1"] == pytest.approx(1.0)
    assert second["s_n_evaluate_1"] is None


def test_second_method_agrees():
    result = figures("keeper_pass.txt")
    second = {"co_n_evaluate_1": 1.0002, "s_n_evaluate_1": 1.5, "co_n_precharge_1": 0.4, "s_n_precharge_1": 0.3}
    assert keeper.compare(result, second, "case") == pytest.approx(0.2, abs=1e-3)


def test_second_method_catches_a_swapped_edge():
    # timed from the clock fall, the carry would read 2.5 ns early
    result = figures("keeper_pass.txt")
    second = {"co_n_evaluate_1": 1.0 + 2.5, "s_n_evaluate_1": 1.5, "co_n_precharge_1": 0.4, "s_n_precharge_1": 0.3}
    with pytest.raises(keeper.KeeperError, match="co_n_evaluate_1"):
        keeper.compare(result, second, "case")


def test_second_method_past_the_cycle_is_none():
    result = figures("keeper_level_outside.txt")
    second = {"co_n_evaluate_1": 9.0, "s_n_evaluate_1": None, "co_n_precharge_1": None, "s_n_precharge_1": None}
    assert keeper.compare(result, second, "case") == 0.0


# the command

def fake_run(name, sequence=TWO_CYCLES):
    def run(corner, netlist, out):
        result = figures(name, sequence)
        second = {f"{output.lower()}_{phase}_{figure.cycle.index}": figure.ns
                  for (output, phase), own in result.items() for figure in own}
        return result, second, 0.0
    return run


def test_command_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(keeper, "run_corner", fake_run("keeper_time_before.txt"))
    keeper.main(["--out", str(tmp_path)])
    report = (tmp_path / "report.txt").read_text()
    assert report.count(" pass") == 8
    assert "1.0 ps" in capsys.readouterr().out


def test_command_fails_on_negative_margin(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(keeper, "run_corner", fake_run("keeper_time_after.txt"))
    with pytest.raises(SystemExit) as exit_:
        keeper.main(["--out", str(tmp_path)])
    assert exit_.value.code == 1
    assert "8 rows miss the 2.5 ns phase" in capsys.readouterr().err
    assert (tmp_path / "report.txt").read_text().count("FAIL") == 8


def test_command_fails_on_a_failed_run(tmp_path, monkeypatch, capsys):
    def run(corner, netlist, out):
        raise spice.SpiceError(f"ngspice exited with 1 in {out}/{corner.name}")

    monkeypatch.setattr(keeper, "run_corner", run)
    with pytest.raises(SystemExit) as exit_:
        keeper.main(["--out", str(tmp_path)])
    assert exit_.value.code == 1
    assert "ngspice exited with 1" in capsys.readouterr().err


def test_command_fails_on_a_missing_raw(tmp_path, monkeypatch, capsys):
    def run(corner, netlist, out):
        keeper.read_raw(Path(out) / corner.name / keeper.RAW)

    monkeypatch.setattr(keeper, "run_corner", run)
    with pytest.raises(SystemExit) as exit_:
        keeper.main(["--out", str(tmp_path)])
    assert exit_.value.code == 1
    assert "cannot read raw file" in capsys.readouterr().err
