columns = [("XMN1", "XMP1"), ("XMN2", "XMP2"), ("XMN3", "XMP3")]
bridges = []

# every pad jogs left, away from the output strap at the right end
gates = {
    "g1": (3, "left", "vertical"),
    "g2": (3, "left", "vertical"),
    "g3": (3, "left", "vertical"),
}
paths = {
    "VSS": [[("d0", 0), ("d0", "rail")]],
    "VDD": [[("d0", 7), ("d0", "rail")], [("d2", 7), ("d2", "rail")]],
    "Y": [[("d3", 0), ("d3", 7)], [("d1", 7), ("d1", 5), ("d3", 5)]],
    "A": [[("g1", 3), ("g1", 2)]],
    "B": [[("g2", 3), ("g2", 2)]],
    "C": [[("g3", 3), ("g3", 2)]],
}
space = {"d3": 0.07}
pads = {f"d3/{row}": "vertical" for row in (0, 1, 5, 6, 7)}
pins = {"A": (1, 2, -0.03), "B": (2, 2, -0.03), "C": (3, 2, -0.03), "Y": (4, 5)}
