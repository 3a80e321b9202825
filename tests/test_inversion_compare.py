"""Inversion comparisons and baseline tokens"""

import pytest

from opvert.inversion.compare import SummaryError, format_summary, parse_summary, prediction_misses, summary_moves
from opvert.inversion.model import AGREEMENT_K, FLAT, NONE, PEAK, TROUGH, TURNS, Detection, Summary, Turn

BOUND_K = 20.0


def detection(kind=NONE, slope=-1, turns=(), worst=-40.0, resolved=True):
    return Detection(kind, slope, turns, worst, resolved, 0.5, 12.0, 0.003 if kind == FLAT else None)


def peak(celsius):
    return Turn(celsius, PEAK)


def trough(celsius):
    return Turn(celsius, TROUGH)


def ordered(a, b, order):
    return (a, b) if order == "in order" else (b, a)


@pytest.mark.parametrize("text, summary", [
    ("-40,none-", Summary(NONE, -1, (), -40.0)),
    ("125,none+", Summary(NONE, 1, (), 125.0)),
    ("u,flat", Summary(FLAT, 0, (), None)),
    ("62.35,p17.5/t62.35", Summary(TURNS, 0, (peak(17.5), trough(62.35)), 62.35)),
    ("u,t-12.5/p0/t101.2", Summary(TURNS, 0, (trough(-12.5), peak(0.0), trough(101.2)), None)),
    ("0.001234,p1e-05", Summary(TURNS, 0, (peak(1e-05),), 0.001234)),
])
def test_token_round_trip(text, summary):
    assert parse_summary(text) == summary
    assert format_summary(summary) == text
    assert format_summary(parse_summary(text)) == text
    assert parse_summary(format_summary(summary)) == summary


def test_token_keeps_four_significant_digits():
    assert format_summary(Summary(TURNS, 1, (peak(17.5049), trough(62.3456)), -0.0)) == "0,p17.5/t62.35"


def test_detection_summary_with_turns_reads_back_without_a_move():
    # the token holds no slope for turns, so a parsed summary carries slope 0 and that is no move
    fresh = detection(TURNS, 1, (peak(17.5), trough(62.35)), 62.35).summary()
    stored = parse_summary(format_summary(fresh))
    assert stored.slope == 0
    assert summary_moves(stored, fresh, BOUND_K) == []


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (None, "empty or not text"),
    ("-40", "no comma"),
    ("-40;none+", "no comma"),
    ("-40,none+,flat", "more than one comma"),
    ("-40,", "on either side of its comma"),
    (",none+", "on either side of its comma"),
    ("-40, none+", "white space"),
    ("-40,none", "none without a sign"),
    ("-40,rising", "unknown kind 'rising'"),
    ("-40,x12", "unknown kind 'x12'"),
    ("-40,p17.5//t62.35", "unknown kind ''"),
    ("U,none+", "'U' is not a number"),
    ("4O,none+", "'4O' is not a number"),
    ("+25,none+", r"'\+25' is not a number"),
    ("1_0,none+", "'1_0' is not a number"),
    ("nan,none+", "'nan' is not finite"),
    ("-inf,flat", "'-inf' is not finite"),
    ("1e999,flat", "'1e999' is not finite"),
    ("u,pnan", "'nan' is not finite"),
    ("u,p", "'' is not a number"),
    ("u,p17.5/p62.35", "do not alternate"),
    ("u,t62.35/p17.5", "not in increasing temperature"),
    ("u,p17.5/t17.5", "not in increasing temperature"),
])
def test_garbled_token_is_refused(text, words):
    with pytest.raises(SummaryError, match=words):
        parse_summary(text)


@pytest.mark.parametrize("summary, words", [
    (Summary(NONE, 0, (), -40.0), "none without a sign"),
    (Summary(NONE, 2, (), -40.0), "slope 2 does not fit kind none"),
    (Summary(FLAT, 1, (), None), "slope 1 does not fit kind flat"),
    (Summary("rising", 1, (), -40.0), "unknown kind 'rising'"),
    (Summary(TURNS, 0, (), -40.0), "kind turns with 0 turns"),
    (Summary(NONE, 1, (peak(17.5),), -40.0), "kind none with 1 turns"),
    (Summary(TURNS, 0, (peak(17.5), peak(62.35)), None), "do not alternate"),
    (Summary(TURNS, 0, (peak(62.35), trough(17.5)), None), "not in increasing temperature"),
    (Summary(TURNS, 0, (peak(17.5), trough(17.50001)), None), "equal at four significant digits"),
    (Summary(TURNS, 0, (Turn(float("nan"), PEAK),), None), "not finite"),
    (Summary(NONE, 1, (), float("inf")), "not finite"),
    (detection(), "not a Summary"),
])
def test_garbled_summary_is_not_written(summary, words):
    with pytest.raises(SummaryError, match=words):
        format_summary(summary)


def test_equal_summaries_do_not_move():
    for text in ("-40,none-", "u,flat", "62.35,p17.5/t62.35", "u,none+"):
        assert summary_moves(parse_summary(text), parse_summary(text), BOUND_K) == []


@pytest.mark.parametrize("order", ["in order", "reversed"])
@pytest.mark.parametrize("other, moved", [(40.0, False), (40.25, True)])
def test_worst_case_move_at_the_bound(other, moved, order):
    a, b = ordered(parse_summary("20,none-"), Summary(NONE, -1, (), other), order)
    moves = summary_moves(a, b, BOUND_K)
    assert len(moves) == moved
    if moved:
        assert "worst-case temperature" in moves[0] and "20 C" in moves[0] and "40.25 C" in moves[0]


