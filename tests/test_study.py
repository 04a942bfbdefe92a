import tomllib
from pathlib import Path

import pytest

from zipfa import spice, study

CELL = "zipfa_fa_zipper_1"
MULTI = "zipfa_fa_multi_1"
MULTI_SCHEMATIC = Path("cells/zipfa_fa_multi_1.spice")
MULTI_PORTS = ["A", "B", "CI", "CLK", "S_N", "CO", "VDD", "VSS"]
KEEPER_PATCH = Path(__file__).parent / "faults" / "multi_keeper_removed.patch"
VDD = 1.32
STOP_NS = 1002.5
HALF_MV = VDD * 500
S_N_LOW = study.Hold("s_n_low_mv", "S_N", 0b111, False)
CO_N_HIGH = study.Hold("co_n_high_mv", "CO_N", 0b010, True)
S_N_HIGH = study.Hold("s_n_high_mv", "S_N", 0b000, True)
CO_HIGH = study.Hold("co_high_mv", "CO", 0b011, True)
MULTI_S_N_LOW = study.Hold("s_n_low_mv", "S_N", 0b010, False)
CO_LOW = study.Hold("co_low_mv", "CO", 0b010, False)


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


# multi-output cell: states

def test_multi_states_hold_their_levels():
    _, inputs, chosen = study.holds(MULTI)
    assert inputs == ["A", "B", "CI"]
    assert chosen == (S_N_HIGH, CO_HIGH, MULTI_S_N_LOW, CO_LOW)


def test_multi_functions_add():
    _, inputs, evaluation = study.cell_logic(MULTI)
    for state in range(8):
        a, b, ci = (study.bit(state, pin, inputs) for pin in inputs)
        assert evaluation("S_N", state) == (not (a ^ b ^ ci))
        assert evaluation("CO", state) == (a + b + ci >= 2)


def test_every_state_of_the_multi_cell():
    _, _, everything = study.every_hold(MULTI)
    assert len(everything) == 16
    assert [hold.state for hold in everything if hold.output == "S_N" and not hold.high] == [1, 2, 4, 7]
    assert [hold.state for hold in everything if hold.output == "CO" and not hold.high] == [0, 1, 2, 4]


@pytest.mark.parametrize("hold, message", [
    (study.Hold("s_n_high_mv", "S_N", 0b001, True), "S_N is not high in evaluation in state 001"),
    (study.Hold("co_low_mv", "CO", 0b011, False), "CO is not low in evaluation in state 011"),
])
def test_a_state_against_its_function_fails(monkeypatch, hold, message):
    monkeypatch.setitem(study.HOLDS, MULTI, (S_N_HIGH, hold))
    with pytest.raises(study.StudyError, match=message):
        study.holds(MULTI)


MULTI_ENTRY = """[zipfa_fa_multi_1]
clock = "CLK"
inputs = ["A", "B", "CI", "CLK"]
outputs = ["S_N", "CO"]
"""


@pytest.mark.parametrize("text, message", [
    (MULTI_ENTRY + 'functions = { S_N = "!(CLK & (A ^^ B ^ CI))", CO = "!CLK | (A & B)" }\n',
     "cannot read the function of S_N"),
    (MULTI_ENTRY + 'functions = { S_N = "!(CLK & (A ^ B ^ CI))" }\n', "output CO has no function"),
    (MULTI_ENTRY + 'functions = { S_N = "!(CLK & (A ^ B ^ D))", CO = "!CLK | (A & B)" }\n', "names D"),
    (MULTI_ENTRY.replace('clock = "CLK"\n', "").replace('"CLK"]', '"PH"]')
     + 'functions = { S_N = "!(PH & (A ^ B ^ CI))", CO = "!PH | (A & B)" }\n', "has no clock"),
    (MULTI_ENTRY[:60], "cannot read cell table"),
    ("[zipfa_fa_zipper_1]\n", "has no cell zipfa_fa_multi_1"),
])
def test_a_broken_cell_table_fails(tmp_path, text, message):
    library = tmp_path / "library.toml"
    library.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.holds(MULTI, library)


