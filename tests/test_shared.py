import fcntl
import json
import os
import subprocess
import sys

import pytest

from blotra import see, shared
from blotra.see import Group, Result, SeeError, Start

from conftest import CASES, ROOT

VDD = 1.2
STAND_INS = ("standin/hr_cel2_1.spice", "standin/hr_cel2k_1.spice", "extracted/hr_inv_2.spice")


@pytest.fixture(autouse=True)
def no_lock_left():
    yield
    assert shared.Lock.held is None


def run_tree(tmp_path, bench="see_hr_cel2k_1", corner="tt", netlist_text=None, header_text="* tt\n.temp 25\n"):
    """A bench's run folder laid out as signoff lays it out, STAGE/BENCH/CORNER, with its netlist and header."""
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text or "".join((CASES / name).read_text() for name in STAND_INS))
    header = folder / "header.spice"
    header.write_text(header_text)
    return folder, [f'.include "{header}"'], netlist


def studied(cell):
    """The results of a study of the cell: two struck groups in each of two states, early and late, one group that is
    not struck, and one late start for each state."""
    found = []
    for number in (1, 4):
        state = see.states(cell)[number]
        start = Start({"a": 0.0, "xdut.xb": 1.2 - 0.01 * number}, number == 4)
        for members, early, late in ((("ns", "xb"), 4.29, 3.86), (("X",), 58.7, None)):
            group = Group(members, state.level, members[0])
            found.append(see.lesser([Result(state, group, early, True, 12, see.EARLY),
                                     Result(state, group, late, late is not None, 12, see.LATE, start=start)]))
        found.append(Result(state, Group(("ps",), 1 - state.level, None)))
    return found


@pytest.fixture
def counted(monkeypatch):
    """see.study replaced by the results above, with each call counted."""
    calls = []

    def study(cell, circuits, header, netlists, vdd, folder, steps=see.STEPS, step_ns=see.STEP_NS):
        calls.append((cell.name, folder))
        return studied(cell)
    monkeypatch.setattr(see, "study", study)
    return calls


def shared_study(folder, header, netlist, name="hr_cel2_1", vdd=VDD):
    cell = see.characterise.describe(name)
    return see.shared_study(cell, see.read_circuits([netlist]), header, [netlist], vdd, folder)


# STORE
def test_store_lies_beside_the_benches_of_the_run(tmp_path):
    folder, _, _ = run_tree(tmp_path)
    assert shared.folder(folder) == (tmp_path / "spec" / shared.FOLDER).resolve()
    assert shared.folder(folder).is_dir()


def test_second_reader_gets_the_first_record_without_a_search(tmp_path, counted, capsys):
    first = shared_study(*run_tree(tmp_path, "see_hr_cel2k_1"))
    second = shared_study(*run_tree(tmp_path, "spacing_hr_cel2_1"))
    assert len(counted) == 1 and counted[0][1].parts[-3:] == ("see_hr_cel2k_1", "tt", "hr_cel2_1")
    assert second == first == studied(see.characterise.describe("hr_cel2_1"))
    assert "searched in" in capsys.readouterr().err


def test_record_gives_each_state_one_start_for_the_pair_search(tmp_path, counted):
    shared_study(*run_tree(tmp_path, "see_hr_cel2k_1"))
    results = shared_study(*run_tree(tmp_path, "spacing_hr_cel2_1"))
    for state in {result.state for result in results}:
        late = [see.at_time(result, see.LATE) for result in results if result.state == state and result.sensitive]
        assert len(late) == 2 and late[0].start is late[1].start is not None
        assert late[0].start.leaked == (state == see.states(see.characterise.describe("hr_cel2_1"))[4])


@pytest.mark.parametrize("changed", [
    {"header_text": "* tt\n.temp 26\n"},
    {"header_text": f".lib {CASES / 'standin' / 'hr_cel2_1.spice'} mos_ss\n"},
    {"netlist_text": "".join((CASES / name).read_text() for name in STAND_INS).replace("w=0.74u", "w=0.75u", 1)},
    {"vdd": 1.08}])
