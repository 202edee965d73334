from blotra.layout import nmos, pmos

SITES = 8
DEVICES = {
    "MN0": nmos(0.42), "MN1234": nmos(0.74, nf=4),
    "MP0": pmos(0.64), "MP1234": pmos(1.12, nf=4),
}


def draw(cell):
    # The inverter stands 0.54 left of the stacks rather than one column pitch of 0.51, so that its gate keeps Gat.d
    # 0.07 clear of the wider stack Activ that its own narrower source column abuts.
    stack = 1.05
    enable = stack - 0.54
    enable_down = cell.place(DEVICES["MN0"], enable, ["TE", ("VSS", False)], ["TE_B"])
    enable_up = cell.place(DEVICES["MP0"], enable, ["TE", ("VDD", False)], ["TE_B"])
    stack_down = cell.place(DEVICES["MN1234"], stack, ["VSS", ("NA1", False), "Z", ("NA2", False), "VSS"],
                            ["TE", "A", "A", "TE"])
    stack_up = cell.place(DEVICES["MP1234"], stack, ["VDD", ("PA1", False), "Z", ("PA2", False), "VDD"],
                          ["TE_B", "A", "A", "TE_B"])
    for strip in (stack_down, stack_up):
        cell.to_rail(strip, 0)
        cell.to_rail(strip, 4)

    # TE and TE_B each cross A and Z on one Metal2 jumper, because their outer gates close around them. Both
    # jumpers run below the pins, so that every pin can leave upward on its Metal2 track. TE_B's runs at 1.855, which
    # keeps its right cut 0.225 from the TE cut below, past MAGIC_VIA_MERGE, and M2.b to a via pad on a pin.
    # The contacts of the inverter gate, the first TE finger and A stand 0.48 apart, the least that keeps Gat.b
    # between their straps and M1.b between their pads.
    rules = cell.template.metal2
    pad = rules.via + 2 * rules.metal1_enclosure
    gate, near, data, far = stack - 0.31, stack + 0.17, stack + 0.65, stack_down.gate(3)
    te_b_level = 1.855

    # TE_B
    # One PMOS strap takes the inverter gate and the first TE_B finger.
    low = cell.strap(enable_down, [0], gate)
    high = cell.strap(stack_up, [0], gate)
    cell.wire("TE_B", [low, high])
    end = cell.strap(stack_up, [3], far)
    cell.wire("TE_B", [end, (far, te_b_level)], width=pad)
    cell.wire("TE_B", [cell.via("TE_B", gate, te_b_level, along="x"), cell.via("TE_B", far, te_b_level, along="x")],
              metal=2)

    # TE
    # The inverter's drains join on the first track, clear of the TE_B pin's track. Each reaches it on a stub as
    # tall as its via pad, which leaves no M1.b notch between them.
    track = 0.24
    drains = []
    for strip in (enable_down, enable_up):
        y = sum(strip.column_metal(0)) / 2
        cell.wire("TE", [(strip.column(0), y), (track, y)], width=rules.via + 2 * rules.endcap)
        drains.append(cell.via("TE", track, y))
    cell.wire("TE", drains, metal=2)
    first = cell.strap(stack_down, [0], near)
    last = cell.strap(stack_down, [3], far)
    cell.wire("TE", [(track, first[1]), cell.via("TE", *first, along="x"), cell.via("TE", *last, along="x")],
              metal=2)
    # The lone via pads run on to reach the 0.09 um2 of M1.d, the first up into the band and the last to the right.
    cell.wire("TE", [first, (near, first[1] + 0.34)], width=pad)
    cell.wire("TE", [last, (far + 0.29, last[1])], width=pad)

    # INPUT
    cell.wire("A", [cell.strap(stack_down, [1, 2], data), cell.strap(stack_up, [1, 2], data)])

    # OUTPUT
    # Z rises on the right 0.19 of its column, clear of the A wire.
    output, width = stack_down.column(2), cell.template.metal1.width
    cell.rect("Z", output - 0.06, stack_down.column_metal(2)[1] - width,
              output + width / 2, stack_up.column_metal(2)[0] + width)

    # PINS
    # Each pin sits on the Metal2 track nearest its wire, on a tab of its own width.
    for net, x in (("TE_B", 0.72), ("A", 1.68), ("Z", 2.16)):
        cell.rect(net, x - width / 2, 2.31 - width / 2, x + width / 2, 2.31 + width / 2)
        cell.pin(net, x, 2.31)
    cell.probe("TE", enable_down.column(0), drains[0][1])
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=cell.template.rails.width)
    cell.pin("VDD", cell.width / 2, cell.template.row.height, width=cell.width, height=cell.template.rails.width)


