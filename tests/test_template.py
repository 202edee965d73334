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


@pytest.mark.parametrize("old, new, message", [
    ("top = { value = 1.22,", 'top = { value = "1.22",', r"nmos\.top must be a number"),
    ("bottom = { value = 2.98,", "bottom = { value = 2.982,", r"pmos\.bottom = 2\.982 is not on the 0\.005 um grid"),
    ("width = { value = 0.44,", "width = { value = -0.44,", r"rails\.width must be positive"),
    ('contact = { value = 0.16, rule = "Cnt.a" }', "contact = { value = 0.16 }", r"rings\.contact must be"),
    ("[rails]\n", '[rails]\npitch = { value = 0.48, rule = "none" }\n', r"unknown key rails\.pitch"),
])
def test_garbled_value_fails(tmp_path, old, new, message):
    assert old in GOOD
    with pytest.raises(template.TemplateError, match=message):
        template.load(write(tmp_path, GOOD.replace(old, new, 1)))


def test_garbled_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="not valid TOML"):
        template.load(write(tmp_path, GOOD.replace("[nmos]", "[nmos")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot read the template"):
        template.load(tmp_path / "absent.toml")
