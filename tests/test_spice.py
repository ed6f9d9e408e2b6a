import pytest

from kulmo.spice import SpiceError, cards, evaluate, number, parameters


@pytest.mark.parametrize("text, value", [("20u", 20e-6), ("1.5meg", 1.5e6), ("4.148E-9", 4.148e-9), ("50p", 50e-12),
                                         ("2", 2.0), (".5n", 0.5e-9), ("10pF", 10e-12), ("3MEG", 3e6)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u20", "1..2", "1.2.3", "abc"])
def test_garbled_number_fails(text):
    with pytest.raises(SpiceError):
        number(text)


def test_expressions_over_names():
    names = {"slot": 1e-9, "edge": 50e-12, "SW_ACTIVECD": 2.25e-8}
    assert evaluate("{2*slot-edge/2}", names) == pytest.approx(1.975e-9)
    assert evaluate("{2.1859E-8+sw_activecd}", names) == pytest.approx(4.4359e-8)
    assert evaluate("'sqrt(4)*1u'", names) == pytest.approx(2e-6)
    assert evaluate("{0.0025*agauss(0,1.0,1)}", names) == 0.0
    assert evaluate("-slot", names) == pytest.approx(-1e-9)


@pytest.mark.parametrize("text, message", [("{2*width}", "width is not defined"), ("{2*}", "not an expression"),
                                           ("{slot[0]}", "not a SPICE expression"), ("{open('x')}", "not a SPICE")])
def test_bad_expression_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        evaluate(text, {"slot": 1e-9})


def test_parameters_in_order_and_the_last_wins():
    deck = "title\n.param a=1 b={2*a}\n* .param a=5\n.param a=3\n+ c={a+b}\n"
    assert parameters(deck) == {"a": 3.0, "b": 2.0, "c": 5.0}
    assert cards(deck) == ["title", ".param a=1 b={2*a}", ".param a=3 c={a+b}"]
