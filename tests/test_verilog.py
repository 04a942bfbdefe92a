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
