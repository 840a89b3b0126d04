# ============================================================================
# test_alter.py  deck parameters as alter commands
# ============================================================================
import sys
from pathlib import Path

import pytest

REPO_DIR = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO_DIR / "seu"))

from alter import AlterError, AlteredDeck, evaluate, number  # noqa: E402


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* header\n.param vdd=1.2 edge=20p\n.param half={vdd/2}\n")
    return path


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, value", [
    ("1f", 1e-15), ("1F", 1e-15), ("1p", 1e-12), ("1n", 1e-9), ("1u", 1e-6),
    ("1m", 1e-3), ("1M", 1e-3), ("1me", 1e-3), ("1mA", 1e-3),
    ("1meg", 1e6), ("1MEG", 1e6), ("1k", 1e3), ("1g", 1e9), ("1t", 1e12),
    ("1e-12", 1e-12), ("2.5E3", 2500.0), (".5n", 0.5e-9), ("5.", 5.0), ("10ns", 10e-9), (" 3k ", 3e3),
])
def test_number_reads_its_scale(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["x", "d0", "{x}", "1.2.3", "1n*2", "-", ""])
def test_not_a_number_is_none(text):
    assert number(text) is None


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------
def test_expression_in_braces():
    assert evaluate("{x*2+1n}", {"x": 1.5}) == pytest.approx(3.0 + 1e-9, rel=1e-12)
    assert evaluate("{-x/4}", {"x": 2.0}) == pytest.approx(-0.5)


def test_bare_name_and_bare_number():
    assert evaluate("vdd", {"vdd": 1.2}) == 1.2
    assert evaluate("VDD", {"vdd": 1.2}) == 1.2
    assert evaluate("20p", {}) == pytest.approx(20e-12)


def test_nested_parentheses():
    assert evaluate("{((1+x)*(2-(x/4)))}", {"x": 2.0}) == pytest.approx(4.5)


@pytest.mark.parametrize("text, message", [
    ("{y*2}", "no value for y"),
    ("{sqrt(4)}", "not read"),
    ("{x**2}", "not read"),
    ("{x<1}", "not read"),
    ("{x/0}", "divides by zero"),
    ("{x/(x-2)}", "divides by zero"),
    ("{x+}", "cannot read"),
    ("{(x}", "cannot read"),
    ("{1 2}", "cannot read"),
])
def test_bad_expression_fails(text, message):
    with pytest.raises(AlterError, match=message):
        evaluate(text, {"x": 2.0})


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_pwl_with_expressions_and_an_included_constant(tmp_path):
    deck = AlteredDeck(f"""* pwl
.include "{header(tmp_path)}"
.param t0=0.5n
VA a 0 pwl(0 0 {{t0}} 0 {{t0+edge}} {{vdd}} 2n vdd)
R1 a 0 1k
.end
""")
    assert deck.alterable and deck.params == {"t0": 0.5e-9}
    assert deck.constants["vdd"] == 1.2 and "half" not in deck.constants
    assert deck.commands({}) == ["alter @va[pwl] = [ 0 0 5e-10 0 5.2e-10 1.2 2e-09 1.2 ]"]
    assert deck.commands({"t0": 1e-9}) == ["alter @va[pwl] = [ 0 0 1e-09 0 1.02e-09 1.2 2e-09 1.2 ]"]


def test_relative_include_is_read_from_the_folder(tmp_path):
    header(tmp_path)
    deck = AlteredDeck("* rel\n.include header.spice\n.param x=1\nV1 a 0 {x*vdd}\n.end\n", tmp_path)
    assert deck.commands({"x": 0.5}) == ["alter v1 = 0.6"]


def test_exp_current_source():
    deck = AlteredDeck("""* exp
.param s=0 q=1p thit=1.5n
I1 0 h exp(0 {s*q*5e9} {thit} 10p {thit} 200p)
Vs h x 0
.end
""")
    assert deck.commands({}) == ["alter @i1[exp] = [ 0 0 1.5e-09 1e-11 1.5e-09 2e-10 ]"]
    assert deck.commands({"s": -1}) == ["alter @i1[exp] = [ 0 -0.005 1.5e-09 1e-11 1.5e-09 2e-10 ]"]


