from pathlib import Path

import numpy as np
import pytest

from zipfa import arcs, characterise, liberty, spice

CASES = Path(__file__).parent / "cases"
KIT_SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
ADDER = {
    "inputs": ["A", "B", "CI"],
    "outputs": ["S", "CO"],
    "functions": {"S": "A ^ B ^ CI", "CO": "(A & B) | (A & CI) | (B & CI)"},
}


def case(name):
    return (CASES / name).read_text()


# ngspice output

def test_parse_two_points():
    points = spice.parse(case("ngspice_two_points.txt"), ["dr", "er"], 2)
    assert points[1]["dr"] == pytest.approx(9.111175e-10)
    assert points[0]["er"] == pytest.approx(-1.81812e-15)


@pytest.mark.parametrize("name, message", [
    ("ngspice_garbled.txt", "is not a number"),
    ("ngspice_truncated.txt", "cut short"),
    ("ngspice_failed_measure.txt", "out of interval"),
    ("ngspice_missing_measure.txt", "no measurement er"),
])
def test_parse_refuses(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(case(name), ["dr", "er"], 2)


def test_parse_missing_point():
    with pytest.raises(spice.SpiceError, match="no output for point 2"):
        spice.parse(case("ngspice_two_points.txt"), ["dr", "er"], 3)


def test_parse_empty():
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.parse("", ["dr"], 1)


# arcs of the adder

def test_adder_arcs():
    arcs = characterise.static_arcs("zipfa_test", ADDER)
    assert len([arc for arc in arcs if arc.output == "S"]) == 12
    assert len([arc for arc in arcs if arc.output == "CO"]) == 6
    by_name = {arc.name: arc for arc in arcs}
    assert by_name["A_S_B0_CI0"].sense == "positive_unate"
    assert by_name["A_S_B1_CI0"].sense == "negative_unate"
    assert by_name["A_S_B1_CI0"].switching == (("S", -1), ("CO", 1))
    assert by_name["CI_CO_A1_B0"].when() == "A&!B"
    assert by_name["CI_CO_A1_B0"].sdf_cond() == "A == 1'b1 && B == 1'b0"


def test_function_naming_no_input():
    entry = dict(ADDER, functions={"S": "A ^ B ^ D", "CO": "A & B"})
    with pytest.raises(characterise.CharacteriseError, match="names D"):
        characterise.static_arcs("zipfa_test", entry)


def test_garbled_function():
    entry = dict(ADDER, functions={"S": "A ^^ B", "CO": "A & B"})
    with pytest.raises(characterise.CharacteriseError, match="cannot read the function of S"):
        characterise.static_arcs("zipfa_test", entry)


# grid

def test_grid_point_inside():
    assert characterise.grid(KIT_SLEWS, [2.0], "slews") == sorted(KIT_SLEWS + [2.0])


@pytest.mark.parametrize("point", [2.5075, 0.0185])
def test_grid_point_outside(point):
    with pytest.raises(characterise.CharacteriseError, match="outside the kit's index range"):
        characterise.grid(KIT_SLEWS, [point], "slews")


def test_grid_point_garbled():
    with pytest.raises(characterise.CharacteriseError, match="not a number"):
        characterise.grid(KIT_SLEWS, ["0.5"], "slews")


# side states

@pytest.mark.parametrize("delays, expected", [([0.20, 0.25], 1), ([0.25, 0.20], 0)])
def test_slowest_picks_largest(delays, expected):
    tables = [np.full((2, 2), value) for value in delays]
    assert arcs.slowest(tables, (1, 1)) == expected


def test_slowest_of_nothing():
    with pytest.raises(characterise.CharacteriseError):
        arcs.slowest([], (0, 0))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_edge_pointwise(order):
    # the two states cross: each is slowest at one point, and the slew follows the state
    states = [
        {"delay": np.array([[0.10, 0.30]]), "slew": np.array([[0.01, 0.03]])},
        {"delay": np.array([[0.20, 0.25]]), "slew": np.array([[0.02, 0.04]])},
    ]
    worst = arcs.worst_edge([states[index] for index in order])
    assert worst["delay"].tolist() == [[0.20, 0.30]]
    assert worst["slew"].tolist() == [[0.02, 0.03]]


# figures of one point

def arc(name):
    return {item.name: item for item in characterise.static_arcs("zipfa_test", ADDER)}[name]


def point_values(**changes):
    values = {"dr": 80e-12, "df": 120e-12, "sr": 20e-12, "sf": 30e-12,
              "er": -10e-15, "ef": -12e-15, "qr": -12e-15, "qf": 11e-15,
              "leak": 0.0, "vr": 1.2, "vf": 0.0}
    values.update(changes)
    return values


def test_energy_by_hand():
    # 12 fC from 1.2 V is 14.4 fJ, less 10 fF charged to 1.2 V (14.4 fJ): nothing left on the rise
    figures = characterise.static_point(arc("A_S_B0_CI0"), TYPICAL, point_values(er=-24e-15), 0.0186, 0.01, "case")
    assert figures["rise"]["energy"] == pytest.approx(0.0144, abs=1e-9)
    assert figures["fall"]["energy"] == pytest.approx(0.0144, abs=1e-9)
    assert figures["rise"]["delay"] == pytest.approx(0.080)
    assert figures["capacitance_rise"] == pytest.approx(0.010)


def test_energy_shared_by_two_outputs():
    # A rises with B = 1: S falls and CO rises; CO's 1 fF is charged, and the rest is split between S and CO
    values = point_values(vr=0.0, vf=1.2, er=-12e-15)
    figures = characterise.static_point(arc("A_S_B1_CI0"), TYPICAL, values, 0.0186, 0.01, "case")
    expected = (12e-15 * 1.2 - 1e-15 * 1.44) / 2 * 1e12
    assert figures["fall"]["energy"] == pytest.approx(expected)
    assert figures["fall"]["delay"] == pytest.approx(0.080)
    assert figures["rise"]["delay"] == pytest.approx(0.120)


@pytest.mark.parametrize("level, fails", [(1.2 - 0.121, True), (1.2 - 0.119, False)])
def test_output_must_settle(level, fails):
    values = point_values(vr=level)
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="end of its window"):
            characterise.static_point(arc("A_S_B0_CI0"), TYPICAL, values, 0.0186, 0.01, "case")
    else:
        characterise.static_point(arc("A_S_B0_CI0"), TYPICAL, values, 0.0186, 0.01, "case")