def test_a_missing_cell_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read cell table"):
        study.holds(MULTI, tmp_path / "none.toml")


def test_spec_rows_name_the_held_levels():
    with open(spice.LIMITS, "rb") as file:
        limits = tomllib.load(file)
    rows = {row["figure"].split(".")[1]: row for row in limits["spec"]
            if row["figure"].startswith("retention_multi.")}
    assert set(rows) == {hold.figure for hold in study.HOLDS[MULTI]}
    for hold in study.HOLDS[MULTI]:
        row = rows[hold.figure]
        assert row["name"] == f"multi_retention_{hold.folder}"
        assert (row["corners"], row["at"]) == (["fast_1p32V_m40C"], {"temp": 125})
        if hold.high:
            assert row["min"] == pytest.approx(0.9 * VDD * 1000) and "max" not in row
        else:
            assert row["max"] == pytest.approx(0.1 * VDD * 1000) and "min" not in row


# multi-output cell: decks and levels

def test_multi_deck_writes_the_inner_nets():
    entry, inputs, _ = study.holds(MULTI)
    nets = study.inner_nets(MULTI, S_N_HIGH)
    text = study.retention_deck(MULTI, entry, inputs, S_N_HIGH, [".include header.spice"], "cell.spice",
                                MULTI_PORTS, VDD, nets)
    assert "Vclk CLK 0 PWL(0 0 2.5n 0 2.52n 1.32)" in text and "Vclk_n" not in text
    assert "VA A 0 0\nVB B 0 0\nVCI CI 0 0\nXdut A B CI CLK S_N CO VDD VSS zipfa_fa_multi_1\n" in text
    assert "write retention.raw v(s_n) v(xdut.sn) v(xdut.x)\n" in text


def test_signoff_deck_writes_the_output_alone():
    entry, inputs, _ = study.holds(MULTI)
    text = study.retention_deck(MULTI, entry, inputs, CO_HIGH, [], "cell.spice", MULTI_PORTS, VDD)
    assert "VA A 0 0\nVB B 0 1.32\nVCI CI 0 1.32\n" in text
    assert "write retention.raw v(co)\n" in text


def test_inner_nets():
    assert study.inner_nets(MULTI, CO_LOW) == ("c",)
    assert study.inner_nets(MULTI, MULTI_S_N_LOW) == ("sn", "x")
    assert study.inner_nets(CELL, S_N_LOW) == ()


def test_multi_estimate_deck_forces_x():
    entry, inputs, _ = study.holds(MULTI)
    text = study.estimate_deck(MULTI, entry, inputs, S_N_HIGH, [], "cell.spice", [*MULTI_PORTS, "x"], VDD, 1.2, "x")
    assert text.startswith("* zipfa_fa_multi_1 retention estimate of x at 1.2 V\n")
    assert "Vclk CLK 0 1.32\nVnode x 0 1.2 ac 1\nXdut A B CI CLK S_N CO VDD VSS x zipfa_fa_multi_1\n" in text


INNER = {"v(s_n)": [1.32, 1.3199, 1.31999], "v(xdut.sn)": [1.32, 1.3, 1.29], "v(xdut.x)": [1.32, 1.25, 1.2]}


def test_inner_levels(tmp_path):
    path = tmp_path / "retention.raw"
    path.write_text(raw_columns([0, 500, STOP_NS], INNER))
    assert study.end_levels(path, list(INNER)) == pytest.approx([1319.99, 1290.0, 1200.0])


def test_raw_without_an_inner_net(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS], INNER["v(s_n)"])
    with pytest.raises(study.StudyError, match="no vector v\\(xdut.x\\)"):
        study.end_levels(path, ["v(s_n)", "v(xdut.x)"])


