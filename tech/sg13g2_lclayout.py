# lclayout 0.0.18 technology file for IHP SG13G2; CHORD_CARRY_RULES and
# CHORD_CARRY_KIT point it at another rule file or kit for the tests

import importlib.util
import inspect
import os
from pathlib import Path

from lclayout.layout.layers import *  # noqa: F403
from lclayout.writer.gds_writer import GdsWriter
from lclayout.writer.lef_writer import LefWriter


def rules_module():
    # lclayout runs this file without __file__ and in a venv without the package,
    # so the rule reader is loaded by path from beside this file
    here = Path(inspect.currentframe().f_code.co_filename).resolve().parent
    spec = importlib.util.spec_from_file_location("chord_carry_rules", here.parent / "chord_carry" / "rules.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rules = rules_module()
RULES = rules.Rules(os.environ.get("CHORD_CARRY_RULES"), os.environ.get("CHORD_CARRY_KIT", rules.KIT))


def rule(name):
    """A rule value in nm, by the deck's name (M1.b)."""
    return RULES.dbu(name)


db_unit = 1e-9

# row geometry of the kit's cells, in nm
ROW_HEIGHT = 3780
RAIL_WIDTH = 440
TAP_HALF = 150

# gate pitch and Metal1 grid
# 0.48 um breaks the contacted pitch and 0.54 um leaves the gate pad too close
# to the output strap, so gates sit 0.72 um apart on a 0.36 um grid
GATE_PITCH = 720
GRID_X = GATE_PITCH // 2
GRID_Y = 420

contacted_pitch = rule("Gat.a") + 2 * rule("Cnt.f") + rule("Cnt.a")
if GATE_PITCH < contacted_pitch:
    raise rules.RuleError(f"gate pitch {GATE_PITCH} nm is below the contacted pitch "
                          f"{contacted_pitch} nm (Gat.a + 2 Cnt.f + Cnt.a)")
if GRID_X < rule("M1.a") + rule("M1.b") or GRID_Y < rule("M1.a") + rule("M1.b"):
    raise rules.RuleError("Metal1 grid is below M1.a + M1.b")

transistor_channel_width_sizing = 1.0

# kit layers
output_map = {
    l_ndiffusion: (1, 0),
    l_pdiffusion: (1, 0),
    l_poly: (5, 0),
    l_ndiff_contact: (6, 0),
    l_pdiff_contact: (6, 0),
    l_poly_contact: (6, 0),
    l_metal1: (8, 0),
    l_metal1_pin: (8, 2),
    l_metal1_label: (8, 25),
    l_via1: (19, 0),
    l_metal2: (10, 0),
    l_metal2_pin: (10, 2),
    l_metal2_label: (10, 25),
    l_nwell: (31, 0),
    l_pplus: (14, 0),
    l_abutment_box: (189, 4),
}

# Metal2 stays free for the block router
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}

# lclayout treats every pair here as a keep-out around existing shapes, so no
# (poly, nwell) pair: it would remove every PMOS gate terminal. The kit has no
# GatPoly to Metal1 rule, and a (poly, metal1) pair would keep Metal1 off every
# gate column except at the gate contacts.
min_spacing = {
    (l_ndiffusion, l_ndiffusion): rule("Act.b"),
    (l_pdiffusion, l_pdiffusion): rule("Act.b"),
    (l_ndiffusion, l_pdiffusion): rule("Act.b"),
    (l_nwell, l_nwell): rule("NW.b"),
    (l_nwell, l_pwell): 0,
    (l_poly, l_ndiffusion): rule("Gat.d"),
    (l_poly, l_pdiffusion): rule("Gat.d"),
    (l_poly, l_poly): rule("Gat.b"),
    (l_poly, l_ndiff_contact): rule("Cnt.f"),
    (l_poly, l_pdiff_contact): rule("Cnt.f"),
    (l_poly_contact, l_ndiffusion): rule("Cnt.e"),
    (l_poly_contact, l_pdiffusion): rule("Cnt.e"),
    (l_poly_contact, l_poly_contact): rule("Cnt.b"),
    (l_poly_contact, l_ndiff_contact): rule("Cnt.b"),
    (l_poly_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_ndiff_contact, l_ndiff_contact): rule("Cnt.b"),
    (l_pdiff_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_ndiff_contact, l_pdiff_contact): rule("Cnt.b"),
    (l_metal1, l_metal1): rule("M1.b"),
    (l_via1, l_via1): rule("V1.b"),
    (l_metal2, l_metal2): rule("Mn.b"),
}