# ENABLE DEVICES NEXT TO Z
# The study cell hr_einvn_2_enable_next draws the same devices in the first order, with the enable devices next
# to Z, in nine sites. Its enable inverter stands apart from the stacks, and A and TE each cross on a Metal2 jumper.
ENABLE_NEXT_SITES = 9


def draw_enable_next(cell):
    enable, stack = 0.69, 1.71
    enable_down = cell.place(DEVICES["MN0"], enable, ["VSS", "TE"], ["TE_B"])
    enable_up = cell.place(DEVICES["MP0"], enable, ["VDD", "TE"], ["TE_B"])
    stack_down = cell.place(DEVICES["MN1234"], stack, ["VSS", ("NA1", False), "Z", ("NA2", False), "VSS"],
                            ["A", "TE", "TE", "A"])
    stack_up = cell.place(DEVICES["MP1234"], stack, ["VDD", ("PA1", False), "Z", ("PA2", False), "VDD"],
                          ["A", "TE_B", "TE_B", "A"])
    for strip in (enable_down, enable_up):
        cell.to_rail(strip, 0)
    for strip in (stack_down, stack_up):
        cell.to_rail(strip, 0)
        cell.to_rail(strip, 4)

    # A and TE each cross the other wiring on one Metal2 jumper, because Metal1 alone cannot join them. The A
    # gates at the two ends of each strip close around Z, and the TE column of the enable inverter stands
    # between its gates and the stacks.
    rules = cell.template.metal2
    # The two wires across the band run 0.49 apart and off the tracks, since two wires on neighbouring tracks
    # would leave only 0.16 between them.
    te_level, te_b_level = 1.855, 2.345

    # ENABLE INVERTER
    gate = 0.72
    cell.wire("TE_B", [cell.strap(enable_down, [0], gate), cell.strap(enable_up, [0], gate)])
    enable_gates = cell.strap(stack_up, [1, 2], 2.36)
    cell.wire("TE_B", [(gate, te_b_level), (enable_gates[0], te_b_level), enable_gates])

    # TE
    drain = enable_down.column(1)
    te_gates = cell.strap(stack_down, [1, 2], 2.36)
    cell.wire("TE", [(drain, enable_down.column_metal(1)[1]), (drain, te_level), (te_gates[0], te_level), te_gates])
    low = cell.via("TE", drain, 1.80)
    high = cell.via("TE", drain, sum(enable_up.column_metal(1)) / 2)
    cell.wire("TE", [low, high], metal=2)

    # INPUT
    # The left A gates reach the right ones over a Metal2 jumper along the NMOS strap row, under the band that
    # the pins use. The lone via pads of the left gates run on 0.29 um to the right, which gives each the
    # 0.09 um2 of M1.d.
    left, right = 1.68, 3.60
    ends = []
    for strip in (stack_down, stack_up):
        x, y = cell.strap(strip, [0], left)
        ends.append(cell.via("A", x, y, along="x"))
        cell.wire("A", [(x, y), (x + 0.29, y)], width=rules.via + 2 * rules.metal1_enclosure)
    far = cell.strap(stack_down, [3], right)
    cell.wire("A", [far, cell.strap(stack_up, [3], right)])
    cell.wire("A", [ends[1], ends[0], cell.via("A", *far, along="x")], metal=2)

    # OUTPUT
    # Z rises 0.07 right of its column, clear of the inner gate contacts. Its tab to the pin track 3.12 is long
    # enough for a via along x.
    output, width = 2.80, cell.template.metal1.width
    cell.rect("Z", output - width / 2, stack_down.column_metal(2)[1] - width,
              output + width / 2, stack_up.column_metal(2)[0] + width)
    cell.rect("Z", output, 2.31 - width / 2, 3.12 + rules.via / 2 + rules.endcap, 2.31 + width / 2)

    cell.pin("A", right, 2.31)
    cell.pin("TE_B", gate, 2.31)
    cell.pin("Z", 3.12, 2.31)
    cell.probe("TE", left, te_level)
    cell.pin("VSS", cell.width / 2, 0, width=cell.width, height=cell.template.rails.width)
    cell.pin("VDD", cell.width / 2, cell.template.row.height, width=cell.width, height=cell.template.rails.width)
