import shutil
import subprocess
from itertools import product

import pytest

from chord_carry import library, verilog
from chord_carry.arcs import evaluate
from chord_carry.verilog import VerilogError

TABLE = '''
  cell (cc_maj3_1) {
    pin (X) {
      timing () {
        related_pin : "A";
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.0648, 0.18, 0.3");
          values ( \\
            "1, 2, 3, 4, 5", \\
            "6, 7, 8, 9, 10", \\
            "11, 12, 13, 14, 15", \\
            "16, 17, 18, 19, 20", \\
            "21, 22, 23, 24, 25" \\
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.174, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.0648, 0.18, 0.3");
          values ( \\
            "31, 32, 33, 34, 35", \\
            "36, 37, 38, 39, 40", \\
            "41, 42, 43, 44, 45", \\
            "46, 47, 48, 49, 50", \\
            "51, 52, 53, 54, 55" \\
          );
        }
      }
    }
  }
'''


def test_delay_is_read_at_the_stated_entry():
    # 0.3294 ns is the third slew and 0.0648 pF the third load
    assert verilog.delays(TABLE, "cc_maj3_1") == [("X", "A", "", 13.0, 43.0)]


@pytest.mark.parametrize("old, new, message", [
    ("0.0648, 0.18", "0.065, 0.18", "no entry at 0.3294 ns and 0.0648 pF"),
    ('"16, 17, 18, 19, 20", \\\n', "", "do not fill the table"),
    ("11, 12, 13", "11, 1x2, 13", "values are garbled"),
    ('related_pin : "A";', "", "has no related_pin"),
])
def test_damaged_table_fails(old, new, message):
    text = TABLE.replace(old, new, 1)
    assert text != TABLE
    with pytest.raises(VerilogError, match=message):
        verilog.delays(text, "cc_maj3_1")


def test_cell_missing_from_liberty_fails():
    with pytest.raises(VerilogError, match="no cell cc_xorxnor_1"):
        verilog.delays(TABLE, "cc_xorxnor_1")


@pytest.mark.parametrize("expression, lines", [
    ("A ^ B", ["  xor (X, A, B);"]),
    ("!(A ^ B)", ["  xnor (X, A, B);"]),
    ("A&B | B&C | A&C", ["  and (x_0, A, B);", "  and (x_1, B, C);", "  and (x_2, A, C);",
                         "  or (X, x_0, x_1, x_2);"]),
    ("!A", ["  not (X, A);"]),
])
def test_functions_become_primitives(expression, lines):
    assert verilog.primitives("X", verilog.parse(expression))[0] == lines


@pytest.mark.parametrize("expression, message", [
    ("A + B", "garbled"),
    ("(A & B", "open parenthesis"),
    ("A & B)", "garbled"),
    ("A & & B", "garbled"),
])
def test_garbled_function_fails(expression, message):
    with pytest.raises(VerilogError, match=message):
        verilog.parse(expression)


# every input vector through iverilog, against the library's function
@pytest.mark.parametrize("cell", ["cc_xorxnor_1", "cc_maj3_1"])
def test_models_follow_their_functions(tmp_path, cell):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    entry = library.cell(cell)
    text = TABLE.replace("cc_maj3_1", cell)
    model = tmp_path / f"{cell}.v"
    model.write_text(verilog.module(cell, entry, text, "case"))
    inputs = library.inputs(cell)
    outputs = library.outputs(cell)
    lines = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(inputs)};",
             f"  wire {', '.join(outputs)};",
             f"  {cell} dut ({', '.join(f'.{port}({port})' for port in inputs + outputs)});",
             "  initial begin"]
    for levels in product((0, 1), repeat=len(inputs)):
        lines += [f"    {port} = {level};" for port, level in zip(inputs, levels)]
        lines += ["    #100;", '    $display("%b %b", {' + ", ".join(inputs) + "}, {" + ", ".join(outputs) + "});"]
    lines += ["  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(bench), str(model)], check=True)
    done = subprocess.run(["vvp", str(tmp_path / "sim")], check=True, capture_output=True, text=True)
    rows = [line.split() for line in done.stdout.splitlines() if line and line[0] in "01"]
    assert len(rows) == 2 ** len(inputs)
    for (stimulus, response), levels in zip(rows, product((0, 1), repeat=len(inputs))):
        expected = "".join(str(evaluate(entry["functions"][port], dict(zip(inputs, levels))))
                           for port in outputs)
        assert response == expected, f"{cell} at {stimulus}"