def test_input_charge_of_wrong_sign():
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        characterise.static_point(arc("A_S_B0_CI0"), TYPICAL, point_values(qr=1e-15), 0.0186, 0.01, "case")


def test_step_limits():
    assert characterise.step_ps(0.001) == pytest.approx(2.4)
    assert characterise.step_ps(0.3) == 10.0
    assert characterise.step_ps(0.0) == 2.0


# the stage

def test_one_failing_run_fails_the_stage(tmp_path):
    jobs = [characterise.Job("zipfa_test", TYPICAL, None, tmp_path, tmp_path / f"run{index}", 1) for index in range(4)]
    ran = []

    def runner(job):
        ran.append(job.folder.name)
        if job.folder.name == "run2":
            raise spice.SpiceError("ngspice exited with 1")
        return 1

    with pytest.raises(characterise.CharacteriseError, match="1 of 4 ngspice runs failed"):
        characterise.run_jobs(jobs, runner, 2)
    assert sorted(ran) == ["run0", "run1", "run2", "run3"]


def test_all_runs_pass(tmp_path):
    jobs = [characterise.Job("zipfa_test", TYPICAL, None, tmp_path, tmp_path / f"run{index}", 1) for index in range(3)]
    results, seconds = characterise.run_jobs(jobs, lambda job: job.folder.name, 2)
    assert sorted(results.values()) == ["run0", "run1", "run2"]
    assert set(seconds) == set(jobs) and min(seconds.values()) >= 0


