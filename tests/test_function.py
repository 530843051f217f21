import itertools
import re

import pytest

from flatnetdrive.liberty import LibertyError, function_string

WORDS = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}


def evaluate(expression, levels):
    """Value of a Liberty expression of `!`, `&`, `|` and parentheses."""
    tokens = re.findall(r"\w+|\S", expression)
    text = "".join(WORDS.get(token, f" _{token} ") for token in tokens)
    for token in tokens:
        if token not in WORDS and token not in levels:
            raise ValueError(f"unknown name {token!r} in {expression!r}")
    return int(eval(text, {"__builtins__": {}}, {f"_{name}": bool(value) for name, value in levels.items()}))


def table(inputs, rule):
    return {vector: (int(rule(*vector)),) for vector in itertools.product((0, 1), repeat=len(inputs))}


CELLS = {
    "inv": (["A"], lambda a: not a),
    "nand2": (["A", "B"], lambda a, b: not (a and b)),
    "nor2": (["A", "B"], lambda a, b: not (a or b)),
    "a21oi": (["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)),
    "mux2": (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0),
    "and3": (["A", "B", "C"], lambda a, b, c: a and b and c),
    "xor2": (["A", "B"], lambda a, b: a != b),
}


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_function_matches_truth(cell):
    inputs, rule = CELLS[cell]
    truth = table(inputs, rule)
    function = function_string(inputs, ["Y"], truth, "Y")
    for vector, (level,) in truth.items():
        assert evaluate(function, dict(zip(inputs, vector))) == level, (function, vector)


def test_known_forms():
    assert function_string(["A"], ["Y"], table(["A"], lambda a: not a), "Y") == "!A"
    assert function_string(["A", "B"], ["Y"], table(["A", "B"], lambda a, b: a and b), "Y") == "(A & B)"


@pytest.mark.parametrize("level, text", [(0, "0"), (1, "1")])
def test_constant(level, text):
    truth = table(["A", "B"], lambda a, b: level)
    assert function_string(["A", "B"], ["Y"], truth, "Y") == text


# two outputs, so each must be read from its own column
def test_picks_the_output_column():
    inputs = ["A", "B"]
    truth = {vector: (int(vector[0] and vector[1]), int(vector[0] != vector[1]))
             for vector in itertools.product((0, 1), repeat=2)}
    for output, column in (("C", 0), ("S", 1)):
        function = function_string(inputs, ["C", "S"], truth, output)
        for vector, levels in truth.items():
            assert evaluate(function, dict(zip(inputs, vector))) == levels[column]


def test_high_impedance_is_free_but_never_a_term_alone():
    # the function holds only where the output is driven, so a high-impedance vector may join a term
    truth = {(0,): ("z",), (1,): (1,)}
    assert function_string(["A"], ["Y"], truth, "Y") == "1"
    assert function_string(["A"], ["Y"], truth, "Y", "z") == "!A"
    assert function_string(["A"], ["Y"], {(0,): ("z",), (1,): (0,)}, "Y") == "0"


def test_unknown_output():
    with pytest.raises(ValueError):
        function_string(["A"], ["Y"], table(["A"], lambda a: a), "Z")


def test_incomplete_truth_table():
    truth = table(["A", "B"], lambda a, b: not (a and b))
    del truth[(0, 0)]
    with pytest.raises(LibertyError):
        function_string(["A", "B"], ["Y"], truth, "Y")
