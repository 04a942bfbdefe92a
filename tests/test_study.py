import pytest

from zipfa import spice, study

CELL = "zipfa_fa_zipper_1"
VDD = 1.32
STOP_NS = 1002.5
HALF_MV = VDD * 500
S_N_LOW = study.Hold("s_n_low_mv", "S_N", 0b111, False)
CO_N_HIGH = study.Hold("co_n_high_mv", "CO_N", 0b010, True)


def raw_columns(times_ns, columns):
    lines = ["Title: written for tests/test_study.py, not by ngspice", "Date: none",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(columns) + 1}",
             f"No. Points: {len(times_ns)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(columns, 1)]
    lines.append("Values:")
    for index, time in enumerate(times_ns):
        lines.append(f" {index}\t{time * 1e-9:.15e}")
        lines += [f"\t{values[index]:.15e}" for values in columns.values()]
    return "\n".join(lines) + "\n"


def raw_text(times_ns, values, vector="v(s_n)"):
    return raw_columns(times_ns, {vector: values})


def write_raw(path, times_ns, values, vector="v(s_n)"):
    path.write_text(raw_text(times_ns, values, vector))
    return path


def levels(co_n_high, s_n_low):
    return {"co_n_high_mv": co_n_high, "s_n_low_mv": s_n_low}


# states

def test_states_hold_their_levels():
    _, inputs, chosen = study.holds(CELL)
    assert inputs == ["A", "B", "CI"]
    assert [(hold.figure, hold.output, hold.state, hold.high) for hold in chosen] == [
        ("co_n_high_mv", "CO_N", 0b010, True), ("s_n_low_mv", "S_N", 0b111, False),
        ("co_n_low_mv", "CO_N", 0b101, False), ("s_n_high_mv", "S_N", 0b000, True)]


def test_unknown_cell():
    with pytest.raises(study.StudyError, match="no retention states"):
        study.holds("zipfa_fa_cmos_1")


def test_every_state_covers_both_outputs():
    _, _, everything = study.every_hold(CELL)
    assert len(everything) == 16
    held_low = [hold.state for hold in everything if hold.output == "S_N" and not hold.high]
    assert held_low == [0b001, 0b010, 0b100, 0b111]


def test_deck():
    entry, inputs, _ = study.holds(CELL)
    ports = ["A", "B", "CI", "CLK", "CLK_N", "S_N", "CO_N", "VDD", "VSS"]
    text = study.retention_deck(CELL, entry, inputs, S_N_LOW, [".include header.spice"], "cell.spice", ports, VDD)
    assert text.startswith("* zipfa_fa_zipper_1 retention s_n_low_mv in state 111\n.include header.spice\n")
    assert "Vclk CLK 0 PWL(0 0 2.5n 0 2.52n 1.32)" in text
    assert "Vclk_n CLK_N 0 PWL(0 1.32 2.5n 1.32 2.52n 0)" in text
    assert "VA A 0 1.32\nVB B 0 1.32\nVCI CI 0 1.32" in text
    assert "tran 1p 1002.5n 0 0.5n" in text
    assert "write retention.raw v(s_n)" in text


def test_estimate_deck():
    entry, inputs, _ = study.holds(CELL)
    ports = ["A", "B", "CI", "CLK", "CLK_N", "S_N", "CO_N", "VDD", "VSS"]
    text = study.estimate_deck(CELL, entry, inputs, S_N_LOW, [".include header.spice"], "cell.spice", ports,
                               VDD, 0.4)
    assert "Vclk CLK 0 1.32\nVclk_n CLK_N 0 0\nVnode S_N 0 0.4 ac 1\n" in text
    assert "PWL" not in text
    assert "let node = -imag(i(vnode)) / (2 * pi * 1e+06)" in text


# levels

def test_end_level_in_mv(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS], [0.0, 0.002, 0.0011])
    assert study.held_level(path, S_N_LOW) == pytest.approx(1.1)


def test_run_just_short_of_the_end(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS - 0.0011], [0.0, 0.001, 0.001])
    with pytest.raises(study.StudyError, match="before the end of the hold"):
        study.held_level(path, S_N_LOW)


def test_run_within_a_picosecond_of_the_end(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS - 0.0009], [0.0, 0.001, 0.001])
    assert study.held_level(path, S_N_LOW) == pytest.approx(1.0)


def test_missing_raw(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read raw file"):
        study.held_level(tmp_path / "retention.raw", S_N_LOW)


def test_garbled_raw(tmp_path):
    text = raw_text([0, 500, STOP_NS], [0.0, 0.001, 0.001]).replace("1.000000000000000e-03", "1.0000x0e-03", 1)
    path = tmp_path / "retention.raw"
    path.write_text(text)
    with pytest.raises(study.StudyError, match="not a number"):
        study.held_level(path, S_N_LOW)


def test_truncated_raw(tmp_path):
    text = raw_text([0, 500, STOP_NS], [0.0, 0.001, 0.001])
    path = tmp_path / "retention.raw"
    path.write_text(text[:text.rindex("\t")])
    with pytest.raises(study.StudyError, match="cut short or garbled"):
        study.held_level(path, S_N_LOW)


def test_raw_without_the_held_output(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS], [1.3, 1.3, 1.3], vector="v(co_n)")
    with pytest.raises(study.StudyError, match="no vector v\\(s_n\\)"):
        study.held_level(path, S_N_LOW)


