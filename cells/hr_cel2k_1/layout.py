from blotra.layout import nmos, pmos

SITES = 10
DEVICES = {
    "MN01": nmos(0.74, nf=2), "MN2": nmos(0.74), "MN3": nmos(0.15, l=0.18),
    "MP01": pmos(1.12, nf=2), "MP2": pmos(1.12), "MP3": pmos(0.5),
}


def draw(cell):
    stack, output, keeper = 0.51, 2.13, 3.39
    stack_down = cell.place(DEVICES["MN01"], stack, ["VSS", ("NS", False), "XB"], ["B", "A"])
    stack_up = cell.place(DEVICES["MP01"], stack, ["VDD", ("PS", False), "XB"], ["B", "A"])
    output_down = cell.place(DEVICES["MN2"], output, ["VSS", "X"], ["XB"])
    output_up = cell.place(DEVICES["MP2"], output, ["VDD", "X"], ["XB"])
    keeper_down = cell.place(DEVICES["MN3"], keeper, ["XB", "VSS"], ["X"])
    keeper_up = cell.place(DEVICES["MP3"], keeper, ["XB", "VDD"], ["X"])
    for strip in (stack_down, stack_up, output_down, output_up):
        cell.to_rail(strip, 0)
    cell.to_rail(keeper_down, 1)
    cell.to_rail(keeper_up, 1)

    # INPUTS
    # Each gate contact sits where its strap keeps Gat.b to the next one, on the pin tracks 0.72 and 1.20.
    cell.wire("B", [cell.strap(stack_down, [0], 0.72), cell.strap(stack_up, [0], 0.72)])
    cell.wire("A", [cell.strap(stack_down, [1], 1.20), cell.strap(stack_up, [1], 1.20)])

    # MERGE NODE
    # XB rises 0.15 right of its column, clear of the A wire, and takes the output gates on their straps.
    merge, width = 1.68, cell.template.metal1.width
    cell.rect("XB", merge - width / 2, stack_down.column_metal(2)[1] - width,
              merge + width / 2, stack_up.column_metal(2)[0] + width)
    cell.strap(output_down, [0], merge)
    cell.strap(output_up, [0], merge)

    # OUTPUT
    cell.riser(output_down, 1, output_up.column_metal(1)[0])

    # KEEPER
    # XB and X must cross between the output stage and the keeper, so the output gate straps run on in poly
    # under the X riser to reach the keeper drains. Their far contacts keep M1.b to the riser and Gat.b to the
    # keeper gates.
    far = 3.08
    for strip, keep in ((output_down, keeper_down), (output_up, keeper_up)):
        contact = cell.strap(strip, [0], far)
        middle = sum(keep.column_metal(0)) / 2
        cell.wire("XB", [(keeper, middle), (keeper, contact[1]), contact])
    # The X straps stand 0.47 right of the XB riser, which keeps M1.b to its contacts. The keeper gates stand
    # left of that point, so the straps run on in poly to it.
    gate = keeper + 0.47
    cell.wire("X", [cell.strap(keeper_down, [0], gate), cell.strap(keeper_up, [0], gate)])
    cell.wire("X", [(output_down.column(1), 2.31), (gate, 2.31)])

    cell.pin("A", 1.20, 2.31)
    cell.pin("B", 0.72, 2.31)
    cell.pin("X", output_down.column(1), 2.31)
    cell.probe("XB", merge, 2.31)
    cell.probe("X", output_down.column(1), 1.89)
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=cell.template.rails.width)
    cell.pin("VDD", cell.width / 2, cell.template.row.height, width=cell.width, height=cell.template.rails.width)
