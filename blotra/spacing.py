import argparse
import json
import math
import pathlib
import sys
import tomllib

import klayout.db as db

from blotra import block, characterise, netmap, see

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "hr.limits.toml"
GDS = ROOT / "build" / "gds"
INSTANCE_PROPERTY = 1    # where block/def2gds.py keeps each placement's instance name


class SpacingError(Exception):
    pass


def separation(path=LIMITS):
    """The separation that the specification states, from its pair spacing rows, in um."""
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpacingError(f"{path}: cannot read the specification ({error})") from None
    limits = {row.get("min") for row in rows if row.get("figure", "").startswith("spacing_")}
    if len(limits) != 1 or None in limits:
        raise SpacingError(f"{path}: the spacing rows state {sorted(limits, key=str)}, not one separation")
    return float(limits.pop())


def study_library():
    try:
        return characterise.library_cells()
    except characterise.CharacteriseError as error:
        raise SpacingError(str(error)) from None


def search_corners(cell, path=LIMITS):
    """The corners of the specification's spacing row of a cell, or None where the row names every corner."""
    try:
        rows = tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpacingError(f"{path}: cannot read the specification ({error})") from None
    found = [row for row in rows if row.get("figure") == f"spacing_{cell}.least_um"]
    # A study cell has no row of its own, so its pair search runs at every corner that signoff asks for.
    if not found and cell not in study_library():
        return None
    if len(found) != 1:
        raise SpacingError(f"{path}: {len(found)} rows read spacing_{cell}.least_um, not one")
    corners = found[0].get("corners")
    if corners is not None and (not isinstance(corners, list) or not corners
                                or not all(isinstance(corner, str) for corner in corners)):
        raise SpacingError(f"{path}: the corners of the spacing row of {cell} are {corners!r}, not a list of names")
    return corners


# DIFFUSIONS
KINDS = {"nmos": "n", "pmos": "p"}


def cell_diffusions(name, folder=GDS):
    """{net: {kind: Region}} of a cell's n and p source and drain areas, from the map that the layout library writes, in nm."""
    path = pathlib.Path(folder) / f"{name}.diffusion.json"
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise SpacingError(f"no diffusion map {path}; draw the cell first") from None
    except json.JSONDecodeError as error:
        raise SpacingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or data.get("cell") != name or not isinstance(data.get("nets"), dict):
        raise SpacingError(f"{path}: not the diffusion map of {name}")
    found = {}
    for net, areas in data["nets"].items():
        if not isinstance(areas, list):
            raise SpacingError(f"{path}: the areas of {net} are not a list")
        regions = {kind: db.Region() for kind in KINDS.values()}
        for area in areas:
            try:
                device, x0, y0, x1, y1 = area
                regions[KINDS[device]].insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
            except (TypeError, ValueError, KeyError):
                raise SpacingError(f"{path}: garbled area {area!r} of {net}") from None
        found[net.upper()] = regions
    return found


def merged(diffusions):
    """{net: Region} of both kinds together."""
    found = {}
    for net, regions in diffusions.items():
        found[net] = db.Region()
        for region in regions.values():
            found[net] += region
    return found


def layout_diffusions(name, netlist, folder=GDS):
    """{NET: {kind: Region}} of a cell's source and drain areas as drawn in its GDS, each net named as in the netlist.

    The map that the layout library writes gives each area's box, and a keeper device's area is narrower than its
    box beside the gate, so a pair inside a cell is measured on the GDS itself."""
    try:
        found = netmap.diffusions(pathlib.Path(folder) / f"{name}.gds", name, netlist)
    except netmap.NetmapError as error:
        raise SpacingError(str(error)) from None
    return {net.upper(): regions for net, regions in found.items()}


