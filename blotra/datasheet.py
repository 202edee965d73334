import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

from blotra import characterise as char, lef, liberty, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ROOT / "build" / "lib" / "figures.json"
OUT = ROOT / "build" / "datasheets"
KIT = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "supply"}


class DatasheetError(Exception):
    pass


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    path = pathlib.Path(root) / relative
    if not path.is_file():
        raise DatasheetError(f"no kit file {path}")
    return path


# KIT LIBERTY
def group(text, kind, name, start=0):
    """The body of the first group 'kind (name) { ... }' at or after start, with its end."""
    match = re.compile(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{").search(text, start)
    if not match:
        raise DatasheetError(f"no {kind} ({name})")
    depth, index = 1, match.end()
    while depth:
        if index >= len(text):
            raise DatasheetError(f"{kind} ({name}) is not closed")
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    return text[match.end():index - 1], index


def table(body, kind):
    """(index_1, index_2, rows) of the first table of this kind in a group body."""
    match = re.search(rf"\b{kind}\s*\([^)]*\)\s*\{{(.*?)\}}", body, re.S)
    if not match:
        raise DatasheetError(f"no {kind} table")
    content = match.group(1)

    def values(key):
        found = re.search(rf"{key}\s*\((.*?)\)\s*;", content, re.S)
        if not found:
            raise DatasheetError(f"{kind} has no {key}")
        rows = re.findall(r"\"([^\"]*)\"", found.group(1))
        try:
            return [[float(word) for word in row.split(",")] for row in rows]
        except ValueError:
            raise DatasheetError(f"{kind} has a garbled {key}") from None

    return values("index_1")[0], values("index_2")[0], values("values")


def interpolate(index_1, index_2, rows, x, y):
    """Bilinear interpolation inside a table; a point outside it is refused."""
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise DatasheetError("a table's values do not match its indices")
    for value, axis, name in ((x, index_1, "index_1"), (y, index_2, "index_2")):
        if not axis[0] <= value <= axis[-1]:
            raise DatasheetError(f"{value:g} lies outside {name} {axis[0]:g} to {axis[-1]:g}")
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x) if len(index_1) > 1 else 0
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y) if len(index_2) > 1 else 0
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def kit_figures(text, name, output, related, slew, load):
    """Typical delays (ns) and energies (pJ) of a kit cell's arc at one slew (ns) and load (pF)."""
    body, _ = group(text, "cell", name)
    pin, _ = group(body, "pin", output)
    timing = re.search(rf"timing\s*\(\s*\)\s*\{{\s*related_pin\s*:\s*\"{related}\"", pin)
    power = re.search(rf"internal_power\s*\(\s*\)\s*\{{\s*related_pin\s*:\s*\"{related}\"", pin)
    if not timing or not power:
        raise DatasheetError(f"{name} has no arc from {related} to {output}")
    found = {}
    for kind in ("cell_rise", "cell_fall"):
        found[kind] = interpolate(*table(pin[timing.start():], kind), slew, load)
    for kind in ("rise_power", "fall_power"):
        found[kind] = interpolate(*table(pin[power.start():], kind), slew, load)
    return found


def kit_leakage(text, name):
    body, _ = group(text, "cell", name)
    found = re.search(r"cell_leakage_power\s*:\s*([-\d.eE+]+)\s*;", body)
    if not found:
        raise DatasheetError(f"{name} has no cell_leakage_power")
    return float(found.group(1))


def lef_area(text, name):
    found = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not found:
        raise DatasheetError(f"no MACRO {name} with a SIZE")
    return float(found.group(1)) * float(found.group(2))


