SITES = 1
DEVICES = {}


def draw(cell):
    t = cell.template
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=t.rails.width)
    cell.pin("VDD", cell.width / 2, t.row.height, width=cell.width, height=t.rails.width)
