columns = [
    ("XMN1", "XMP1"),
    ("XMN2", "XMP2"),
]

gates = {
    "g1": (3, "centre"),
    "g2": (3, "right", "vertical"),
}

# n leaves its diffusion on rows 0 and 5 and climbs on track 1 in Metal2
paths = {
    "VSS": [[("d1", 0), ("d1", "rail")]],
    "VDD": [[("d1", 7), ("d1", "rail")]],
    "n": [[("d0", 0), ("t1", 0)], [("d0", 5), ("g2", 5), ("g2", 3)]],
    "A": [[("g1", 3), ("t2", 3)]],
    "X": [[("d2", 1), ("d2", 6)]],
}

jumpers = {"n": [(("t1", 0), ("t1", 5))]}

space = {"d0": 0.2, "d1": 0.1, "d2": 0.34}

pins = {
    "A": (2, 3),
    "X": (4, 3),
}
