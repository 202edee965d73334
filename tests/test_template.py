import pytest

from blotra import template

GOOD = template.DEFAULT.read_text()


def write(tmp_path, text):
    path = tmp_path / "row.toml"
    path.write_text(text)
    return path


def test_row_template_loads():
    row = template.load()
    assert row.row.height == 5.04
    assert row.row.site == "hr_site"
    assert row.rings.rule("ptap_inner_top").startswith("pSD.a")


def test_row_height_is_whole_metal1_tracks():
    row = template.load()
    assert round(row.row.height / row.tracks.metal1_pitch, 6) == 12


def test_missing_value_fails(tmp_path):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("max_finger = { value = 0.74"))
    with pytest.raises(template.TemplateError, match=r"nmos\.max_finger is missing"):
        template.load(write(tmp_path, text))


def test_value_that_is_not_a_number_fails(tmp_path):
    text = GOOD.replace("top = { value = 1.22,", 'top = { value = "1.22",')
    with pytest.raises(template.TemplateError, match=r"nmos\.top must be a number"):
        template.load(write(tmp_path, text))


def test_value_off_the_grid_fails(tmp_path):
    text = GOOD.replace("bottom = { value = 2.98,", "bottom = { value = 2.982,")
    with pytest.raises(template.TemplateError, match=r"pmos\.bottom = 2\.982 is not on the 0\.005 um grid"):
        template.load(write(tmp_path, text))


def test_negative_value_fails(tmp_path):
    text = GOOD.replace("width = { value = 0.44,", "width = { value = -0.44,")
    with pytest.raises(template.TemplateError, match=r"rails\.width must be positive"):
        template.load(write(tmp_path, text))


def test_value_without_rule_fails(tmp_path):
    text = GOOD.replace('contact = { value = 0.16, rule = "Cnt.a" }', "contact = { value = 0.16 }")
    with pytest.raises(template.TemplateError, match=r"rings\.contact must be"):
        template.load(write(tmp_path, text))


def test_unknown_key_fails(tmp_path):
    text = GOOD.replace("[rails]\n", '[rails]\npitch = { value = 0.48, rule = "none" }\n')
    with pytest.raises(template.TemplateError, match=r"unknown key rails\.pitch"):
        template.load(write(tmp_path, text))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(write(tmp_path, GOOD.replace("[nmos]", "[nmos")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read the template"):
        template.load(tmp_path / "absent.toml")