def test_record_of_another_key_is_not_reused(tmp_path, counted, changed):
    first = {"header_text": f".lib {CASES / 'standin' / 'hr_cel2_1.spice'} mos_tt\n"} if ".lib" in str(changed) else {}
    shared_study(*run_tree(tmp_path, "see_hr_cel2k_1", **first))
    vdd = changed.pop("vdd", VDD)
    shared_study(*run_tree(tmp_path, "spacing_hr_cel2_1", **changed), vdd=vdd)
    assert len(counted) == 2


def test_other_cells_and_comments_of_the_netlist_leave_the_key(tmp_path):
    cell = see.characterise.describe("hr_cel2_1")
    keys = []
    for bench, names in (("see_hr_cel2k_1", STAND_INS), ("spacing_hr_cel2_1", STAND_INS[::2])):
        text = f"* The cells of bench {bench}\n" + "".join((CASES / name).read_text() for name in names)
        folder, header, netlist = run_tree(tmp_path, bench, netlist_text=text)
        keys.append(see.study_key(cell, see.read_circuits([netlist]), header, VDD))
    assert keys[0] == keys[1]


def test_key_follows_a_file_that_the_header_includes(tmp_path):
    cell = see.characterise.describe("hr_cel2_1")
    models = tmp_path / "models"
    models.mkdir()
    (models / "corner.lib").write_text(".lib mos_tt\n.include 'mos.lib'\n.endl\n")
    folder, header, netlist = run_tree(tmp_path, header_text=f".lib {models / 'corner.lib'} mos_tt\n")
    circuits = see.read_circuits([netlist])
    keys = []
    for text in ("* model 1\n", "* model 2\n"):
        (models / "mos.lib").write_text(text)
        keys.append(see.study_key(cell, circuits, header, VDD))
    assert keys[0] != keys[1]
    (models / "mos.lib").unlink()
    with pytest.raises(SeeError, match="cannot read .*mos.lib, which .*corner.lib names"):
        see.study_key(cell, circuits, header, VDD)


def test_key_follows_the_search_settings(tmp_path, monkeypatch):
    cell = see.characterise.describe("hr_cel2_1")
    folder, header, netlist = run_tree(tmp_path)
    circuits = see.read_circuits([netlist])
    key = see.study_key(cell, circuits, header, VDD)
    assert see.study_key(cell, circuits, header, VDD, steps=see.STEPS + 1) != key
    monkeypatch.setattr(see, "HOLD_NS", see.HOLD_NS + 1)
    assert see.study_key(cell, circuits, header, VDD) != key


def test_key_follows_the_start_up_file_and_the_files_that_it_loads(tmp_path, monkeypatch):
    cell = see.characterise.describe("hr_cel2_1")
    folder, header, netlist = run_tree(tmp_path)
    circuits = see.read_circuits([netlist])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    keys = [see.study_key(cell, circuits, header, VDD)]
    compiled = tmp_path / "model.osdi"
    compiled.write_bytes(b"\x7fELF 1")
    (tmp_path / ".spiceinit").write_text(f"osdi {compiled}\n")
    keys.append(see.study_key(cell, circuits, header, VDD))
    compiled.write_bytes(b"\x7fELF 2")
    keys.append(see.study_key(cell, circuits, header, VDD))
    assert len(set(keys)) == 3
    compiled.unlink()
    with pytest.raises(SeeError, match="cannot read .*model.osdi, which the start-up file names"):
        see.study_key(cell, circuits, header, VDD)


def test_key_of_a_missing_header_fails_before_any_search(tmp_path, counted):
    folder, header, netlist = run_tree(tmp_path)
    (folder / "header.spice").unlink()
    with pytest.raises(SeeError, match="cannot read .*header.spice, which the header names"):
        shared_study(folder, header, netlist)
    assert counted == []


# RECORDS THAT ARE NOT WHOLE
def record_path(folder, name="hr_cel2_1"):
    found = list(shared.folder(folder).glob(f"{name}.*.json"))
    assert len(found) == 1
    return found[0]


