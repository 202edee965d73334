import pytest

from blotra import arcs

from conftest import ROOT

CELL = "hr_einvn_2"
PENDING = ROOT / "signoff" / "pending"

# LISTED MISSES
# Items that lie outside the tolerance between grid points, where the fixed grid has no point. They are the design's,
# and signoff/pending names each one under plan:characterise:bend_points.
MISSES = {
    "tt/slew/A-data-fall/95ps/16.86fF",
    "tt/delay/TE_B-enable-rise/1000ps/7.024fF",
    "tt/delay/TE_B-enable-rise/1500ps/31.02fF",
    "ss/delay/TE_B-enable-rise/1000ps/7.053fF",
    "ff/delay/TE_B-enable-rise/1000ps/17.05fF",
    "ff/delay/TE_B-enable-rise/1500ps/31.05fF",
}


@pytest.fixture(scope="module")
def items():
    for corner in ("tt", "ss", "ff"):
        assert (ROOT / "build" / "lib" / f"hr_{corner}.lib").is_file(), \
            f"no Liberty of {corner}; run the characterisation first (make liberty)"
    return arcs.check(CELL)


def test_every_item_is_printed_with_both_figures(items, capsys):
    with capsys.disabled():
        print(f"\n{CELL}: data and enable tables of Z against ngspice, external load the index less Z's capacitance")
        for item in items:
            print(f"  {item.line()}")
    kinds = {(item.corner, item.kind, item.arc) for item in items}
    assert len(kinds) == 3 * 2 * 4, f"{len(kinds)} kinds of item, not 24"
    assert all(sum(item.point.place == "grid" and (item.corner, item.kind, item.arc) == kind for item in items) == 25
               for kind in kinds)


def test_every_item_that_is_not_listed_holds(items):
    missed = [item.line() for item in items if not item.holds and item.key not in MISSES]
    assert not missed, "outside 5% or 2 ps of ngspice:\n" + "\n".join(missed)


def test_every_listed_miss_is_measured_and_still_misses(items):
    found = {item.key: item for item in items}
    gone = sorted(MISSES - set(found))
    assert not gone, f"listed misses that the check no longer measures: {gone}"
    holding = [found[key].line() for key in sorted(MISSES) if found[key].holds]
    assert not holding, "listed misses that now hold; take them off the list and signoff/pending:\n" + "\n".join(holding)


def test_every_listed_miss_stands_in_the_pending_list():
    text = PENDING.read_text()
    absent = sorted(key for key in MISSES if key not in text)
    assert not absent, f"signoff/pending does not name {absent}"


def test_listed_misses(items):
    found = [item.line() for item in items if item.key in MISSES and not item.holds]
    if found:
        pytest.xfail(f"{len(found)} listed misses between grid points:\n" + "\n".join(found))
