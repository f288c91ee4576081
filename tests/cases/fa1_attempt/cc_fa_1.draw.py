# partial drawing of cc_fa_1 against cells/cc_fa_1.spice, 20 sites before any routing room.
# The generator refuses it: "track: jumper of pn ends at x 7.590 um, 0.390 um off the
# Metal2 tracks". Past the track errors, b3 still carries the pn rise (row 0 to 2), the
# p drop (row 6 to 4) and the cn rise (row 5 to 7) on one x beside A on row 3, which
# shorts p to cn and B, and sn and CI still share b1.

columns = [
    ("XMN8", "XMP8"),
    "break",
    ("XMN3", "XMP6"),
    ("XMN7", "XMP7"),
    ("XMN6", "XMP3"),
    "break",
    ("XMN12", "XMP12"),
    ("XMN11", "XMP11"),
    ("XMN9", "XMP9"),
    ("XMN10", "XMP10"),
    "break",
    ("XMN2", "XMP2"),
    ("XMN1", "XMP1"),
    "break",
    ("XMN4", "XMP4"),
    ("XMN5", "XMP5"),
    ("XMN13", "XMP13"),
]

bridges = [("g4", "g5", "bottom"), ("g8", "g9", "top"), ("g10", "g11", "bottom")]

gates = {
    "g1": (3, "centre", "vertical"),
    "g2": (3, "left"),
    "g3": (3, "centre"),
    "g4": (4, "right"),
    "g6": (3, "centre"),
    "g7": (3, "centre"),
    "g9": (3, "centre"),
    "g10": (3, "centre"),
    "g12": (3, "centre"),
    "g13": (3, "centre"),
}

# lanes through the carry strip: pn on row 2, CI and A on row 3, p on row 4, cn on row 5
paths = {
    "VSS": [[("d1", 0), ("d1", "rail")], [("d2", 0), ("d2", "rail")], [("d6", 0), ("d6", "rail")],
            [("d10", 0), ("d10", "rail")], [("d16", 0), ("d16", "rail")]],
    "VDD": [[("d1", 7), ("d1", "rail")], [("d5", 7), ("d5", "rail")], [("d9", 7), ("d9", "rail")],
            [("d16", 7), ("d16", "rail")]],
    "S": [[("d0", 1), ("d0", 5), ("t1", 5)]],
    "sn": [[("g1", 3), ("g1", 4), ("b1", 4), ("b1", 7), ("d3", 7), ("t5", 7)], [("t5", 0), ("d4", 0), ("d4", 1)]],
    "CI": [[("d2", 5), ("b1", 5), ("b1", 2), ("g3", 2), ("g3", 3), ("g6", 3)], [("d5", 1), ("d5", 3)]],
    "pn": [[("g2", 3), ("g2", 6), ("t7", 6)], [("t7", 2), ("b3", 2), ("b3", 0), ("d14", 0)], [("d14", 5), ("d14", 6)]],
    "p": [[("d3", 0), ("t4", 0)], [("t4", 4), ("b3", 4), ("b3", 6), ("d12", 6), ("t14", 6)], [("d14", 1), ("t14", 1)]],
    "y": [[("d6", 7), ("d8", 7), ("d8", 6), ("d10", 6)]],
    "cn": [[("t8", 5), ("d7", 5), ("b3", 5), ("b3", 7), ("d15", 7), ("d15", 4), ("g13", 4), ("g13", 3)],
           [("d8", 1), ("t8", 1)]],
    "A": [[("d11", 1), ("d11", 5)], [("g10", 3), ("g10", 5), ("d11", 5)], [("d11", 3), ("g7", 3)]],
    "B": [[("d13", 1), ("d13", 5)], [("d13", 1), ("g9", 1), ("g9", 3)], [("d13", 3), ("g12", 3)]],
    "CO": [[("d17", 1), ("d17", 5), ("t19", 5)]],
}

jumpers = {
    "sn": [(("t5", 0, -0.025), ("t5", 7, 0.025))],
    "pn": [(("t7", 6, -0.025), ("t7", 2, -0.025)), (("d14", 0, -0.025), ("d14", 6, -0.025))],
    "p": [(("t4", 0, -0.025), ("t4", 4, 0.025)), (("t14", 1, 0.025), ("t14", 6, -0.025))],
    "cn": [(("t8", 1, -0.025), ("t8", 5, 0.025))],
}

space = {"b1": 0.13, "d6": 0.06}

pins = {
    "S": (1, 5, 0.025),
    "CO": (19, 5, 0.025),
    "A": (12, 3),
    "B": (15, 3),
    "CI": (3, 2),
}