def test_garbled_inner_net(tmp_path):
    text = raw_columns([0, 500, STOP_NS], INNER).replace("1.200000000000000e+00", "1.2000x0e+00")
    path = tmp_path / "retention.raw"
    path.write_text(text)
    with pytest.raises(study.StudyError, match="not a number"):
        study.end_levels(path, list(INNER))


def test_cut_raw_with_inner_nets(tmp_path):
    text = raw_columns([0, 500, STOP_NS], INNER)
    path = tmp_path / "retention.raw"
    path.write_text(text[:text.rindex("\t")])
    with pytest.raises(study.StudyError, match="cut short or garbled"):
        study.end_levels(path, list(INNER))


@pytest.mark.parametrize("levels, expected", [
    ((HALF_MV + 0.001, HALF_MV + 0.001, HALF_MV - 0.001, HALF_MV - 0.001), 1),
    ((HALF_MV - 0.001, 1319.0, 0.03, 0.03), 0),
    ((1319.0, HALF_MV - 0.001, 0.03, 0.03), 0),
    ((1319.0, 1319.0, HALF_MV + 0.001, 0.03), 0),
    ((1319.0, 1319.0, 0.03, HALF_MV + 0.001), 0),
])
def test_multi_functional_at_half_the_supply(levels, expected):
    chosen = study.HOLDS[MULTI]
    figures = {hold.figure: level for hold, level in zip(chosen, levels)}
    assert study.functional(figures, chosen, VDD) == expected


# multi-output cell: runs

MULTI_NETLIST = ".subckt zipfa_fa_multi_1 A B CI CLK S_N CO VDD VSS\n.ends\n"


def fake_run(columns, output=f"{spice.DONE}\n", times=(0, 500, STOP_NS)):
    def run(deck, folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        if columns:
            (folder / study.RAW).write_text(raw_columns(list(times), columns))
        return output
    return run


def run_multi(tmp_path, hold, inner=True, netlist=MULTI_NETLIST):
    entry, inputs, _ = study.holds(MULTI)
    path = tmp_path / "cell.spice"
    path.write_text(netlist)
    return study.run_hold(MULTI, entry, inputs, hold, [], path, VDD, tmp_path / "out", inner)


def test_run_hold_reads_the_inner_nets(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(INNER))
    levels = run_multi(tmp_path, S_N_HIGH)
    assert levels == pytest.approx({"S_N": 1319.99, "sn": 1290.0, "x": 1200.0})
    assert "v(xdut.x)" in (tmp_path / "out" / "s_n_high" / "deck.sp").read_text()


def test_run_hold_without_inner_nets(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run({"v(s_n)": INNER["v(s_n)"]}))
    assert run_multi(tmp_path, S_N_HIGH, inner=False) == pytest.approx({"S_N": 1319.99})


def test_run_hold_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(INNER, f"Error: no such vector xdut.x\n{spice.DONE}\n"))
    with pytest.raises(study.StudyError, match="no such vector"):
        run_multi(tmp_path, S_N_HIGH)


def test_run_hold_fails_on_a_cut_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(INNER, "No. of Data Rows : 2038\n"))
    with pytest.raises(study.StudyError, match="cut short"):
        run_multi(tmp_path, S_N_HIGH)


def test_run_hold_fails_without_a_raw(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run({}))
    with pytest.raises(study.StudyError, match="cannot read raw file"):
        run_multi(tmp_path, S_N_HIGH)


def test_run_hold_fails_just_short_of_the_end(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(INNER, times=(0, 500, STOP_NS - 0.0011)))
    with pytest.raises(study.StudyError, match="before the end of the hold"):
        run_multi(tmp_path, S_N_HIGH)


def test_run_hold_needs_the_output_port(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(INNER))
    with pytest.raises(study.StudyError, match="has no port CO"):
        run_multi(tmp_path, CO_HIGH, netlist=MULTI_NETLIST.replace(" CO ", " "))


