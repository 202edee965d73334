from blotra.layout import nmos, pmos

SITES = 9
DEVICES = {
    "MN0": nmos(0.74), "MP0": pmos(1.12),
    "MN1": nmos(0.74, nf=4), "MP1": pmos(1.12, nf=4),
}
GATE = 0.16  # gate wires run at the height of the contact, clear of the source columns below


def draw(cell):
    first, second = 0.72, 1.74
    first_down = cell.place(DEVICES["MN0"], first, ["VSS", "N1"], ["A"])
    first_up = cell.place(DEVICES["MP0"], first, ["VDD", "N1"], ["A"])
    second_down = cell.place(DEVICES["MN1"], second, ["VSS", "X", "VSS", "X", "VSS"], ["N1"] * 4)
    second_up = cell.place(DEVICES["MP1"], second, ["VDD", "X", "VDD", "X", "VDD"], ["N1"] * 4)
    for strip in (first_down, first_up):
        cell.to_rail(strip, 0)
    for strip in (second_down, second_up):
        for column in (0, 2, 4):
            cell.to_rail(strip, column)

    # FIRST STAGE
    cell.wire("A", [cell.strap(first_down, [0], first), cell.strap(first_up, [0], first)])
    cell.riser(first_down, 1, first_up.column_metal(1)[0])

    # SECOND STAGE
    low = cell.strap(second_down, [0, 1, 2, 3], second)
    high = cell.strap(second_up, [0, 1, 2, 3], second)
    cell.wire("N1", [(first_down.column(1), low[1]), low], width=GATE)
    cell.wire("N1", [(first_up.column(1), high[1]), high], width=GATE)
    for column in (1, 3):
        cell.riser(second_down, column, second_up.column_metal(column)[0])
    cell.wire("X", [(second_down.column(1), 2.1), (second_down.column(3), 2.1)])

    cell.pin("A", first, 2.1)
    cell.pin("X", 2.76, 2.1)
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=cell.template.rails.width)
    cell.pin("VDD", cell.width / 2, cell.template.row.height, width=cell.width, height=cell.template.rails.width)