def garble(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def chosen_not_the_lesser(data):
    data["results"][0]["charge_fc"] = 4.29


@pytest.mark.parametrize("change, message", [
    (None, "not JSON"),
    (lambda data: data.pop("starts"), "no 'starts'"),
    (lambda data: data.update(key="0" * 64), "a record of 'hr_cel2_1' and key '0000"),
    (lambda data: data.update(cell="hr_cel2k_1"), "a record of 'hr_cel2k_1'"),
    (lambda data: data["results"][0].update(state=6), "state 6 is not one of the cell's 6"),
    (lambda data: data["results"][0].update(charge_fc="4.29"), "a charge is '4.29'"),
    (lambda data: data["results"][0]["times"][1].update(charge_fc=250.0), "250.0 fC is not one that the search gives"),
    (chosen_not_the_lesser, "not the lesser of its strike times"),
    (lambda data: data["results"][1]["times"].pop(), "X has Results at ['early'], not at ['early', 'late']"),
    (lambda data: data["results"][2].update(charge_fc=5.0), "not struck and carries a figure"),
    (lambda data: data["starts"].pop(), "no late start of state 4"),
    (lambda data: data["starts"][0]["voltages"].update(a=None), "a voltage is not a number")])
def test_garbled_record_fails_in_one_line_and_is_not_searched_again(tmp_path, counted, change, message):
    # The store's writer puts only a whole record in place, so a garbled one was written by something else or damaged,
    # and the bench fails rather than hide it.
    shared_study(*run_tree(tmp_path, "see_hr_cel2k_1"))
    path = record_path(run_tree(tmp_path)[0])
    if change is None:
        path.write_text(path.read_text()[:100])
    else:
        garble(path, change)
    with pytest.raises(SeeError, match="a garbled record in the store") as failed:
        shared_study(*run_tree(tmp_path, "spacing_hr_cel2_1"))
    assert len(str(failed.value).splitlines()) == 1
    assert message in str(failed.value)
    assert len(counted) == 1


def test_partial_record_of_a_stopped_writer_is_searched_again(tmp_path, counted, monkeypatch):
    # A writer that stops leaves only NAME.json.part, which no reader reads, and the kernel frees its lock, so the
    # next bench searches itself.
    write_json = see.write_json

    def stopped(path, rows):
        path.with_name(path.name + ".part").write_text(json.dumps(rows)[:200])
        raise KeyboardInterrupt
    monkeypatch.setattr(see, "write_json", stopped)
    with pytest.raises(KeyboardInterrupt):
        shared_study(*run_tree(tmp_path, "see_hr_cel2k_1"))
    monkeypatch.setattr(see, "write_json", write_json)
    results = shared_study(*run_tree(tmp_path, "spacing_hr_cel2_1"))
    assert len(counted) == 2 and counted[1][1].parts[-3] == "spacing_hr_cel2_1"
    assert results == studied(see.characterise.describe("hr_cel2_1"))
    assert not list(shared.folder(run_tree(tmp_path)[0]).glob("*.json"))[0].name.endswith(".part")


def test_failed_search_leaves_no_record(tmp_path, monkeypatch):
    def study(*arguments):
        raise SeeError("ngspice failed")
    monkeypatch.setattr(see, "study", study)
    folder, header, netlist = run_tree(tmp_path)
    with pytest.raises(SeeError, match="ngspice failed"):
        shared_study(folder, header, netlist)
    assert not list(shared.folder(folder).glob("*.json"))


# LOCKS
def test_second_lock_in_one_process_fails(tmp_path):
    first, second = shared.Lock(tmp_path / "first.lock"), shared.Lock(tmp_path / "second.lock")
    assert first.take()
    try:
        with pytest.raises(shared.StoreError, match="already holds .*first.lock, and takes one lock at a time"):
            second.take()
    finally:
        first.release()
    assert second.take()
    second.release()


def test_lock_that_another_holds_is_not_taken_without_waiting(tmp_path):
    path = tmp_path / "record.lock"
    other = os.open(path, os.O_RDWR | os.O_CREAT)
    fcntl.flock(other, fcntl.LOCK_EX)
    try:
        assert not shared.Lock(path).take(wait=False)
        assert shared.Lock.held is None
    finally:
        os.close(other)
    lock = shared.Lock(path)
    assert lock.take(wait=False)
    lock.release()


def test_lock_in_a_folder_that_cannot_hold_it_fails_in_one_line(tmp_path):
    with pytest.raises(shared.StoreError, match="cannot open the lock"):
        shared.Lock(tmp_path / "none" / "record.lock").take()


def test_free_record_goes_first_and_no_lock_is_held_between_cells(tmp_path, counted):
    folder, header, netlist = run_tree(tmp_path)
    circuits = see.read_circuits([netlist])
    cells = [see.characterise.describe(name) for name in ("hr_cel2k_1", "hr_cel2_1")]
    key = see.study_key(cells[0], circuits, header, VDD)
    # The kernel sets a lock on each opening of the file, so a second opening in this process stands for a second bench.
    other = os.open(shared.folder(folder) / f"hr_cel2k_1.{key}.lock", os.O_RDWR | os.O_CREAT)
    fcntl.flock(other, fcntl.LOCK_EX)
    found = see.shared_studies(cells, circuits, header, [netlist], VDD, folder)
    try:
        assert next(found)[0].name == "hr_cel2_1"
        assert shared.Lock.held is None
    finally:
        os.close(other)
    assert next(found)[0].name == "hr_cel2k_1"
    assert [name for name, _ in counted] == ["hr_cel2_1", "hr_cel2k_1"]


BENCH = """
import json, pathlib, sys, time
from blotra import see
sys.path.insert(0, "tests")
import test_shared

folder, names = pathlib.Path(sys.argv[1]), sys.argv[2:]
netlist = folder / "cells.spice"
header = [f'.include "{folder / "header.spice"}"']

def study(cell, *arguments):
    with open(folder.parent.parent / "searches.txt", "a") as searches:
        searches.write(cell.name + "\\n")
    time.sleep(1)
    return test_shared.studied(cell)

see.study = study
# Both benches start together, so that the second asks for a record while the first searches.
(folder / "ready").touch()
while not all((folder.parent.parent / bench / "tt" / "ready").exists() for bench in ("first", "second")):
    time.sleep(0.01)
cells = [see.characterise.describe(name) for name in names]
found = see.shared_studies(cells, see.read_circuits([netlist]), header, [netlist], 1.2, folder)
print(json.dumps({cell.name: repr(results) for cell, results in found}))
"""


def benches_at_once(tmp_path, first, second):
    """Two processes that each need the studies of the named cells, started together. Returns their outputs and the
    searches that they ran."""
    script = tmp_path / "bench.py"
    script.write_text(BENCH)
    processes = []
    for bench, names in (("first", first), ("second", second)):
        folder, _, _ = run_tree(tmp_path, bench)
        processes.append(subprocess.Popen([sys.executable, str(script), str(folder), *names], cwd=ROOT,
                                          env={**os.environ, "PYTHONPATH": str(ROOT)}, stdout=subprocess.PIPE,
                                          stderr=subprocess.PIPE, text=True))
    outputs = []
    for process in processes:
        out, error = process.communicate(timeout=120)
        assert process.returncode == 0, error
        outputs.append(json.loads(out))
    return outputs, (tmp_path / "spec" / "searches.txt").read_text().split()


def test_two_processes_at_once_give_one_search(tmp_path):
    outputs, searches = benches_at_once(tmp_path, ["hr_cel2_1"], ["hr_cel2_1"])
    assert searches == ["hr_cel2_1"]
    assert outputs[0] == outputs[1]


def test_two_processes_that_need_both_cells_in_either_order_finish_with_one_search_each(tmp_path):
    outputs, searches = benches_at_once(tmp_path, ["hr_cel2k_1", "hr_cel2_1"], ["hr_cel2_1", "hr_cel2k_1"])
    assert sorted(searches) == ["hr_cel2_1", "hr_cel2k_1"]
    assert outputs[0] == outputs[1]
