import shutil

import pytest

from blotra import cellfile, characterise as char

from conftest import ROOT

LIBRARY = ["hr_inv_2", "hr_buf_4", "hr_tie", "hr_tap", "hr_fill"]
INVERTER = (ROOT / "cells" / "hr_inv_2" / "cell.toml").read_text()


def write(tmp_path, text):
    path = tmp_path / "cell.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", LIBRARY)
def test_library_cell_files_read(name):
    data = cellfile.read(ROOT / "cells" / name / "cell.toml")
    assert data["kind"] in cellfile.KINDS and data["description"]


def test_empty_tap_file_fails(tmp_path):
    shutil.copytree(ROOT / "cells" / "hr_tap", tmp_path / "hr_tap")
    (tmp_path / "hr_tap" / "cell.toml").write_text("")
    with pytest.raises(char.CharacteriseError, match=r"hr_tap/cell\.toml: no kind$"):
        char.describe("hr_tap", tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('kind = "logic"\n', ""), "no kind"),
    (lambda text: text.replace("description", "about"), "unknown key about"),
    (lambda text: text.replace("drive = 2\n", ""), "a logic cell needs drive"),
    (lambda text: text.replace('function = { Y = "!A" }\n', ""), "a logic cell needs function"),
    (lambda text: text.replace('kind = "logic"', 'kind = "buffer"'), "kind 'buffer' is not logic, holding, tristate, tie, tap or fill"),
    (lambda text: text.replace("drive = 2", "drive = 0"), "drive must be a positive number"),
    (lambda text: text.replace("drive = 2", "drive = true"), "drive must be a positive number"),
    (lambda text: text.replace('"!A"', "1"), "function must be a table"),
    (lambda text: text.replace('kit = ["sg13g2_inv_2"]', 'kit = "sg13g2_inv_2"'), "kit must be a list"),
    (lambda text: text.replace('"Inverter, twice the unit drive"', '" "'), "description must be a sentence"),
    (lambda text: text.replace('kind = "logic"', 'kind = "tap"'), "a tap cell has no function"),
    (lambda text: text.replace("[", ""), "not valid TOML"),
])
def test_garbled_file_fails(tmp_path, change, message):
    assert change(INVERTER) != INVERTER
    with pytest.raises(cellfile.CellFileError, match=message):
        cellfile.read(write(tmp_path, change(INVERTER)))


def test_tie_without_function_fails(tmp_path):
    with pytest.raises(cellfile.CellFileError, match="a tie cell needs function"):
        cellfile.read(write(tmp_path, 'kind = "tie"\ndescription = "Tie cell"\n'))


def test_missing_file_fails(tmp_path):
    with pytest.raises(cellfile.CellFileError, match="cannot read"):
        cellfile.read(tmp_path / "cell.toml")


# KIT CONFIGURATION
CONFIGURATION = ('\n[[kit_configuration]]\nname = "probe_pair"\n'
                 'description = "The configuration is probe_einv with probe_hold on Z"\n')


def test_kit_configurations_read():
    data = cellfile.read(ROOT / "cells" / "hr_cel2k_1" / "cell.toml")
    assert [(entry["name"], entry.get("folder")) for entry in data["kit_configuration"]] == \
        [("kit_c_element", "hr_cel2_1"), ("kit_three_state_merge_holder", None)]
    assert (ROOT / "cells" / "hr_cel2_1" / "kit_c_element.cdl").is_file()
    assert (ROOT / "cells" / "hr_cel2k_1" / "kit_three_state_merge_holder.cdl").is_file()
    assert cellfile.read(ROOT / "cells" / "hr_inv_2" / "cell.toml")["kit_configuration"] == []


def test_two_kit_configurations_read(tmp_path):
    second = CONFIGURATION.replace("probe_pair", "probe_other").replace('"\n', '"\nfolder = "hr_cel2_1"\n', 1)
    data = cellfile.read(write(tmp_path, INVERTER + CONFIGURATION + second))
    assert [(entry["name"], entry.get("folder")) for entry in data["kit_configuration"]] == \
        [("probe_pair", None), ("probe_other", "hr_cel2_1")]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('name = "probe_pair"\n', ""), "each kit_configuration must be a table of name and"),
    (lambda text: text.replace("description", "cells = []\ndescription"), "each kit_configuration must be a table"),
    (lambda text: text.replace('"probe_pair"', '"probe pair"'), "kit_configuration's name must be a circuit name"),
    (lambda text: text.replace('"probe_pair"', "2"), "kit_configuration's name must be a circuit name"),
    (lambda text: text.replace('"\n', '"\nfolder = "hr cel2_1"\n', 1), "kit_configuration's folder must be a cell"),
    (lambda text: text.replace('"The configuration is probe_einv with probe_hold on Z"', '""'),
     "kit_configuration's description must be a sentence"),
    (lambda text: '\nkit_configuration = "probe_pair"\n', "kit_configuration must be an array of tables"),
    (lambda text: '\n[kit_configuration]\nname = "probe_pair"\ndescription = "One"\n',
     "kit_configuration must be an array of tables"),
    (lambda text: text + text, "two kit configurations are named probe_pair"),
])
def test_garbled_kit_configuration_fails(tmp_path, change, message):
    assert change(CONFIGURATION) != CONFIGURATION
    with pytest.raises(cellfile.CellFileError, match=message):
        cellfile.read(write(tmp_path, INVERTER + change(CONFIGURATION)))
