from pathlib import Path

import pytest

from evwell import logic
from evwell.logic import LogicError

ROOT = Path(__file__).resolve().parent.parent


def function(text):
    return logic.Expression(text, "case").tree


# PARSER
@pytest.mark.parametrize("text, liberty", [
    ("~A", "!A"),
    ("A", "A"),
    ("1'b1", "1"),
    ("~(A & B)", "!(A&B)"),
    ("A & B | C", "(A&B)|C"),
    ("A | B & C", "A|(B&C)"),
    ("A ^ B & C", "A^(B&C)"),
    ("~A & B", "!A&B"),
])
def test_liberty_text(text, liberty):
    assert logic.liberty(function(text)) == liberty


def test_precedence_in_evaluation():
    tree = function("A | B & C")
    assert logic.evaluate(tree, {"A": 0, "B": 1, "C": 0}) == 0
    assert logic.evaluate(tree, {"A": 1, "B": 0, "C": 0}) == 1


@pytest.mark.parametrize("text", ["A +", "A & ", "(A", "A B", "", "A ? B : C", "2'b10"])
def test_garbled_expression_fails(text):
    with pytest.raises(LogicError):
        function(text)


def test_unknown_pin_has_no_value():
    with pytest.raises(LogicError, match="no value for pin B"):
        logic.evaluate(function("A & B"), {"A": 1})


# VERILOG MODELS
def test_project_models():
    inputs, outputs, functions = logic.read_model(ROOT / "cells" / "ev_inv_1.v", "ev_inv_1")
    assert (inputs, outputs, logic.liberty(functions["Y"])) == (["A"], ["Y"], "!A")
    inputs, outputs, functions = logic.read_model(ROOT / "cells" / "ev_tiehi.v", "ev_tiehi")
    assert (inputs, outputs, logic.liberty(functions["L_HI"])) == ([], ["L_HI"], "1")
    assert logic.read_model(ROOT / "cells" / "ev_fill_1.v", "ev_fill_1") == ([], [], {})


def test_model_path_as_text():
    inputs, outputs, functions = logic.read_model(str(ROOT / "cells" / "ev_inv_1.v"), "ev_inv_1")
    assert (inputs, outputs, logic.liberty(functions["Y"])) == (["A"], ["Y"], "!A")


def test_specify_and_directives_are_skipped(tmp_path):
    path = tmp_path / "ev_case_1.v"
    path.write_text("`timescale 1ns/1ps\nmodule ev_case_1 (A, Y);\n  input A;\n  output Y;\n  assign Y = A;\n"
                    "  specify\n    (A => Y) = (0.1, 0.1);\n  endspecify\nendmodule\n")
    assert logic.read_model(path, "ev_case_1")[0] == ["A"]


@pytest.mark.parametrize("body, message", [
    ("input A;\n output Y;\n", "no assignment to Y"),
    ("input A;\n output Y;\n assign Z = A;\n", "Z is assigned but is not an output"),
    ("input A;\n output Y;\n assign Y = B;\n", "reads B, which is no input"),
    ("input A;\n output Y;\n not (Y, A);\n", "cannot read"),
])
def test_bad_models_fail(tmp_path, body, message):
    path = tmp_path / "ev_case_1.v"
    path.write_text(f"module ev_case_1 (A, Y);\n {body}endmodule\n")
    with pytest.raises(LogicError, match=message):
        logic.read_model(path, "ev_case_1")


def test_missing_model_fails(tmp_path):
    with pytest.raises(LogicError, match="no such Verilog model"):
        logic.read_model(tmp_path / "ev_case_1.v", "ev_case_1")
    (tmp_path / "ev_case_1.v").write_text("module other (); endmodule\n")
    with pytest.raises(LogicError, match="no module ev_case_1"):
        logic.read_model(tmp_path / "ev_case_1.v", "ev_case_1")


def test_states_and_when():
    found = logic.states(["A", "B"])
    assert found == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    assert logic.when({"A": 1, "B": 0}) == "A&!B"
    assert logic.states([]) == [{}]
