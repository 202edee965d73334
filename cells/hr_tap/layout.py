SITES = 1
DEVICES = {}


def draw(cell):
    t = cell.template
    x = t.row.site_width / 2

    # Contacts stand 0.34 apart, a contact and Cnt.b, clear of the ring contacts under the rails.
    # SUBSTRATE TIES
    cell.ties(x, [0.34, 0.68, 1.02, 1.36, 1.70])
    cell.rect("VSS", x - 0.13, 0, x + 0.13, 1.83)

    # WELL TIES
    cell.ties(x, [2.54, 2.88, 3.22, 3.56, 3.90, 4.24, 4.58])
    cell.rect("VDD", x - 0.13, 2.41, x + 0.13, t.row.height)

    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=t.rails.width)
    cell.pin("VDD", cell.width / 2, t.row.height, width=cell.width, height=t.rails.width)
