import pathlib
import re
import tomllib

KINDS = ("logic", "holding", "tristate", "tie", "tap", "fill")
KEYS = ("kind", "description", "function", "three_state", "drive", "kit", "kit_configuration")
# Each of the kit's configurations of several cells beside a cell names its circuit, cells/CELL/NAME.cdl, and says
# what it is. One that stands beside two cells keeps its circuit in one folder, which the other cell's entry names.
CONFIGURATION_KEYS = ("name", "description")
CONFIGURATION_OPTIONAL = ("folder",)
# Keys that each kind must give, beyond kind and description, and keys that it must not give.
# A holding cell gives each output's next state, in which IQ stands for the state it holds. A tristate cell gives
# for each output the condition under which it is off, as Liberty's three_state does.
REQUIRED = {"logic": ("function", "drive"), "holding": ("function", "drive"), "tristate": ("function", "three_state", "drive"),
            "tie": ("function",), "tap": (), "fill": ()}
REFUSED = {"logic": ("three_state",), "holding": ("three_state",), "tristate": (), "tie": ("three_state",),
           "tap": ("function", "three_state", "drive"), "fill": ("function", "three_state", "drive")}


class CellFileError(Exception):
    pass


def read(path):
    """The checked keys of a cell.toml. A tie without a drive is given the unit drive, which no figure of a tie uses."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellFileError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CellFileError(f"{path}: not valid TOML ({error})") from None

    unknown = [key for key in data if key not in KEYS]
    if unknown:
        raise CellFileError(f"{path}: unknown key {', '.join(unknown)}")
    for key in ("kind", "description"):
        if key not in data:
            raise CellFileError(f"{path}: no {key}")
    kind = data["kind"]
    if kind not in KINDS:
        raise CellFileError(f"{path}: kind {kind!r} is not {', '.join(KINDS[:-1])} or {KINDS[-1]}")
    for key in REQUIRED[kind]:
        if key not in data:
            raise CellFileError(f"{path}: a {kind} cell needs {key}")
    for key in REFUSED[kind]:
        if key in data:
            raise CellFileError(f"{path}: a {kind} cell has no {key}")

    description = data["description"]
    if not isinstance(description, str) or not description.strip():
        raise CellFileError(f"{path}: description must be a sentence, not {description!r}")
    function = data.get("function", {})
    if not isinstance(function, dict) or (kind in ("logic", "holding", "tristate", "tie") and not function) or \
            not all(isinstance(value, str) and value.strip() for value in function.values()):
        raise CellFileError(f"{path}: function must be a table of outputs and expressions, not {function!r}")
    three_state = data.get("three_state", {})
    if not isinstance(three_state, dict) or set(three_state) - set(function) or \
            not all(isinstance(value, str) and value.strip() for value in three_state.values()):
        raise CellFileError(f"{path}: three_state must give an off condition for outputs of the function, "
                            f"not {three_state!r}")
    drive = data.get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, (int, float)) or drive <= 0:
        raise CellFileError(f"{path}: drive must be a positive number, not {drive!r}")
    kit = data.get("kit", [])
    if not isinstance(kit, list) or not all(isinstance(name, str) and name for name in kit):
        raise CellFileError(f"{path}: kit must be a list of kit cell names, not {kit!r}")
    configurations = data.get("kit_configuration", [])
    if not isinstance(configurations, list):
        raise CellFileError(f"{path}: kit_configuration must be an array of tables, [[kit_configuration]], "
                            f"not {configurations!r}")
    for configuration in configurations:
        if not isinstance(configuration, dict) or not set(CONFIGURATION_KEYS) <= set(configuration) or \
                set(configuration) - set(CONFIGURATION_KEYS) - set(CONFIGURATION_OPTIONAL):
            raise CellFileError(f"{path}: each kit_configuration must be a table of {' and '.join(CONFIGURATION_KEYS)}"
                                f", with {' or '.join(CONFIGURATION_OPTIONAL)} where another cell holds its circuit, "
                                f"not {configuration!r}")
        for key in ("name", "folder"):
            if key in configuration and (not isinstance(configuration[key], str)
                                         or not re.fullmatch(r"[A-Za-z_]\w*", configuration[key])):
                raise CellFileError(f"{path}: kit_configuration's {key} must be a "
                                    f"{'circuit' if key == 'name' else 'cell'} name, not {configuration[key]!r}")
        if not isinstance(configuration["description"], str) or not configuration["description"].strip():
            raise CellFileError(f"{path}: kit_configuration's description must be a sentence, "
                                f"not {configuration['description']!r}")
    names = [configuration["name"] for configuration in configurations]
    if len(set(names)) != len(names):
        twice = next(name for name in names if names.count(name) > 1)
        raise CellFileError(f"{path}: two kit configurations are named {twice}")
    return {"kind": kind, "description": description, "function": dict(function), "three_state": dict(three_state),
            "drive": float(drive), "kit": kit,
            "kit_configuration": [dict(configuration) for configuration in configurations]}
