# gate columns g1..g7, left to right: (NMOS, PMOS); three diffusion strips:
# the X inverter, the pass pairs, and the restoring devices with the Y inverter
columns = [
    ("XMN6", "XMP6", "flip"),
    "break",
    ("XMN1", "XMP1"),
    ("XMN2", "XMP2"),
    "break",
    ("XMN5", "XMP5"),
    ("XMN4", "XMP4"),
    ("XMN3", "XMP3", "split"),
    ("XMN7", "XMP7"),
]

# B reaches g4 under the pass pairs' A region; the feedback pMOS takes p over its finger
bridges = [("g3", "g4", "bottom"), ("g6", "g7", "top")]

gates = {
    "g1": (3, "centre", "vertical"),
    "g2": (3, "right", "vertical"),
    "g3": (3, "left", "vertical"),
    "g5": (3, "right"),
    "g6": (3, "right", "vertical"),
    "g7": (3, "right", "vertical"),
}

# regions: d0 rails, d1 X, d2 B, d3 pn and p, d4 A, d5 rails, d6 k, d7 p and pn,
# d8 rails, d9 Y. pn leaves the pass pairs under the straps on row 0 and p over
# them on row 6; the rail regions let both pass on rows 1 to 6.
paths = {
    "VSS": [[("d0", 0), ("d0", "rail")], [("d5", 0), ("d5", "rail")], [("d8", 0), ("d8", "rail")]],
    "VDD": [[("d0", 7), ("d0", "rail")], [("d5", 7), ("d5", "rail")], [("d8", 7), ("d8", "rail")]],
    "X": [[("d1", 1), ("d1", 5)]],
    "Y": [[("d9", 0), ("d9", 7)]],
    "B": [[("d2", 1), ("d2", 5)], [("d2", 1), ("g3", 1), ("g3", 3)]],
    "A": [[("d4", 1), ("d4", 5)], [("g2", 3), ("g2", 5), ("d4", 5)], [("d4", 3), ("g5", 3)]],
    "pn": [[("g1", 3), ("g1", 0), ("d3", 0), ("b2", 0), ("b2", 2), ("g6", 2), ("g6", 5), ("d7", 5)]],
    "p": [[("d3", 6), ("g7", 6), ("g7", 1), ("d7", 1, "pass"), ("d7", 0)]],
}

# room for pn's climbs beside g1 and through the second break, for the gate pads
# beside the straps, and for p's drop beside the Y strap
space = {"d0": 0.085, "d1": 0.135, "b2": (0.22, 0.025), "d3": 0.14, "d4": 0.05, "d7": 0.05, "d9": 0.17}

# the Y strap takes its contacts along its length
pads = {"d0/0": "vertical", "d2/5": "vertical", "d5/0": "vertical", "d7/5": ("horizontal", -0.025)}
pads.update({f"d9/{row}": "vertical" for row in (0, 1, 5, 6, 7)})

pins = {
    "A": (7, 3, 0.025),
    "B": (3, 2, 0.025),
    "X": (2, 5),
    "Y": (11, 0, -0.025),
}
