import re

import pytest

from blotra import ngspice

QUIET = re.compile(r"^\s*error\b", re.I | re.M)
DECK = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\necho half $&v(b)\nquit\n.endc\n.end\n"


def test_run_returns_the_output_and_keeps_the_log(tmp_path):
    output = ngspice.run(DECK, "divider", tmp_path, QUIET)
    assert "half 0.5" in output
    assert (tmp_path / "divider.log").is_file() and (tmp_path / "divider.sp").read_text() == DECK


def test_log_line_that_matches_the_errors_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed on divider.sp \\(half 0.5"):
        ngspice.run(DECK, "divider", tmp_path, re.compile(r"^half"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not on PATH"):
        ngspice.run(DECK, "divider", tmp_path, QUIET)


def test_run_past_its_time_fails(tmp_path):
    deck = "* long\nV1 a 0 SIN(0 1 1g)\nR1 a 0 1k\n.control\ntran 1f 1u\nquit\n.endc\n.end\n"
    with pytest.raises(ngspice.NgspiceError, match="ran past 1 s"):
        ngspice.run(deck, "long", tmp_path, QUIET, timeout=1)