# PICTURE
def picture(name, out):
    """A PNG of the layout, drawn by KLayout with the kit's layer colours."""
    script = ("import klayout.lay as lay, sys\n"
              "view = lay.LayoutView()\n"
              "view.load_layout(sys.argv[1], True)\n"
              "view.load_layer_props(sys.argv[2])\n"
              "view.max_hier()\n"
              "view.zoom_fit()\n"
              "view.save_image(sys.argv[3], 600, 700)\n")
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        raise DatasheetError(f"no layout {gds}")
    properties = kit_file(pathlib.Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp")
    result = subprocess.run([sys.executable, "-c", script, str(gds), str(properties), str(out)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not pathlib.Path(out).is_file():
        raise DatasheetError(f"KLayout drew no picture of {name}: {result.stderr[-400:]}")


# SHEET
def sheet(cell, figures, kit_liberty, kit_lef):
    slew, load = verilog.SLEW_NS, round(verilog.LOAD_PF * cell.drive, 6)
    ours = figures.get(cell.name)
    lines = [f"<!-- Generated by blotra.datasheet from lib/hr_tt.lib figures and the layout; do not edit. -->",
             f"# {cell.name}", "", f"{cell.description}."]
    if cell.functions:
        lines += ["", "Function: " + ", ".join(f"{pin} = {function}" for pin, function in cell.functions.items()) + "."]
    lines += ["", f"![layout of {cell.name}]({cell.name}.png)", "", "## Pins", "",
              "| pin | direction | capacitance at tt (fF) |", "|---|---|---|"]
    directions = dict(lef.ports(ROOT / "cells" / cell.name / f"{cell.name}.cdl", cell.name))
    for port in cell.ports:
        capacitance = ""
        if ours and port in ours["capacitance_pf"]:
            rise, fall = ours["capacitance_pf"][port]
            capacitance = f"{(rise + fall) / 2 * 1000:.2f}"
        lines.append(f"| {port} | {DIRECTIONS[directions[port]]} | {capacitance} |")

    area = liberty.area(cell.name)
    lines += ["", "## Beside the kit", "",
              "Our figures come from blotra.liberty on the netlist that `signoff extract` writes, at the tt corner "
              "(1.2 V, 25 C), as committed in lib/hr_tt.lib. The kit's figures are read from its typical Liberty "
              "and LEF and interpolated at the same input slew and load."
              + (" The kit does not state what its internal energy leaves out, so the energy rows may count "
                 "differently." if char.arcs(cell) else ""), ""]
    kits = cell.kit or []
    header = "| figure | " + cell.name + "".join(f" | {name}" for name in kits) + " |"
    lines += [header, "|---" * (len(kits) + 2) + "|"]
    lines.append(f"| area (um2) | {area:.2f}" + "".join(f" | {lef_area(kit_lef, name):.2f}" for name in kits) + " |")
    if ours and ours["leakage_pw"]:
        leakage = sum(ours["leakage_pw"].values()) / len(ours["leakage_pw"])
        lines.append(f"| leakage, mean of states (pW) | {leakage:.1f}"
                     + "".join(f" | {kit_leakage(kit_liberty, name):.1f}" for name in kits) + " |")
    for arc in char.arcs(cell):
        i, j = char.point(cell, slew, load)
        point = ours["arcs"][arc.tag]["points"][f"{i},{j}"]
        kit = [kit_figures(kit_liberty, name, arc.pin, arc.related, slew, load) for name in kits]
        edge, _ = char.worst(point)
        lines += [f"| {arc.related} to {arc.pin} rise delay (ps) | {point['rise'][0] * 1000:.1f}"
                  + "".join(f" | {k['cell_rise'] * 1000:.1f}" for k in kit) + " |",
                  f"| {arc.related} to {arc.pin} fall delay (ps) | {point['fall'][0] * 1000:.1f}"
                  + "".join(f" | {k['cell_fall'] * 1000:.1f}" for k in kit) + " |",
                  f"| {arc.related} to {arc.pin} rise plus fall energy (fJ) | "
                  f"{(point['rise'][2] + point['fall'][2]) * 1000:.2f}"
                  + "".join(f" | {(k['rise_power'] + k['fall_power']) * 1000:.2f}" for k in kit) + " |"]
        lines += ["", f"Delays and energy are taken at an input slew of {slew * 1000:g} ps and a load of "
                      f"{load * 1000:g} fF. The slower edge of {cell.name} there is its {edge}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.datasheet", description="Write one-page datasheets.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--pictures", action="store_true", help="also draw the layout pictures")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        try:
            figures = json.loads(FIGURES.read_text())["tt"]
        except (OSError, json.JSONDecodeError, KeyError) as error:
            raise DatasheetError(f"{FIGURES}: no tt figures ({error})") from None
        kit_liberty = kit_file(KIT_LIBERTY).read_text()
        kit_lef = kit_file(KIT_LEF).read_text()
        for name in arguments.cells:
            cell = char.describe(name)
            (out / f"{name}.md").write_text(sheet(cell, figures, kit_liberty, kit_lef))
            if arguments.pictures:
                picture(name, out / f"{name}.png")
    except (DatasheetError, char.CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