pin_layer = l_metal1
power_layer = [l_metal1]

connectable_layers = {l_nwell}

# cells are (columns + 1) gate pitches wide; the row template rounds them to sites
unit_cell_width = GATE_PITCH
unit_cell_height = ROW_HEIGHT

gate_length = rule("Gat.a")
gate_extension = rule("Gat.c")

# fingers start where the tap's pSD plus pSD.j ends, at both rails
transistor_offset_y = TAP_HALF + rule("pSD.c1") + rule("pSD.j")

routing_grid_pitch_x = GRID_X
routing_grid_pitch_y = GRID_Y
grid_offset_x = GRID_X
grid_offset_y = 0

# horizontal Metal1 rows, none nearer a rail centre than the rail's half width,
# M1.b and half a wire (0.48 um); lclayout adds rows at the diffusion edges for
# the contacts
grid_ys = [0, 2 * GRID_Y, 3 * GRID_Y, 4 * GRID_Y, 5 * GRID_Y, 6 * GRID_Y, 7 * GRID_Y, ROW_HEIGHT]

power_rail_width = RAIL_WIDTH

minimum_gate_width_nfet = rule("Act.a")
minimum_gate_width_pfet = rule("Act.a")

minimum_pin_width = rule("M1.a")

wire_width = {
    l_poly: rule("Gat.a"),
    l_metal1: rule("M1.a"),
    l_metal2: rule("Mn.a"),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: rule("Cnt.a"),
    l_ndiff_contact: rule("Cnt.a"),
    l_pdiff_contact: rule("Cnt.a"),
    l_via1: rule("V1.a"),
}

minimum_width = {
    l_poly: rule("Gat.a"),
    l_metal1: rule("M1.a"),
    l_metal2: rule("Mn.a"),
}

# Metal1 end caps on contacts (M1.c1) are added when the cell is adopted into
# the row, because with them the gate pads no longer fit the grid
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): rule("Cnt.c"),
    (l_pdiffusion, l_pdiff_contact): rule("Cnt.c"),
    (l_nplus, l_ndiff_contact): rule("Cnt.c"),
    (l_pplus, l_pdiff_contact): rule("Cnt.c"),
    (l_poly, l_poly_contact): rule("Cnt.d"),
    (l_metal1, l_ndiff_contact): rule("M1.c"),
    (l_metal1, l_pdiff_contact): rule("M1.c"),
    (l_metal1, l_poly_contact): rule("M1.c"),
    (l_metal1, l_via1): rule("V1.c1"),
    (l_metal2, l_via1): rule("Mn.c"),
    (l_nwell, l_pdiffusion): rule("NW.c"),
}

minimum_notch = {
    l_ndiffusion: rule("Act.b"),
    l_pdiffusion: rule("Act.b"),
    l_poly: rule("Gat.b"),
    l_metal1: rule("M1.b"),
    l_metal2: rule("Mn.b"),
    l_nwell: rule("NW.b"),
}

# lclayout's own area fix is unsatisfiable on this grid; areas (M1.d) are
# completed on adoption
min_area = {}

orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 1,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 2,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}

output_writers = [
    GdsWriter(db_unit=db_unit, output_map=output_map),
    LefWriter(output_map=output_map, obstruction_layers=[l_metal1], site="CoreSite",
              db_unit=1e-6),
]
