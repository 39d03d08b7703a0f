import tomllib
from pathlib import Path

import pytest

from cedil import ngspice


def test_figures_are_read_from_the_log(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    run = ngspice.run(deck, tmp_path / "run", expect=("half",))
    assert run.figures["half"] == pytest.approx(0.75, rel=1e-9)
    assert run.cpu_seconds > 0


def test_an_ngspice_error_fails_the_run(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas op nothing find v(z)\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(deck, tmp_path / "run")


def test_a_missing_figure_fails_the_run(tmp_path):
    deck = "* quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="printed no current"):
        ngspice.run(deck, tmp_path / "run", expect=("current",))


def test_an_unknown_process_corner_is_refused():
    with pytest.raises(ngspice.NgspiceError, match="nokit"):
        ngspice.header("nokit", 27)


def test_garbled_figure_lines_are_not_read():
    assert ngspice.parse_figures("alpha = 1.5e-3\nbeta = nan\ngamma = \n") == {"alpha": 1.5e-3}


def test_corners_follow_the_specification():
    limits = tomllib.loads((Path(__file__).parent.parent / "signoff/wake-rx-400.limits.toml").read_text())
    expected = [(corner["name"], corner["process"], corner["temp"]) for corner in limits["corner"]]
    assert list(ngspice.CORNERS) == expected