def test_capacitor_and_dc_source_values():
    deck = AlteredDeck("""* values
.param load=1f x=0.3
Cload_y y 0 {load}
V1 a 0 dc {x*2}
V2 b 0 DC 1
.end
""")
    assert deck.alterable
    assert deck.commands({"load": 2e-15}) == ["alter cload_y = 2e-15", "alter v1 = 0.6"]


def test_line_of_constants_only_is_not_altered(tmp_path):
    deck = AlteredDeck(f"""* constants
.include "{header(tmp_path)}"
.param x=1
Vsupply VDD 0 {{vdd}}
Vhalf h 0 pwl(0 0 1n {{vdd/2}})
R1 a 0 {{x}}
.end
""")
    assert deck.commands({"x": 2}) == ["alter r1 = 2"]


def test_node_named_like_a_parameter_is_not_a_use():
    deck = AlteredDeck("""* nodes
.param d0=0 g0=0
VD0 D0 0 pwl(0 0 1n {d0})
R1 D0 G0 1k
C1 g0 0 1p
.end
""")
    assert deck.alterable
    assert deck.commands({"d0": 1.2}) == ["alter @vd0[pwl] = [ 0 0 1e-09 1.2 ]"]


@pytest.mark.parametrize("line, blocker", [
    (".ic v(a)={x}", ".ic"),
    (".param y={x*2}", "expression"),
    ("M1 a b 0 0 nch w={x}", "M1"),
    ("R2 a 0 {x} tc1=0", "R2"),
    ("V2 b 0 pulse 0 {x} 0 1p 1p 1n 2n", "V2"),
])
def test_dependent_line_that_cannot_be_altered_blocks(line, blocker):
    deck = AlteredDeck(f"* blocked\n.param x=1\nV1 a 0 {{x}}\n{line}\n.end\n")
    assert not deck.alterable and blocker in deck.blocker
    with pytest.raises(AlterError):
        deck.commands({"x": 2})


def test_unknown_parameter_fails_and_changes_nothing():
    deck = AlteredDeck("* unknown\n.param x=1\nV1 a 0 {x}\n.end\n")
    with pytest.raises(AlterError, match="no .param y"):
        deck.commands({"x": 5, "y": 2})
    assert deck.commands({}) == ["alter v1 = 1"]


def test_unknown_name_in_an_expression_fails():
    deck = AlteredDeck("* unknown\n.param x=1\nV1 a 0 {x*vbias}\n.end\n")
    assert deck.alterable
    with pytest.raises(AlterError, match="vbias"):
        deck.commands({})


def test_later_commands_keep_earlier_parameters():
    deck = AlteredDeck("* kept\n.param x=1 y=1\nV1 a 0 {x}\nV2 b 0 {y}\n.end\n")
    deck.commands({"x": 2})
    assert deck.commands({"Y": 3}) == ["alter v1 = 2", "alter v2 = 3"]


# ----------------------------------------------------------------------------
# Deck forms
# ----------------------------------------------------------------------------
def test_source_over_a_continuation_line_is_altered_or_blocks():
    deck = AlteredDeck("* continued\n.param x=1\nV1 a 0 pwl(0 0\n+ 1n {x})\n.end\n")
    assert not deck.alterable or deck.commands({"x": 2}) == ["alter @v1[pwl] = [ 0 0 1e-09 2 ]"]


def test_element_inside_a_subcircuit_blocks():
    deck = AlteredDeck("* sub\n.param load=1p\n.subckt rc a\nC1 a 0 {load}\n.ends\nX1 n rc\n.end\n")
    assert not deck.alterable


def test_negative_parameter_is_a_number():
    deck = AlteredDeck("* signed\n.param x=-1\nV1 a 0 {x}\n.end\n")
    assert deck.alterable and deck.commands({}) == ["alter v1 = -1"]


def test_pwl_with_commas():
    deck = AlteredDeck("* commas\n.param x=1\nV1 a 0 pwl(0,0 1n,{x})\n.end\n")
    assert not deck.alterable or deck.commands({"x": 2}) == ["alter @v1[pwl] = [ 0 0 1e-09 2 ]"]


def test_control_block_is_not_altered():
    deck = AlteredDeck("* control\n.param x=1\nV1 a 0 {x}\n.control\nlet y = {x}\n.endc\n.end\n")
    assert deck.commands({"x": 2}) == ["alter v1 = 2"]


@pytest.mark.parametrize("text", ["{1_000}", "{0x10}"])
def test_python_only_numbers_fail(text):
    with pytest.raises(AlterError):
        evaluate(text, {})
