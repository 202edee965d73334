"""A pair inside hr_einvn_2 that a planted layout brings closer than the separation, measured on copies of the
project drawn and extracted as the Makefile does, through the in-cell path of blotra.spacing."""
import os
import shutil
import subprocess
import sys

import pytest

from blotra import characterise as char
from blotra import spacing

from conftest import CASES, ROOT

CELL = "hr_einvn_2"
FOLDER = ROOT / "build" / "incell_pair"
PATCH = ROOT / "tests" / "faults" / "te_near_z.patch"
# The pair list is written by hand, since the pair search does not list te with Z's group at A=0 TE_B=0. The
# listed pair inside the cell, te with Z's group at A=1 TE_B=0, needs Z's p diffusion, and the row keeps every n
# area at least 1.76 um from every p area across the NWell gap, so no drawing of te brings that pair inside the
# separation. This pair needs the n diffusion of both groups, which the patch can draw 0.95 um apart. Its charges
# are null, since no search ran on it.
PAIRS = CASES / "spacing" / "te_with_z.json"
# Drawing and extracting one cell reads the build code, the generators and schematics, the row template and
# signoff's configuration.
COPIED = ("blotra", "cells", "template", "signoff")
# A guard against a hung tool, far above the few seconds that each step takes
TIMEOUT_S = 600


def run(command, folder, what):
    result = subprocess.run(command, cwd=folder, env={**os.environ, "PYTHONPATH": str(folder)},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        pytest.fail(f"{what} failed in {folder.relative_to(ROOT)} ({result.returncode}): "
                    f"{(result.stdout + result.stderr).strip()[-2000:]}")


def drawn(name, patch=None):
    """(GDS folder, extracted netlist) of hr_einvn_2 in a fresh copy of the project under build/incell_pair."""
    folder = FOLDER / name
    shutil.rmtree(folder, ignore_errors=True)
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        run(["patch", "-p1", "--forward", "--fuzz=0", "--input", str(patch)], folder, f"patch {patch.name}")
    run([sys.executable, "-m", "blotra.build", CELL], folder, "the draw")
    run(["signoff", "extract", "signoff/hr.toml", CELL], folder, "the extraction")
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.is_file(), f"the extraction wrote no {netlist.relative_to(ROOT)}"
    return folder / "build" / "gds", netlist


def measured(folder, netlist, pair):
    """The pair's distance in um, as blotra.spacing measures a pair that holds no input of the cell."""
    # The command and pair_distances read the routed block before any pair, and these copies route none, so the
    # in-cell branch of pair_distances is called here directly.
    diffusions = spacing.layout_diffusions(CELL, netlist, folder)
    missing = [member for side in ("first", "second") for member in pair[side]["members"]
               if member.upper() not in diffusions]
    assert not missing, f"{', '.join(missing)} of the pair are no nets of {netlist.relative_to(ROOT)}"
    return spacing.pair_distance(pair, spacing.cell_lookup(diffusions), CELL)


def test_planted_te_near_z_is_inside_the_separation_and_the_drawn_cell_keeps_it():
    pairs = spacing.read_pairs(PAIRS)
    assert len(pairs) == 1 and pairs[0]["co_sensitized"], f"{PAIRS.name} must hold the one co-sensitized pair"
    pair = pairs[0]
    members = {member.upper() for side in ("first", "second") for member in pair[side]["members"]}
    inputs = {name.upper() for name in char.describe(CELL).inputs}
    assert not members & inputs, "a pair that holds an input is measured over the block's lanes, not in the cell"
    limit = spacing.separation()
    plain = measured(*drawn("drawn"), pair)
    planted = measured(*drawn("patched", PATCH), pair)
    text = (f"{spacing.pair_text(pair)}: {plain:.3f} um in the drawn cell, {planted:.3f} um with {PATCH.name}, "
            f"separation {limit:g} um")
    print(text)
    assert planted < limit, text
    assert planted == pytest.approx(limit - 0.05, abs=0.0005), text
    assert plain >= limit, text
