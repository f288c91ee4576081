# gate columns g1..g8, left to right: (NMOS, PMOS); two strips, the AOI21's S side
# and the NOR2 and NAND2 devices with the CO inverter. The order is entry 22 of
# `python -m chord_carry.orders cc_ha_1` (one break), whose only crossing is nand
# with nor; the paths and jumpers below are drawn by hand.
columns = [
    ("XMN5", "XMP5"),
    ("XMN4", "XMP4"),
    ("XMN3", "XMP3"),
    "break",
    ("XMN6", "XMP1"),
    ("XMN7", "XMP2"),
    ("XMN2", "XMP7"),
    ("XMN1", "XMP6"),
    ("XMN8", "XMP8"),
]

# A joins g3 and g4 across the break below the fingers, B joins g5 and g6 above them
bridges = [("g3", "g4", "bottom"), ("g5", "g6", "top")]

gates = {
    "g1": (3, "right", "vertical"),
    "g2": (3, "centre"),
    "g4": (3, "centre"),
    "g6": (4, "centre"),
    "g7": (3, "left"),
    "g8": (3, "left", "vertical"),
}

# regions: d0 S, d1 VSS and t, d2 k and VDD, d3 S and t, d4 nand and nor, d5 m and q,
# d6 rails, d7 nor and nand, d8 rails, d9 CO. nor runs on row 2 under the A and B
# gate contacts, nand on row 0 and row 5, and A on row 3 between them.
paths = {
    "VSS": [[("d1", 0), ("d1", "rail")], [("d6", 0), ("d6", "rail")], [("d8", 0), ("d8", "rail")]],
    "VDD": [[("d2", 7), ("d2", "rail")], [("d6", 7), ("d6", "rail")], [("d8", 7), ("d8", "rail")]],
    "S": [[("d0", 0), ("d0", 6)], [("d0", 1, "pass"), ("d3", 1, "pass"), ("d3", 0)]],
    "t": [[("d1", 6), ("d3", 6)]],
    "CO": [[("d9", 0), ("d9", 5)]],
    "nor": [[("g1", 3), ("g1", 2), ("d6", 2), ("d6", 1), ("d7", 1, "pass"), ("d7", 0)],
            [("d4", 7), ("d4", 6), ("t5", 6)]],
    "nand": [[("d4", 0), ("t6", 0)], [("t6", 5), ("d7", 5), ("d7", 6), ("g8", 6), ("g8", 3)]],
    "A": [[("g4", 3), ("g7", 3)]],
    "B": [[("g2", 3), ("d2", 3), ("d2", 4), ("g6", 4)]],
}

# Metal2 makes the nand and nor crossing: nor climbs from its row 2 wire to its PMOS
# drain at d4, and nand from its NMOS drain at d4 over the A, B and nor wires.
jumpers = {
    "nor": [(("t5", 2, -0.025), ("t5", 6))],
    "nand": [(("t6", 0), ("t6", 5, 0.025))],
}

# d1 keeps the jogged nor gate pad off g2's pad (Gat.b), d5 keeps the nand landing
# on track 6 off the VSS contact at d6, and d7 keeps g6's pad off g7's pad
space = {"d1": 0.06, "d5": 0.16, "d7": 0.06}

# upright pads at d4 avoid notches against the nor landing, and at d9 they keep the
# CO strap clear of nand's drop to its gate
pads = {key: "vertical" for key in ("d4/6", "d4/7", "d9/1", "d9/5")}

pins = {
    "S": (1, 5, -0.025),
    "B": (3, 4),
    "A": (8, 3, -0.025),
    "CO": (10, 1, 0.025),
}
