import pytest

from tools import spice


def test_figures_take_the_number_and_the_last_value():
    log = "\n".join([
        "i_driver_vcc        =  -2.88e-02 from=  2.0e-08 to=  5.2e-08",
        "swing = 0.8",
        "swing = 0.6",
        "note = not a number",
        "Error: no such vector",
    ])
    assert spice.figures(log) == {"i_driver_vcc": -2.88e-02, "swing": 0.6}


def test_figures_keep_sign_and_exponent():
    found = spice.figures("a = -1.5e-3\nb = 2E+2\n")
    assert found["a"] == pytest.approx(-1.5e-3)
    assert found["b"] == pytest.approx(200.0)


def test_run_returns_the_log(tmp_path):
    deck = "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    log = spice.run(deck, tmp_path)
    assert spice.figures(log)["vb"] == pytest.approx(1.5)


@pytest.mark.parametrize("body", [
    "v1 a 0 1\nr1 a 0 1k\nxbad a nothing_defined\n.control\nop\n.endc\n",
    "v1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x find v(nonode) at=5n\n.endc\n",
])
def test_run_fails_on_a_bad_deck(tmp_path, body):
    with pytest.raises(spice.SimulationError):
        spice.run("* bad\n" + body + ".end\n", tmp_path)


def test_run_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.run("* t\n.end\n", tmp_path)