@pytest.mark.parametrize("order", ["in order", "reversed"])
@pytest.mark.parametrize("other, moved", [(37.5, False), (37.75, True)])
def test_turn_move_at_the_bound(other, moved, order):
    a, b = ordered(parse_summary("u,t-12.5/p17.5"), Summary(TURNS, 0, (trough(-12.5), peak(other)), None), order)
    moves = summary_moves(a, b, BOUND_K)
    assert len(moves) == moved
    if moved:
        assert "peak at" in moves[0] and "17.5 C" in moves[0] and "37.75 C" in moves[0]


@pytest.mark.parametrize("order", ["in order", "reversed"])
@pytest.mark.parametrize("text_a, text_b, words", [
    ("u,none-", "-40,none-", ["worst-case temperature", "u in", "-40 in"]),
    ("-40,none+", "-40,none-", ["inversion", "none+", "none-"]),
    ("u,none-", "u,flat", ["inversion", "none-", "flat"]),
    ("-40,none-", "-40,p17.5", ["inversion", "none-", "p17.5"]),
    ("u,flat", "u,t62.35", ["inversion", "flat", "t62.35"]),
    ("62.35,p62.35", "62.35,t62.35", ["turn sequence", "p62.35", "t62.35"]),
    ("62.35,p62.35", "62.35,p62.35/t100", ["turn sequence", "p62.35", "p62.35/t100"]),
])
def test_change_of_kind_is_a_move(text_a, text_b, words, order):
    a, b = ordered(parse_summary(text_a), parse_summary(text_b), order)
    moves = summary_moves(a, b, BOUND_K)
    assert len(moves) == 1
    assert all(word in moves[0] for word in words)


def test_worst_case_and_inversion_move_together():
    moves = summary_moves(parse_summary("-40,none-"), parse_summary("125,none+"), BOUND_K)
    assert len(moves) == 2


@pytest.mark.parametrize("a, b, bound, error, words", [
    (None, Summary(NONE, 1, (), -40.0), BOUND_K, SummaryError, "summary A is not a Summary"),
    (Summary(NONE, 1, (), -40.0), detection(), BOUND_K, SummaryError, "summary B is not a Summary"),
    (Summary(NONE, 1, (), -40.0), Summary(NONE, 1, (), -40.0), -1.0, ValueError, "bound_k must be"),
    (Summary(NONE, 1, (), -40.0), Summary(NONE, 1, (), -40.0), float("nan"), ValueError, "bound_k must be"),
])
def test_garbled_move_input_is_refused(a, b, bound, error, words):
    with pytest.raises(error, match=words):
        summary_moves(a, b, bound)


def test_agreeing_prediction_has_no_miss():
    # worst-case temperatures are not part of agreement
    assert prediction_misses(detection(worst=-40.0), detection(worst=125.0, resolved=False)) == []
    assert prediction_misses(detection(FLAT, 0), detection(FLAT, 0)) == []
    both = detection(TURNS, 1, (peak(17.5), trough(62.35)))
    assert prediction_misses(both, both) == []


@pytest.mark.parametrize("order", ["in order", "reversed"])
@pytest.mark.parametrize("other, missed", [(37.5, False), (37.75, True)])
def test_inversion_temperatures_at_the_agreement_bound(other, missed, order):
    assert AGREEMENT_K == 20.0
    measured, predicted = ordered(detection(TURNS, -1, (peak(17.5),)), detection(TURNS, 1, (peak(other),)), order)
    misses = prediction_misses(measured, predicted)
    assert len(misses) == missed
    if missed:
        assert "17.5 C" in misses[0] and "37.75 C" in misses[0]


@pytest.mark.parametrize("order", ["in order", "reversed"])
@pytest.mark.parametrize("a, b, words", [
    (detection(TURNS, 1, (peak(17.5),)), detection(NONE, -1), ["p17.5", "none-"]),
    (detection(TURNS, 1, (trough(62.35),)), detection(FLAT, 0), ["t62.35", "flat"]),
    (detection(NONE, 1), detection(NONE, -1), ["none+", "none-"]),
    (detection(TURNS, 1, (peak(40.0),)), detection(TURNS, 1, (trough(40.0),)), ["turn sequence", "p40", "t40"]),
    (detection(TURNS, 1, (peak(40.0),)), detection(TURNS, 1, (peak(40.0), trough(90.0))),
     ["turn sequence", "p40", "p40/t90"]),
    (detection(FLAT, 0), detection(NONE, 1), ["flat against a slope", "flat", "none+"]),
])
def test_disagreement_is_a_miss(a, b, words, order):
    measured, predicted = ordered(a, b, order)
    misses = prediction_misses(measured, predicted)
    assert len(misses) == 1
    assert all(word in misses[0] for word in words)


@pytest.mark.parametrize("measured, predicted, tolerance, error, words", [
    (None, detection(), AGREEMENT_K, SummaryError, "measured is not a Detection"),
    (detection(), Summary(NONE, -1, (), -40.0), AGREEMENT_K, SummaryError, "predicted is not a Detection"),
    (detection("rising", 1), detection(), AGREEMENT_K, SummaryError, "unknown kind 'rising'"),
    (detection(), detection(), -1.0, ValueError, "tolerance_k must be"),
])
def test_garbled_prediction_input_is_refused(measured, predicted, tolerance, error, words):
    with pytest.raises(error, match=words):
        prediction_misses(measured, predicted, tolerance)