def test_every_state_table(tmp_path, monkeypatch):
    def run_hold(cell, entry, inputs, hold, header, netlist, vdd, out, inner=False):
        level = 1319.0 if hold.high else 0.03
        return {hold.output: level, **{net: level for net in study.inner_nets(cell, hold)}}
    monkeypatch.setattr(study, "run_hold", run_hold)
    lines = study.every_state(MULTI, [], "cell.spice", VDD, tmp_path, inner=True)
    assert len(lines) == 16
    assert lines[0] == "S_N   000 high  1319.0000 mV  sn 1319.0000  x 1319.0000  bench"
    assert lines[8] == "CO    000 low      0.0300 mV  c    0.0300"
    assert [line[:9] for line in lines if line.endswith("bench")] == ["S_N   000", "S_N   010", "CO    010",
                                                                     "CO    011"]


def test_command_writes_the_inner_nets_when_asked(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(study, "signoff_setting", lambda: ([], Path("cell.spice"), VDD, Path("out")))
    monkeypatch.setattr(study, "retention", lambda cell, *setting, inner: calls.append(inner) or ["functional = 1"])
    study.main(["retention", MULTI])
    study.main(["retention", MULTI, "--nodes"])
    assert calls == [False, True]
    assert capsys.readouterr().out == "functional = 1\nfunctional = 1\n"


# multi-output cell: estimate

def test_exposed_adds_an_inner_net():
    text = study.exposed(NETLIST, "cell", "m")
    assert ".subckt cell A S_N VDD VSS m\n" in text


def test_exposed_leaves_a_port():
    assert study.exposed(NETLIST, "cell", "S_N") == NETLIST


def test_exposed_needs_the_net():
    with pytest.raises(study.StudyError, match="cell has no net y"):
        study.exposed(NETLIST, "cell", "y")


def test_exposed_needs_ports_on_one_line():
    text = NETLIST.replace(" VDD VSS\n", "\n+ VDD VSS\n", 1)
    with pytest.raises(study.StudyError, match="more than one line"):
        study.exposed(text, "cell", "m")


def test_multi_keepers_left_out():
    text, removed = study.without_keeper(MULTI_SCHEMATIC.read_text(), MULTI, ("sb", "cb"), ("c", "sn", "x"))
    assert removed == ["XP8", "XP12", "XP13"]
    assert "\nXP14 S_N sb VDD VDD " in text and "\nXP9 CO cb VDD VDD " in text


X_FALL = [1.32, 1.40, 1.32, 1.32 - 0.0017 * 170, 0.7]
X_TIMES = [0, 2.5, 30, 200, STOP_NS]


def test_falling_slope(tmp_path):
    # 1.7 mV/ns from 1.32 V at 30 ns, through 1.2 V at 100.6 ns
    path = write_raw(tmp_path / "retention.raw", X_TIMES, X_FALL, vector="v(xdut.x)")
    assert study.slope_at(path, "v(xdut.x)", 1200.0, -1) == pytest.approx(-1.7)


def test_falling_slope_needs_a_fall(tmp_path):
    path = write_raw(tmp_path / "retention.raw", [0, 500, STOP_NS], [1.32, 1.32, 1.31], vector="v(xdut.x)")
    with pytest.raises(study.StudyError, match="does not fall through 1200 mV"):
        study.slope_at(path, "v(xdut.x)", 1200.0, -1)


@pytest.mark.parametrize("moment, inside", [
    (2.5 + study.SLOPE_NS - 0.001, False), (2.5 + study.SLOPE_NS + 0.001, True),
    (STOP_NS - study.SLOPE_NS + 0.001, False), (STOP_NS - study.SLOPE_NS - 0.001, True),
])
def test_slope_window_inside_the_hold(tmp_path, moment, inside):
    times = [0, 2.5, moment - 0.0005, moment + 0.0005, STOP_NS]
    path = write_raw(tmp_path / "retention.raw", times, [1.32, 1.32, 1.2005, 1.1995, 1.1995], vector="v(xdut.x)")
    if inside:
        assert study.slope_at(path, "v(xdut.x)", 1200.0, -1) < 0
    else:
        with pytest.raises(study.StudyError, match="does not fall through"):
            study.slope_at(path, "v(xdut.x)", 1200.0, -1)


ESTIMATE_OUTPUT = f"zipfa_point 0\nleak = -7.401e-09\nnode = 4.106e-15\n{spice.DONE}\n"


def run_estimate(tmp_path, monkeypatch, output=ESTIMATE_OUTPUT, raw=None):
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, folder: decks.append(deck) or output)
    lines = study.estimate(MULTI, [], MULTI_SCHEMATIC, VDD, tmp_path / "estimate", raw=raw)
    return lines, decks