def placements(gds):
    """{instance: (cell, Trans)} of the top cell of a block GDS, by the instance names that def2gds stores."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise SpacingError(f"no block layout {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpacingError(f"{gds}: cannot read the layout ({error})") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SpacingError(f"{gds}: database unit {layout.dbu}, expected 0.001")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SpacingError(f"{gds}: {len(tops)} top cells, not one")
    found = {}
    for instance in tops[0].each_inst():
        name = instance.property(INSTANCE_PROPERTY)
        if name is not None:
            found[str(name)] = (instance.cell.name, instance.trans)
    return found


def net_diffusions(design, placed, folder=GDS):
    """{block net: {kind: Region}} of the source and drain areas that each net of the block owns, in block nm."""
    maps, found = {}, {}
    for net, connections in design.nets.items():
        regions = {kind: db.Region() for kind in KINDS.values()}
        for instance, pin in connections:
            if instance not in placed:
                raise SpacingError(f"no placement of {instance}, which {net} reaches, in the block layout")
            cell, trans = placed[instance]
            if cell not in maps:
                maps[cell] = cell_diffusions(cell, folder)
            for kind, region in maps[cell].get(pin.upper(), {}).items():
                regions[kind] += region.transformed(trans)
        found[net] = regions
    return found


# DISTANCE
def least_distance(diffusions, first, second):
    """The least edge-to-edge distance in um between the diffusions of two nets; zero where they touch."""
    for net in (first, second):
        if net not in diffusions:
            raise SpacingError(f"no net {net}")
        if diffusions[net].is_empty():
            raise SpacingError(f"net {net} owns no diffusion")
    return distance(diffusions[first], diffusions[second])


def distance(first, second):
    """The least edge-to-edge distance in um between two regions; zero where they touch or overlap."""
    if not first.interacting(second).is_empty():
        return 0.0
    least = min(segment_distance(one, two) for one in first.edges() for two in second.edges())
    return least / 1000


def point_distance(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    share = 0 if length == 0 else max(0, min(1, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return math.hypot(point.x - edge.p1.x - share * dx, point.y - edge.p1.y - share * dy)


def segment_distance(one, two):
    """The distance between two edges that do not cross, the least of their ends' distances to the other edge."""
    return min(point_distance(one.p1, two), point_distance(one.p2, two),
               point_distance(two.p1, one), point_distance(two.p2, one))


# LANES
# The merge and three-state stages of the block and the two inputs of each, whose drivers must keep the separation.
STAGES = {"hr_cel2_1": ("A", "B"), "hr_cel2k_1": ("A", "B"), "hr_einvn_2": ("A", "TE_B")}


def lane_pairs(design):
    """(stage instance, net, net) for each stage of the block: the nets of its two inputs."""
    pairs = []
    for instance, master in sorted(design.components.items()):
        if master not in STAGES:
            continue
        nets = []
        for pin in STAGES[master]:
            found = [net for net, connections in design.nets.items() if (instance, pin) in connections]
            if len(found) != 1:
                raise SpacingError(f"{design.path}: pin {pin} of {instance} is on {len(found)} nets, not one")
            nets.append(found[0])
        pairs.append((instance, *nets))
    if not pairs:
        raise SpacingError(f"{design.path}: no merge or three-state stage ({', '.join(STAGES)})")
    return pairs


def lanes(def_path, gds, folder=GDS):
    design = block.read_def(def_path)
    diffusions = merged(net_diffusions(design, placements(gds), folder))
    return [(stage, first, second, least_distance(diffusions, first, second))
            for stage, first, second in lane_pairs(design)]


# PAIRS
def read_pairs(path):
    """The pair list that blotra.see records, each pair with its two groups, their levels and the rule's verdict."""
    path = pathlib.Path(path)
    try:
        pairs = json.loads(path.read_text())
    except OSError:
        raise SpacingError(f"no pair list {path}; the pair search writes it") from None
    except json.JSONDecodeError as error:
        raise SpacingError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(pairs, list):
        raise SpacingError(f"{path}: not a pair list")
    for number, pair in enumerate(pairs, 1):
        try:
            ok = isinstance(pair["state"], str) and isinstance(pair["co_sensitized"], bool) and all(
                isinstance(pair[side]["members"], list) and pair[side]["members"] and pair[side]["level"] in (0, 1)
                for side in ("first", "second"))
        except (KeyError, TypeError):
            ok = False
        if not ok:
            raise SpacingError(f"{path}: pair {number} is garbled")
    return pairs


