from blotra.layout import nmos, pmos

SITES = 5
DEVICES = {"MN": nmos(0.74, nf=2), "MP": pmos(1.12)}


def draw(cell):
    x = 0.51
    down = cell.place(DEVICES["MN"], x, ["NA", "VSS", "L_LO"], ["NA", "L_HI"])
    up = cell.place(DEVICES["MP"], x, ["VDD", "L_HI"], ["NA"])
    cell.to_rail(down, 1)
    cell.to_rail(up, 0)

    # DIODE
    # NA is held low by its diode-connected NMOS, so L_HI is driven from a gate and never from a rail.
    diode = cell.strap(down, [0], x)
    gate = cell.strap(up, [0], x)
    cell.wire("NA", [(x, down.column_metal(0)[1]), diode, gate])

    # OUTPUTS
    # The L_HI contact lies beyond the end of the NMOS, clear of the L_LO column.
    low_gate = cell.strap(down, [1], down.column(2) + 0.44)
    cell.wire("L_HI", [low_gate, (low_gate[0], 2.31), (up.column(1), 2.31), (up.column(1), up.column_metal(1)[0])])
    cell.wire("L_LO", [(down.column(2), down.column_metal(2)[1]), (down.column(2), 1.85), (1.02, 1.85)])

    cell.pin("L_HI", 1.20, 2.31)
    cell.pin("L_LO", 1.20, 1.85)
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=cell.template.rails.width)
    cell.pin("VDD", cell.width / 2, cell.template.row.height, width=cell.width, height=cell.template.rails.width)
