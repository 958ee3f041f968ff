"""SKY130 layer map of jabsizer: laygo2 layer [name, purpose] to GDS (layer, datatype).

Numbers as the kit's KLayout layer properties give them.  The export writes
only these pairs; any other layer is an error.
"""

LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("nwell", "pin"): (64, 16),
    ("nwell", "label"): (64, 5),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("poly", "pin"): (66, 16),
    ("poly", "label"): (66, 5),
    ("licon", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("lvtn", "drawing"): (125, 44),
    ("hvtp", "drawing"): (78, 44),
    ("li", "drawing"): (67, 20),
    ("li", "pin"): (67, 16),
    ("li", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via1", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "pin"): (70, 16),
    ("met3", "label"): (70, 5),
    ("via3", "drawing"): (70, 44),
    ("met4", "drawing"): (71, 20),
    ("met4", "pin"): (71, 16),
    ("met4", "label"): (71, 5),
    ("capm", "drawing"): (89, 44),
    ("poly", "res"): (66, 13),   # poly resistor identifier
    ("rpm", "drawing"): (86, 20),  # high-sheet poly resistor implant
    ("urpm", "drawing"): (79, 20),  # extra-high-sheet poly resistor implant
    ("prbndry", "boundary"): (235, 4),
}

DBU_NM = 1  # one laygo2 unit is 1 nm; GDS database unit 1 nm, user unit 1 um
