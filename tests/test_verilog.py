from pathlib import Path

import pytest

from zipfa import verilog

TABLE = """
[zipfa_test]
inputs = ["A", "B"]
outputs = ["S", "CO"]
functions = { S = "A ^ B", CO = "A & B" }

[zipfa_broken]
inputs = ["A"]
outputs = ["Y"]
functions = {}
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(TABLE)
    return path


def test_ports_and_assigns(tmp_path, library):
    verilog.write_model("zipfa_test", tmp_path / "zipfa_test.v", library)
    lines = (tmp_path / "zipfa_test.v").read_text().splitlines()

    assert lines[0].startswith("// written by zipfa.verilog from ")
    assert "module zipfa_test (A, B, S, CO);" in lines
    for line in ["input A;", "input B;", "output S;", "output CO;", "assign S = A ^ B;", "assign CO = A & B;"]:
        assert f"  {line}" in lines
    assert "endmodule" in lines


def test_missing_function(library):
    with pytest.raises(verilog.VerilogError, match="no function"):
        verilog.model("zipfa_broken", library)


def test_missing_cell(library):
    with pytest.raises(verilog.VerilogError, match="no cell"):
        verilog.model("zipfa_absent", library)


CASES = Path(__file__).parent / "cases"
SPECIFY_TABLE = """
[zipfa_test]
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "A ^ B" }

[zipfa_off_grid]
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "A" }

[zipfa_absent]
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "A" }

[zipfa_uncharacterised]
clocking = "dynamic"
characterise = false
inputs = ["A", "CLK"]
outputs = ["Y_N"]
functions = { Y_N = "!(CLK & A)" }

[zipfa_dynamic_slow_first]
clocking = "dynamic"
inputs = ["A", "CLK"]
outputs = ["Y_N"]
functions = { Y_N = "!(CLK & A)" }

[zipfa_dynamic_slow_last]
clocking = "dynamic"
inputs = ["A", "CLK"]
outputs = ["Y_N"]
functions = { Y_N = "!(CLK & A)" }
"""


@pytest.fixture
def specify_library(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(SPECIFY_TABLE)
    return path


def test_specify_delays_are_table_entries(specify_library):
    lines = verilog.model("zipfa_test", specify_library, CASES / "specify.lib").splitlines()
    # rise and fall at 0.0966 ns and 0.0234 pF, conditioned as the when table is
    assert "    if (B == 1'b0) (A => Y) = (0.122, 0.127);" in lines
    assert "    ifnone (A => Y) = (0.222, 0.227);" in lines
    assert lines.index("  specify") < lines.index("  endspecify")


def test_specify_point_missing(specify_library):
    with pytest.raises(verilog.VerilogError, match="no point at 0.0966 ns"):
        verilog.model("zipfa_off_grid", specify_library, CASES / "specify.lib")


def test_specify_cell_missing(specify_library):
    with pytest.raises(verilog.VerilogError, match="has no cell zipfa_absent"):
        verilog.model("zipfa_absent", specify_library, CASES / "specify.lib")


def test_specify_liberty_missing(specify_library, tmp_path):
    with pytest.raises(verilog.VerilogError, match="cannot read"):
        verilog.model("zipfa_test", specify_library, tmp_path / "none.lib")


@pytest.mark.parametrize("cell", ["zipfa_dynamic_slow_first", "zipfa_dynamic_slow_last"])
def test_dynamic_paths_of_one_edge(specify_library, cell):
    lines = verilog.model(cell, specify_library, CASES / "specify.lib").splitlines()
    assert "  assign Y_N = !(CLK & A);" in lines
    # two one-edge groups of A share one ifnone path: the slower of the two, in either order
    assert [line for line in lines if "(A => Y_N)" in line] == ["    ifnone (A => Y_N) = 0.321;"]
    # the clock's conditioned arc comes before its ifnone path
    clock = [line for line in lines if "(CLK => Y_N)" in line]
    assert clock == ["    if (A == 1'b1) (CLK => Y_N) = 0.333;", "    ifnone (CLK => Y_N) = (0.444, 0.333);"]


def test_cell_left_out_of_characterisation_has_no_delays(specify_library):
    lines = verilog.model("zipfa_uncharacterised", specify_library, CASES / "specify.lib").splitlines()
    assert lines[0] == f"// written by zipfa.verilog from {specify_library}"
    assert "  specify" not in lines
