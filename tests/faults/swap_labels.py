# Deliberate test bug: exchanges two port labels in a built GDS, so the layout's
# outputs carry each other's names while the drawing and the generator never see it.
import sys

import klayout.db as db

from chord_carry.rules import LAYERS

path, cell_name, first, second = sys.argv[1:5]
layout = db.Layout()
layout.read(path)
texts = layout.cell(cell_name).shapes(layout.layer(*LAYERS["Metal1.text"]))
swapped = 0
for shape in texts.each():
    if shape.text_string in (first, second):
        shape.text_string = second if shape.text_string == first else first
        swapped += 1
if swapped != 2:
    sys.exit(f"swap_labels: found {swapped} labels {first} and {second} in {cell_name}, not 2")
layout.write(path)
