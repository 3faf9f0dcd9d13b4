import pytest
import sympy as sp

from lepsizer import paper

EXPLAINED = {
    ("3a", "K = beta Rc / re2"): paper.APPROXIMATION,
    ("3b", "K with re1, re2, re3"): paper.APPROXIMATION,
    ("3a, 3b", "3b over 3a"): paper.APPROXIMATION,
    ("6b", "T2(p), derived over printed"): paper.OCR,
    ("9a", "S R1 of |T1(j w0)|, as our copy prints 9a"): paper.OCR,
    ("13a", "p coefficient to 1/K, derived less printed"): paper.MISPRINT,
    ("13a", "p^2 coefficient to 1/K, derived over printed"): paper.APPROXIMATION,
    ("13a", "constant to 1/K, derived less printed"): paper.APPROXIMATION,
    ("Sec. VI", "T2(j w0) error in %, K = 1000, Q = 5"): paper.DISAGREEMENT,
    ("Sec. VI", "T2(j w0) error in %, K = 4000, Q = 5"): paper.DISAGREEMENT,
    ("Sec. VI", "T2(j w0) error in %, K = 1500, drawn Q = 500"): paper.DISAGREEMENT,
    ("Sec. VI", "T2(j w0) error in %, K = 1500, realized Q = 500"): paper.DISAGREEMENT,
}


@pytest.fixture(scope="module")
def table():
    return paper.rows()


def test_every_difference_is_within_tolerance_or_listed(table):
    for row in table:
        key = (row.equation, row.quantity)
        if key in EXPLAINED:
            assert not row.within and row.verdict == EXPLAINED[key], key
        else:
            assert row.verdict in ("agrees", "not printed"), (key, row.recomputed)
    assert {(row.equation, row.quantity) for row in table} >= set(EXPLAINED)
    assert paper.unexplained(table) == []


def test_main_prints_the_table_and_passes(capsys):
    assert paper.main([]) == 0
    assert "T2(p), derived over printed" in capsys.readouterr().out


def test_an_unexplained_difference_fails():
    assert paper.Row("x", "y", 1.0, 1.02, tolerance=0.01).verdict == "DISAGREES"
    assert paper.Row("x", "y", 1.0, 1.0099, tolerance=0.01).verdict == "agrees"
    assert paper.Row("x", "y", sp.Integer(0), paper.R1, explanation=paper.MISPRINT).verdict == paper.MISPRINT
    assert paper.unexplained([paper.Row("x", "y", sp.Integer(1), sp.Integer(-1))])


def test_opamp_gain_estimates():
    gains = paper.gain_estimates()
    assert gains["re2"] == pytest.approx(520)
    assert gains["eq3a"] == pytest.approx(60 / 0.052)
    assert gains["eq3b"] == pytest.approx(1685.6, abs=0.1)


def test_eq15_is_about_a_third():
    figures = paper.gain_sensitivities(1500, 1500, 500)
    for name in ("T3_K1", "T3_K2"):
        assert figures[name] == pytest.approx(1 / 3, rel=0.01)
    assert figures["D_K1"] == pytest.approx(-figures["T3_K1"])


def test_gain_sensitivities_in_both_orders():
    forward = paper.gain_sensitivities(1000, 3000, 100)
    backward = paper.gain_sensitivities(3000, 1000, 100)
    assert forward["T3_K1"] > forward["T3_K2"]
    assert backward["T3_K2"] > backward["T3_K1"]
    assert forward["T3_K1"] == pytest.approx(100 / 1000, rel=0.01)
    assert backward["T3_K2"] == pytest.approx(100 / 1000, rel=0.01)


def test_eq17_qmax():
    assert paper.qmax(1500, 1500) == pytest.approx(750, abs=0.01)
    # 1000 x 3000 / 4000 is 750 as well, in both orders
    assert paper.qmax(1000, 3000) == pytest.approx(750, rel=1e-3)
    assert paper.qmax(3000, 1000) == pytest.approx(paper.qmax(1000, 3000))
    assert paper.qmax(1000, 3000) > paper.qmax(1000, 2999)


def test_realized_q_limit():
    assert paper.drawn_q_for(749, 1500, 1500) > 1e5
    with pytest.raises(ValueError):
        paper.drawn_q_for(750.01, 1500, 1500)


def test_counts():
    two = paper.counts(2)
    assert (two["capacitors"], two["amplifiers"], two["transistors"]) == (2, 4, 12)
    assert (two["resistors_fig3a"], two["resistors_fig3b"]) == (22, 28)
    assert paper.counts(1)["resistors_fig3a"] == 16


@pytest.mark.parametrize("k, q", [(1000, 5), (4000, 5), (1500, 500), (50, 5)])
def test_centre_gain_moves_with_the_q_error(k, q):
    error, q_error = paper.centre_gain_error(k, k, q)
    # equal to first order in 1/K, they part by about 1/(2 Q K)
    assert error == pytest.approx(q_error, abs=1 / (q * k))
    assert error < 0


def test_centre_gain_error_is_about_minus_2q_over_k():
    error, _ = paper.centre_gain_error(1000, 1000, 5)
    assert error == pytest.approx(-2 * 5 / 1000, rel=0.02)


@pytest.mark.parametrize("call", [
    lambda: paper.gain_estimates(beta=-60),
    lambda: paper.gain_estimates(ra=0),
    lambda: paper.gain_estimates(rc=float("nan")),
    lambda: paper.gain_estimates(supply="15"),
    lambda: paper.counts(0),
    lambda: paper.counts(-2),
    lambda: paper.counts(2.5),
    lambda: paper.counts(True),
    lambda: paper.centre_gain_error(-1000, 1000, 5),
    lambda: paper.centre_gain_error(1000, 0, 5),
    lambda: paper.centre_gain_error(1000, 1000, 0.5),
    lambda: paper.gain_sensitivities(1500, 1500, -500),
    lambda: paper.qmax(float("inf"), 1500),
    lambda: paper.coefficients(paper.p ** 3 + 1),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()


def test_drawn_q_just_above_half_passes():
    error, q_error = paper.centre_gain_error(1000, 1000, 0.51)
    assert abs(error) < 0.01 and abs(q_error) < 0.01
