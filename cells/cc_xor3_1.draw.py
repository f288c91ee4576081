# gate columns g1..g8, left to right: (NMOS, PMOS); three strips: the inverter with
# the restoring devices, the pass pairs, and the feedback pair sharing columns with
# the sum stage (XMN3 beside XMP6 on pn, XMN6 beside XMP3 on p), so none is split
columns = [
    ("XMN8", "XMP8"),
    ("XMN5", "XMP5"),
    ("XMN4", "XMP4"),
    "break",
    ("XMN1", "XMP1"),
    ("XMN2", "XMP2"),
    "break",
    ("XMN3", "XMP6"),
    ("XMN7", "XMP7"),
    ("XMN6", "XMP3"),
]

# A reaches the restoring strip by poly below the NMOS fingers
bridges = [("g3", "g4", "bottom")]

gates = {
    "g1": (3, "centre", "vertical"),
    "g2": (3, "centre"),
    "g4": (3, "right", "vertical"),
    "g5": (3, "left", "vertical"),
    "g6": (3, "centre"),
    "g7": (3, "right"),
    "g8": (5, "right", "vertical"),
}

# regions: d0 X, d1 rails, d2 k, d3 p and pn, d4 B, d5 pn and p, d6 A, d7 VSS and C,
# d8 p and sn, d9 sn and pn, d10 C and VDD. sn crosses the pass pairs on row 7 and
# drops to the inverter's gate at d2; pn leaves them on row 0, p on row 6.
paths = {
    "VSS": [[("d1", 0), ("d1", "rail")], [("d7", 0), ("d7", "rail")]],
    "VDD": [[("d1", 7), ("d1", "rail")], [("d10", 7), ("d10", "rail")]],
    "X": [[("d0", 1), ("d0", 5), ("t1", 5)]],
    "A": [[("d6", 1), ("d6", 5)], [("g4", 3), ("g4", 5), ("d6", 5)]],
    "B": [[("d4", 1), ("d4", 5)], [("d4", 1), ("g5", 1), ("g5", 3)], [("d4", 3), ("g2", 3)]],
    "pn": [[("d3", 5), ("d3", 6)],
           [("d3", 0), ("d5", 0), ("b2", 0), ("b2", 3), ("g6", 3), ("d8", 3), ("d8", 4), ("d9", 4), ("d9", 5)]],
    "p": [[("d3", 1), ("t5", 1)], [("t5", 6), ("d5", 6), ("g8", 6), ("g8", 5)], [("d8", 0), ("d8", 1)]],
    "sn": [[("g1", 3), ("g1", 4), ("d2", 4), ("d2", 7), ("d8", 7), ("t13", 7)], [("t13", 0), ("d9", 0), ("d9", 1)]],
    "C": [[("b2", 5), ("d7", 5), ("t11", 5)], [("t11", 2), ("d10", 2), ("d10", 0)], [("g7", 2), ("g7", 3)]],
}

# Metal2 makes the crossings: pn and p around B's row 3 wire beside the restoring
# strip, C from its PMOS contact to its wire on row 2, and p and sn down to their
# NMOS contacts in the sum stage. Landings beside a used row move 25 nm off it.
jumpers = {
    "pn": [(("d3", 0, -0.025), ("d3", 6, -0.025))],
    "p": [(("t5", 1, 0.025), ("t5", 6, -0.025)), (("d8", 0, -0.025), ("d8", 6, -0.025))],
    "sn": [(("t13", 0, -0.025), ("t13", 7, 0.025))],
    "C": [(("t11", 2, -0.025), ("t11", 5, -0.025))],
}

# room for the two jumper pairs to sit on tracks, for pn's climb in the second
# break and for the gate pads of the pass pairs
space = {"d0": 0.11, "d1": 0.12, "d2": 0.1, "b1": 0.425, "d4": 0.05, "d5": 0.14, "d6": 0.05, "b2": (0.22, 0.025), "d7": 0.355, "d8": 0.1, "d9": 0.05}

pads = {"d9/5": ("horizontal", -0.025)}
pads.update({key: "vertical" for key in ("d3/5", "d7/0", "d8/0", "d10/0", "d10/1")})

pins = {
    "X": (1, 5, 0.025),
    "A": (7, 5, -0.025),
    "B": (6, 1, 0.025),
    "C": (14, 2),
}