@pytest.mark.parametrize("co_n_high, s_n_low, expected", [
    (HALF_MV + 0.001, HALF_MV - 0.001, 1),
    (HALF_MV - 0.001, 1.0, 0),
    (1319.0, HALF_MV + 0.001, 0),
])
def test_functional_at_half_the_supply(co_n_high, s_n_low, expected):
    assert study.functional(levels(co_n_high, s_n_low), (CO_N_HIGH, S_N_LOW), VDD) == expected


def test_functional_needs_every_level():
    with pytest.raises(study.StudyError, match="no level s_n_low_mv"):
        study.functional({"co_n_high_mv": 1319.0}, (CO_N_HIGH, S_N_LOW), VDD)


def test_figure_lines():
    lines = study.figure_lines(levels(1319.08, 1.10501), (CO_N_HIGH, S_N_LOW), VDD)
    assert lines == ["co_n_high_mv = 1319.08", "s_n_low_mv = 1.10501", "functional = 1"]


def test_ngspice_error_voids_the_run():
    with pytest.raises(study.StudyError, match="Error: no such vector"):
        study.checked(f"Error: no such vector v(s_n)\n{spice.DONE}\n", "run")


def test_ngspice_cut_short():
    with pytest.raises(study.StudyError, match="cut short"):
        study.checked("No. of Data Rows : 2038\n", "run")


# estimate

def test_drift_against_closed_form():
    # 33 nA into 7.5 fF for 1 us is 4.4 V
    assert study.drift_mv(33e-9, 7.5e-15, 1e-6) == pytest.approx(4400.0)
    assert study.rate_mv_per_ns(30e-9, 6e-15) == pytest.approx(5.0)


def test_drift_needs_a_capacitance():
    with pytest.raises(study.StudyError, match="not positive"):
        study.drift_mv(33e-9, 0.0, 1e-6)


NETLIST = """* test cell
.subckt cell A S_N VDD VSS
X1 VSS A S_N VSS sg13_lv_nmos w=0.3u l=0.13u
X2 S_N sb VSS VSS sg13_lv_nmos w=0.3u l=2u
X3 VDD S_N sb VDD sg13_lv_pmos w=0.98u l=0.13u
C1 S_N VSS 4.19e-16
C2 S_N m 1.3e-16
C3 m VDD 0.427f
C4 A VDD 1p
.ends
"""


def test_wire_capacitance():
    assert study.wire_capacitance(NETLIST, "cell", ("S_N", "m")) == pytest.approx(0.846e-15)


def test_without_keeper():
    text, removed = study.without_keeper(NETLIST, "cell", ("sb",), ("S_N",))
    assert removed == ["X2"]
    assert "X2 " not in text and "X3 VDD S_N sb" in text


def test_without_keeper_needs_one():
    with pytest.raises(study.StudyError, match="no device gated by cb on S_N"):
        study.without_keeper(NETLIST, "cell", ("cb",), ("S_N",))


def test_without_keeper_needs_a_held_net():
    with pytest.raises(study.StudyError, match="no device gated by sb on m"):
        study.without_keeper(NETLIST, "cell", ("sb",), ("m",))


@pytest.mark.parametrize("text, value", [("5.4408e-16", 5.4408e-16), ("57f", 57e-15), ("0.1862p", 0.1862e-12),
                                         ("2meg", 2e6), ("1.5uF", 1.5e-6)])
def test_spice_number(text, value):
    assert study.spice_number(text) == pytest.approx(value)


def test_slope(tmp_path):
    # 4.5 mV/ns from 380 mV at 5 ns
    times = [0, 2.5, 5, 30, 60, STOP_NS]
    values = [0.0, 0.0, 0.380, 0.4925, 0.6275, 1.31]
    path = write_raw(tmp_path / "retention.raw", times, values)
    assert study.slope_at(path, "v(s_n)", 400.0) == pytest.approx(4.5)


def test_slope_needs_the_level(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS], [0.0, 0.001, 0.0011])
    with pytest.raises(study.StudyError, match="does not rise through 400 mV"):
        study.slope_at(path, "v(s_n)", 400.0)


# command

def test_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert study.signoff_setting() is None


def test_signoff_setting(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    header, netlist, vdd, out = study.signoff_setting()
    assert header == [f".include {tmp_path / 'header.spice'}"]
    assert (netlist, vdd, out) == (tmp_path / "cells.spice", 1.32, tmp_path)


def test_signoff_setting_incomplete(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(study.StudyError, match="but not SIGNOFF_DIR"):
        study.signoff_setting()


def test_missing_netlist(tmp_path):
    with pytest.raises(study.StudyError, match="signoff extract"):
        study.own_setting(CELL, "ff", VDD, 125, tmp_path / "none.spice", tmp_path)


def test_study_bench_not_written(capsys):
    with pytest.raises(SystemExit) as leaving:
        study.main(["bench", "zipfa_fa_cmos_1"])
    assert leaving.value.code == 1
    assert "the study bench is not written yet" in capsys.readouterr().err