def kind(side):
    """The diffusion that a strike on a group at this level needs: n pulls a 1 down, p pulls a 0 up."""
    return "n" if side["level"] else "p"


def side_region(side, lookup):
    region = db.Region()
    for member in side["members"]:
        region += lookup(member.upper(), kind(side))
    return region


def pair_distance(pair, lookup, where):
    regions = []
    for side in ("first", "second"):
        region = side_region(pair[side], lookup)
        if region.is_empty():
            raise SpacingError(f"{where}: the group {' '.join(pair[side]['members'])} owns no {kind(pair[side])} diffusion")
        regions.append(region)
    return distance(*regions)


def cell_lookup(diffusions):
    return lambda net, wanted: diffusions.get(net, {}).get(wanted, db.Region())


def lane_lookup(design, placed, nets, instance, folder):
    """The diffusions of one merge instance in block nm: a port by its block net, with the drivers on it, an inner
    net by the cell's own areas."""
    master, trans = placed[instance]
    pins = {pin.upper(): net for net, connections in design.nets.items() for name, pin in connections if name == instance}
    inner = cell_diffusions(master, folder)

    def lookup(net, wanted):
        if net in pins:
            return nets[pins[net]][wanted]
        return inner.get(net, {}).get(wanted, db.Region()).transformed(trans)
    return lookup


PLACEMENT = "a driver of an input, set by placement"


def pair_distances(cell, inputs, pairs, diffusions, folder=GDS, def_path=None, gds=None):
    """[(pair, um, where)] of each co-sensitized pair: in the cell's layout, whose diffusions are given, or, where a
    group holds one of the cell's inputs, least over every lane of the block that uses the cell. Such a pair of a study
    cell, which no lane uses, has no distance, None."""
    def_path = def_path or block.OUT / "6_final.def"
    gds = gds or block.OUT / "6_final.gds"
    design = block.read_def(def_path)
    placed = placements(gds)
    lanes = sorted(instance for instance, master in design.components.items() if master == cell)
    # A study cell stands in no lane, and the placement of its drivers will set the distance of a pair with an input.
    if not lanes and cell in study_library():
        raise SpacingError(f"{def_path}: no lane of the block uses {cell}")
    for instance in lanes:
        if instance not in placed:
            raise SpacingError(f"{gds}: no placement of {instance}")
    nets = None
    found = []
    for pair in pairs:
        if not pair["co_sensitized"]:
            continue
        members = {member.upper() for side in ("first", "second") for member in pair[side]["members"]}
        if members & {name.upper() for name in inputs}:
            if not lanes:
                found.append((pair, None, PLACEMENT))
                continue
            if nets is None:
                nets = net_diffusions(design, placed, folder)
            measured = [(pair_distance(pair, lane_lookup(design, placed, nets, instance, folder), instance), instance)
                        for instance in lanes]
            least, instance = min(measured)
            found.append((pair, least, f"{instance} of the block"))
        else:
            found.append((pair, pair_distance(pair, cell_lookup(diffusions), cell), f"{cell}'s layout"))
    return found


def pair_text(pair):
    text = f"{' '.join(pair['first']['members'])} and {' '.join(pair['second']['members'])} at {pair['state']}"
    return text + f", {pair['time']} strike" if pair.get("time") else text


def lanes_main(arguments):
    limit = separation()
    found = lanes(arguments.def_path, arguments.gds, arguments.layouts)
    close = [item for item in found if item[3] < limit]
    for stage, first, second, apart in found:
        verdict = "below" if apart < limit else "at least"
        print(f"{stage}: drivers of {first} and {second} {apart:.3f} um apart, {verdict} {limit:g} um")
    if close:
        raise SpacingError(f"{len(close)} of {len(found)} stages have drivers closer than {limit:g} um")


def print_least_charge(cell, results):
    lowest = see.least(results)
    if lowest is None:
        print(f"{cell.name}: every sensitive group withstands {see.HIGHEST_FC:g} fC, so no least charge", file=sys.stderr)
    else:
        print(f"{cell.name}: least {see.least_text(lowest)}, {see.where(cell, lowest)}", file=sys.stderr)
        print(f"least_fC = {lowest.charge_fc:.4f}")