def test_multi_estimate(tmp_path, monkeypatch):
    raw = write_raw(tmp_path / "retention.raw", X_TIMES, X_FALL, vector="v(xdut.x)")
    lines, decks = run_estimate(tmp_path, monkeypatch, raw=raw)
    assert lines[0] == "x in state 000 at 1200 mV, XP8, XP12, XP13 left out"
    assert "rate_mv_per_ns = -1.802" in lines and "bench_rate_mv_per_ns = -1.7" in lines
    assert "estimate_over_bench = 1.06" in lines
    copy = (tmp_path / "estimate" / f"{MULTI}_without_keeper.spice").read_text()
    assert f".subckt {MULTI} A B CI CLK S_N CO VDD VSS x\n" in copy
    assert "XP13 " not in copy
    assert "Vnode x 0 1.2 ac 1\nXdut A B CI CLK S_N CO VDD VSS x zipfa_fa_multi_1\n" in decks[0]


@pytest.mark.parametrize("output, message", [
    (ESTIMATE_OUTPUT.replace("-7.401e-09", "-7.4x1e-09"), "is not a number"),
    (ESTIMATE_OUTPUT.replace("node = 4.106e-15\n", ""), "no measurement node"),
    (ESTIMATE_OUTPUT.replace(f"{spice.DONE}\n", ""), "cut short"),
    (ESTIMATE_OUTPUT.replace("leak", "Error: singular matrix\nleak", 1), "singular matrix"),
])
def test_multi_estimate_fails_on_a_bad_run(tmp_path, monkeypatch, output, message):
    with pytest.raises(spice.SpiceError, match=message):
        run_estimate(tmp_path, monkeypatch, output)


def test_multi_estimate_needs_x_in_the_raw(tmp_path, monkeypatch):
    raw = write_raw(tmp_path / "retention.raw", X_TIMES, X_FALL, vector="v(s_n)")
    with pytest.raises(study.StudyError, match="no vector v\\(xdut.x\\)"):
        run_estimate(tmp_path, monkeypatch, raw=raw)


def test_estimate_needs_the_netlist(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read netlist"):
        study.estimate(MULTI, [], tmp_path / "none.spice", VDD, tmp_path)


# multi-output cell: keeper fault, simulated

def test_keeper_patch_fails_the_held_high_sum(tmp_path, patched_multi):
    copy = patched_multi(KEEPER_PATCH)
    assert KEEPER_PATCH.read_text().startswith("Deliberate test bug")
    patched = (copy / MULTI_SCHEMATIC).read_text()
    assert [line.split()[0] for line in MULTI_SCHEMATIC.read_text().splitlines()
            if line not in patched.splitlines()] == ["XP8", "XP12", "XP13"]

    header, _, _, _ = study.own_setting(MULTI, "ff", VDD, 125, MULTI_SCHEMATIC, tmp_path)
    entry, inputs, _ = study.holds(MULTI)
    clean = study.run_hold(MULTI, entry, inputs, S_N_HIGH, header, MULTI_SCHEMATIC, VDD, tmp_path / "clean")
    broken = study.run_hold(MULTI, entry, inputs, S_N_HIGH, header, copy / MULTI_SCHEMATIC, VDD,
                            tmp_path / "broken")
    assert clean["S_N"] > 0.9 * VDD * 1000
    assert broken["S_N"] < 0.9 * VDD * 1000
