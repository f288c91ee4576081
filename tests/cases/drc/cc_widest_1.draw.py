columns = [("XMN1", "XMP1", "flip")]
bridges = []
gates = {"g1": (3, "centre")}
paths = {
    "VSS": [[("d0", 0), ("d0", "rail")]],
    "VDD": [[("d0", 7), ("d0", "rail")]],
    "Y": [[("d1", 0), ("d1", 7)]],
    "A": [[("g1", 3), ("g1", 2)]],
}
space = {"d1": 0.3}
pads = {f"d1/{row}": "vertical" for row in (0, 1, 5, 6, 7)}
pins = {"A": (1, 3), "Y": (2, 6)}
