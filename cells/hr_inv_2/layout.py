from blotra.layout import nmos, pmos

SITES = 5
DEVICES = {"MN": nmos(0.74, nf=2), "MP": pmos(1.12, nf=2)}


def draw(cell):
    x = 0.72
    pull_down = cell.place(DEVICES["MN"], x, ["VSS", "Y", "VSS"], ["A", "A"])
    pull_up = cell.place(DEVICES["MP"], x, ["VDD", "Y", "VDD"], ["A", "A"])
    for strip in (pull_down, pull_up):
        cell.to_rail(strip, 0)
        cell.to_rail(strip, 2)

    # INPUT
    low = cell.strap(pull_down, [0, 1], x)
    high = cell.strap(pull_up, [0, 1], x)
    cell.wire("A", [low, high])

    # OUTPUT
    cell.riser(pull_down, 1, pull_up.column_metal(1)[0])
    cell.pin("A", x, 2.31)
    cell.pin("Y", pull_down.column(1), 2.31)
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=cell.template.rails.width)
    cell.pin("VDD", cell.width / 2, cell.template.row.height, width=cell.width, height=cell.template.rails.width)