def bench_main(arguments):
    """The spacing bench of one cell: the pair search at signoff's corner, or a recorded pair list, and the distances."""
    try:
        cell = characterise.describe(arguments.cell)
    except characterise.CharacteriseError as error:
        raise SpacingError(str(error)) from None
    limit = separation()
    if arguments.pairs:
        netlist = arguments.netlist
    else:
        header, netlist, folder, vdd = see.signoff_environment()
        for suffix in (".json", ".pairs.json", ".spacing.json"):
            see.remove_record(folder / f"{cell.name}{suffix}")
        corners = search_corners(cell.name)
        corner = see.environment_value("SIGNOFF_CORNER")
        if corners is not None and corner not in corners:
            # The single-group study alone serves the rows of other corners, since the pair search is the costly part.
            circuits = see.read_circuits([netlist])
            results = see.shared_study(cell, circuits, header, [netlist], vdd, folder)
            print_least_charge(cell, results)
            see.record(cell, results, folder / f"{cell.name}.json")
            print(f"{cell.name}: no pair search at {corner}, since the spacing row names {', '.join(corners)}",
                  file=sys.stderr)
            return
    # The layout and the block are read before the search, so that a missing one fails at once.
    diffusions = layout_diffusions(cell.name, netlist, arguments.layouts)
    block.read_def(arguments.def_path)
    placements(arguments.gds)
    if arguments.pairs:
        pairs = read_pairs(arguments.pairs)
    else:
        circuits = see.read_circuits([netlist])
        results = see.shared_study(cell, circuits, header, [netlist], vdd, folder)
        found = see.pair_study(cell, circuits, header, [netlist], vdd, folder / cell.name, results)
        print_least_charge(cell, results)
        see.record(cell, results, folder / f"{cell.name}.json")
        see.record_pairs(cell, found, folder / f"{cell.name}.pairs.json")
        pairs = read_pairs(folder / f"{cell.name}.pairs.json")
    measured = pair_distances(cell.name, cell.inputs, pairs, diffusions, arguments.layouts, arguments.def_path,
                              arguments.gds)
    if not arguments.pairs:
        rows = [{**pair, "distance_um": apart, "where": where} for pair, apart, where in measured]
        see.write_json(folder / f"{cell.name}.spacing.json", rows)
    for pair, apart, where in measured:
        if apart is None:
            print(f"{cell.name}: {pair_text(pair)}, {where}", file=sys.stderr)
            continue
        verdict = "below" if apart < limit else "at least"
        print(f"{cell.name}: {pair_text(pair)}, {apart:.3f} um apart in {where}, {verdict} {limit:g} um", file=sys.stderr)
    print(f"pairs = {len(measured)}")
    distances = [apart for _, apart, _ in measured if apart is not None]
    if distances:
        print(f"least_um = {min(distances):.4f}")
    elif measured:
        print(f"{cell.name}: each co-sensitized pair holds an input, set by placement, so no least distance",
              file=sys.stderr)
    else:
        print(f"{cell.name}: no co-sensitized pair, so no least distance", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m blotra.spacing",
                                     description="Distance between the input drivers of each merge and three-state stage of the routed "
                                                 "block, or, for one cell, between the groups of each co-sensitized pair.")
    parser.add_argument("cell", nargs="?", help="the cell whose pairs are measured, as signoff's spacing bench")
    parser.add_argument("--pairs", help="a pair list that blotra.see recorded, in place of the pair search")
    parser.add_argument("--def", dest="def_path", default=str(block.OUT / "6_final.def"))
    parser.add_argument("--gds", default=str(block.OUT / "6_final.gds"))
    parser.add_argument("--layouts", default=str(GDS), help="the folder of the cells' GDS and diffusion maps")
    parser.add_argument("--netlist", help="with --pairs, the extracted netlist of the cell, which names its nets")
    arguments = parser.parse_args(argv)
    try:
        if arguments.pairs and not (arguments.cell and arguments.netlist):
            raise SpacingError("a pair list needs its cell and the cell's extracted netlist")
        if arguments.cell:
            bench_main(arguments)
        else:
            lanes_main(arguments)
    except (SpacingError, block.BlockError, see.SeeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
