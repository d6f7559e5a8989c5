import pytest

from fuage.char.states import StateError, parse_when, slowest


@pytest.mark.parametrize("text, levels", [
    ("(CLK * D * !QN)", {"CLK": 1, "D": 1, "QN": 0}),
    ("D", {"D": 1}),
    ("!D", {"D": 0}),
    ("CLK & !SE", {"CLK": 1, "SE": 0}),
    ('"!CLK * D"', {"CLK": 0, "D": 1}),
])
def test_parse_when(text, levels):
    assert parse_when(text) == levels


@pytest.mark.parametrize("text, reason", [
    ("", "cannot read"),
    ("(A + B)", "not a single product term"),
    ("A | B", "not a single product term"),
    ("A * A", "names A twice"),
    ("A * !A", "names A twice"),
    ("1D", "cannot read '1D'"),
    ("D *", "cannot read"),
])
def test_parse_when_refuses(text, reason):
    with pytest.raises(StateError, match=reason):
        parse_when(text)


def test_slowest():
    early = {"cell_rise": 12.0, "cell_fall": 9.0}
    late = {"cell_rise": 11.0, "cell_fall": 10.0}
    assert slowest([early, late]) == {"cell_rise": 12.0, "cell_fall": 10.0}
    assert slowest([late, early]) == {"cell_rise": 12.0, "cell_fall": 10.0}
    assert slowest([late]) == late


def test_slowest_mismatched_names():
    with pytest.raises(StateError, match="different tables"):
        slowest([{"cell_rise": 1.0}, {"cell_fall": 1.0}])
    with pytest.raises(StateError, match="different tables"):
        slowest([{"cell_rise": 1.0}, {"cell_rise": 1.0, "cell_fall": 1.0}])


def test_slowest_empty():
    with pytest.raises(StateError, match="no side state"):
        slowest([])


# sums of product terms

def test_a_sum_of_terms_reads_as_its_terms():
    from fuage.char.states import parse_terms
    assert parse_terms("(ENA) + (!ENA * SE)") == [{"ENA": 1}, {"ENA": 0, "SE": 1}]
    assert parse_terms('"(CLK * D)"') == [{"CLK": 1, "D": 1}]


@pytest.mark.parametrize("text", ["(ENA) + ", "+ (SE)", "(ENA) ++ (SE)"])
def test_an_empty_term_is_refused(text):
    from fuage.char.states import StateError, parse_terms
    with pytest.raises(StateError):
        parse_terms(text)


def test_states_of_a_sum_are_each_listed_once():
    from fuage.char.states import states_of
    found = states_of("(ENA) + (!ENA * SE)", ["ENA", "SE"])
    assert found == [{"ENA": 1, "SE": 0}, {"ENA": 1, "SE": 1}, {"ENA": 0, "SE": 1}]
    assert states_of("(ENA * SE) + (SE * ENA)", ["ENA", "SE"]) == [{"ENA": 1, "SE": 1}]


def test_a_term_on_a_pin_outside_the_list_is_refused():
    from fuage.char.states import StateError, states_of
    with pytest.raises(StateError):
        states_of("(ENA * GCLK)", ["ENA", "SE"])
