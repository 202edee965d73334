from blotra.layout import nmos, pmos

SITES = 5
DEVICES = {"MN": nmos(0.74, nf=2), "MP": pmos(1.12, nf=2)}


def draw(cell):
    x = 0.72
    down = cell.place(DEVICES["MN"], x, ["VSS", ("NS", False), "Y"], ["B", "A"])
    up = cell.place(DEVICES["MP"], x, ["VDD", ("PS", False), "Y"], ["B", "A"])
    cell.to_rail(down, 0)
    cell.to_rail(up, 0)
    cell.wire("B", [cell.strap(down, [0], x), cell.strap(up, [0], x)])
    cell.riser(down, 2, up.column_metal(2)[0])
    cell.pin("B", x, 2.1)
    cell.pin("Y", down.column(2), 2.1)