# Liberty

def test_kit_header():
    header = liberty.kit_header("typ_1p20V_25C")
    assert header.slews == KIT_SLEWS
    assert header.loads[0] == 0.001 and header.loads[-1] == 0.3


def test_kit_header_of_unknown_corner():
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.kit_header("nokit_1p20V_25C")


def test_kit_header_garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (nokit) { time_unit : \"1ns\"; ")
    with pytest.raises(liberty.LibertyError, match="cannot parse"):
        liberty.read(path)


def test_header_case():
    header = liberty.KitHeader(liberty.read(CASES / "kit_header.lib"))
    assert header.slews == [0.0186, 0.0966, 0.174]
    assert header.max_capacitance == 0.0234


def test_header_other_threshold():
    with pytest.raises(liberty.LibertyError, match="slew_lower_threshold_pct_rise is 10"):
        liberty.KitHeader(liberty.read(CASES / "kit_header_threshold.lib"))


def test_header_missing_attribute():
    with pytest.raises(liberty.LibertyError, match="has no single delay_model"):
        liberty.KitHeader(liberty.read(CASES / "specify.lib"))


def test_table_refuses_nan():
    with pytest.raises(liberty.LibertyError, match="not a number"):
        liberty.table("cell_rise", "t", [0.1, 0.2], [0.001], [[0.1], [float("nan")]])


def test_table_refuses_shape():
    with pytest.raises(liberty.LibertyError, match="shape"):
        liberty.table("cell_rise", "t", [0.1, 0.2], [0.001], [[0.1, 0.2]])


def test_corners_of_limits():
    names = [corner.name for corner in spice.corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_corners_garbled(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.corners(path)


@pytest.mark.parametrize("power, fails", [(1e-18, False), (-1e-18, True), (0.0, True)])
def test_leakage_must_be_positive(power, fails):
    points = [{"pleak": 400e-12}, {"pleak": power}]
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="state 1"):
            characterise.leakage_pw(points, "case")
    else:
        assert characterise.leakage_pw(points, "case")[0] == pytest.approx(400.0)


def test_area_from_lef(tmp_path):
    (tmp_path / "zipfa_test.lef").write_text("MACRO zipfa_test\n  SIZE 5.76 BY 7.56 ;\nEND zipfa_test\n")
    (tmp_path / "zipfa_bare.lef").write_text("MACRO zipfa_bare\nEND zipfa_bare\n")
    characteriser = characterise.Characteriser.__new__(characterise.Characteriser)
    characteriser.lef = tmp_path
    assert characteriser.area("zipfa_test") == pytest.approx(43.5456)
    with pytest.raises(characterise.CharacteriseError, match="has no SIZE"):
        characteriser.area("zipfa_bare")
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characteriser.area("zipfa_absent")


def test_unknown_clocking_is_refused(tmp_path):
    table = tmp_path / "library.toml"
    table.write_text('[zipfa_dynamic]\nclocking = "domino"\ninputs = ["A", "CLK"]\noutputs = ["Y_N"]\n'
                     'functions = { Y_N = "!(CLK & A)" }\n')
    with pytest.raises(characterise.CharacteriseError, match="unknown clocking 'domino'"):
        characterise.Characteriser(["zipfa_dynamic"], table)


def test_cells_left_out_of_the_default_run():
    cells = {"zipfa_b": {}, "zipfa_a": {"characterise": True}, "zipfa_c": {"characterise": False}}
    assert characterise.default_cells(cells) == (["zipfa_a", "zipfa_b"], ["zipfa_c"])
    with pytest.raises(characterise.CharacteriseError, match="is not true or false"):
        characterise.default_cells({"zipfa_c": {"characterise": "no"}})
