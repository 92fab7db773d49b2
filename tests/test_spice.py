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


def test_optran_step_is_read_in_seconds():
    assert spice.optran_step("* a\noptran 0 0 0 0.5n 500n 0\ntran 1p 2n\n") == pytest.approx(0.5e-9)
    assert spice.optran_step("* a\noptran 0 0 0 250p 500n 0\n") == pytest.approx(0.25e-9)
    assert spice.optran_step("* a\ntran 1p 2n\n") is None


def test_failed_optran_is_run_again_at_finer_steps(tmp_path, monkeypatch):
    decks = []

    def once(deck, rundir, name="run"):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text("Transient solution failed -\n")
        if "0.1n" not in deck:
            raise spice.SimulationError("failed")
        return "ok"

    monkeypatch.setattr(spice, "run_once", once)
    assert spice.run("* a\noptran 0 0 0 0.5n 500n 0\n", tmp_path) == "ok"
    assert [spice.optran_step(deck) for deck in decks] == pytest.approx([0.5e-9, 0.25e-9, 0.1e-9])
    assert (tmp_path / "run.optran_1.log").is_file() and (tmp_path / "run.optran_2.log").is_file()


def always_failing(tmp_path, monkeypatch, log):
    """Stands in for run_once: every run fails with LOG. Returns the list of decks run."""
    decks = []

    def once(deck, rundir, name="run"):
        decks.append(deck)
        (tmp_path / f"{name}.log").write_text(log)
        raise spice.SimulationError("failed")

    monkeypatch.setattr(spice, "run_once", once)
    return decks


def test_xspice_deck_is_run_again_at_a_lower_trtol_first(tmp_path, monkeypatch):
    decks = always_failing(tmp_path, monkeypatch, "Error: Transient op failed, timestep too small\n")
    with pytest.raises(spice.SimulationError):
        spice.run("* a\nset xtrtol=7\noptran 0 0 0 0.5n 500n 0\n", tmp_path)
    assert ["set xtrtol=7" in deck for deck in decks] == [True, False, False, False, False]
    assert ["set xtrtol=3" in deck for deck in decks] == [False, True, True, True, True]
    assert [spice.optran_step(deck) for deck in decks] == pytest.approx([0.5e-9, 0.5e-9, 0.25e-9, 0.1e-9, 0.05e-9])
    assert (tmp_path / "run.optran_4.log").is_file() and not (tmp_path / "run.optran_5.log").exists()


def test_low_trtol_is_not_raised_and_a_deck_without_optran_has_no_retry():
    assert spice.retries("* a\nset xtrtol=2\noptran 0 0 0 0.05n 500n 0\n") == []
    assert spice.retries("* a\nset xtrtol=7\ntran 1p 2n\n") == ["* a\nset xtrtol=3\ntran 1p 2n\n"]
    assert spice.retries("* a\ntran 1p 2n\n") == []
    plain = spice.retries("* a\n.options reltol=1e-3\n.control\noptran 0 0 0 0.25n 400n 0\n.endc\n")
    assert [".options trtol=3\n.control" in deck for deck in plain] == [True, True, True]
    assert [spice.optran_step(deck) for deck in plain] == pytest.approx([0.25e-9, 0.1e-9, 0.05e-9])


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    decks = always_failing(tmp_path, monkeypatch, "Error: no such vector\n")
    with pytest.raises(spice.SimulationError):
        spice.run("* a\noptran 0 0 0 0.5n 500n 0\n", tmp_path)
    assert len(decks) == 1


def test_a_deck_starts_where_its_family_last_succeeded(tmp_path, monkeypatch):
    decks = []

    def once(deck, rundir, name="run"):
        decks.append((name, spice.optran_step(deck)))
        (tmp_path / f"{name}.log").write_text("Transient solution failed -\n")
        if "0.1n" not in deck:
            raise spice.SimulationError("failed")
        return "ok"

    monkeypatch.setattr(spice, "run_once", once)
    deck = "* a\noptran 0 0 0 0.5n 500n 0\n"
    assert spice.run(deck, tmp_path, "skew_0") == "ok"
    assert spice.run(deck, tmp_path, "skew_40") == "ok"
    assert spice.run(deck, tmp_path, "tail") == "ok"
    assert [step for name, step in decks if name == "skew_0"] == pytest.approx([0.5e-9, 0.25e-9, 0.1e-9])
    assert [step for name, step in decks if name == "skew_40"] == pytest.approx([0.1e-9])
    assert [step for name, step in decks if name == "tail"] == pytest.approx([0.5e-9, 0.25e-9, 0.1e-9])
    assert spice.family("skew_40") == spice.family("skew_0") == "skew"
