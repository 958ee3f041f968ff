"""The SKY130 design rules that jabsizer's templates draw to, in nm.

Each value carries the rule's name as the kit's design rules give it (the
periphery rules of the SkyWater SKY130 process, as named in the kit's Magic
technology file and KLayout deck).  Only rules a template or grid needs are
here; DRC itself is signoff's.
"""

RULES = {
    # diffusion and tap
    "difftap.1": (150, "min. diff and tap width"),
    "difftap.3": (270, "min. diff or tap spacing"),
    "difftap.8": (180, "min. nwell enclosure of p+ diffusion"),
    "difftap.9": (340, "min. n+ diffusion to nwell spacing"),
    "difftap.10": (180, "min. nwell enclosure of n+ tap"),
    "difftap.11": (130, "min. p+ tap to nwell spacing"),
    # poly
    "poly.1a": (150, "min. poly width"),
    "poly.2": (210, "min. poly spacing"),
    "poly.4": (75, "min. poly to diffusion spacing"),
    "poly.7": (250, "min. diffusion extension beyond gate"),
    "poly.8": (130, "min. poly extension beyond diffusion (end cap)"),
    # licon (diffusion, tap and poly contacts)
    "licon.1": (170, "licon size (square)"),
    "licon.2": (170, "min. licon spacing"),
    "licon.4": (90, "min. diffusion licon to npc spacing"),
    "licon.5a": (40, "min. diffusion enclosure of licon"),
    "licon.5c": (60, "min. diffusion enclosure of licon, one of two adjacent sides"),
    "licon.7": (120, "min. tap enclosure of licon, one of two adjacent sides"),
    "licon.8": (50, "min. poly enclosure of licon"),
    "licon.8a": (80, "min. poly enclosure of licon, one of two adjacent sides"),
    "licon.11": (55, "min. diffusion licon to gate spacing"),
    "licon.14": (190, "min. poly licon to diffusion spacing"),
    "licon.15": (100, "min. npc enclosure of poly licon"),
    # local interconnect
    "li.1": (170, "min. li width"),
    "li.3": (170, "min. li spacing"),
    "li.5": (80, "min. li enclosure of licon, one of two adjacent sides"),
    "li.6": (56100, "min. li area, nm2"),
    # mcon and metal 1
    "ct.1": (170, "mcon size (square)"),
    "ct.2": (190, "min. mcon spacing"),
    "m1.1": (140, "min. met1 width"),
    "m1.2": (140, "min. met1 spacing"),
    "m1.4": (30, "min. met1 enclosure of mcon"),
    "m1.5": (60, "min. met1 enclosure of mcon, one of two adjacent sides"),
    "m1.6": (83000, "min. met1 area, nm2"),
    # via and metal 2
    "via.1a": (150, "via size (square)"),
    "via.2": (170, "min. via spacing"),
    "via.4a": (55, "min. met1 enclosure of via"),
    "via.5a": (85, "min. met1 enclosure of via, one of two adjacent sides"),
    "m2.1": (140, "min. met2 width"),
    "m2.2": (140, "min. met2 spacing"),
    "m2.4": (55, "min. met2 enclosure of via"),
    "m2.5": (85, "min. met2 enclosure of via, one of two adjacent sides"),
    "m2.6": (67600, "min. met2 area, nm2"),
    # via2 and metal 3
    "via2.1a": (200, "via2 size (square)"),
    "via2.2": (200, "min. via2 spacing"),
    "via2.4": (40, "min. met2 enclosure of via2"),
    "via2.5": (85, "min. met2 enclosure of via2, one of two adjacent sides"),
    "m3.1": (300, "min. met3 width"),
    "m3.2": (300, "min. met3 spacing"),
    "m3.4": (65, "min. met3 enclosure of via2"),
    "m3.6": (240000, "min. met3 area, nm2"),
    # implants, wells, markers
    "nsd.5a": (125, "min. nsdm enclosure of n+ diffusion or tap"),
    "psd.5a": (125, "min. psdm enclosure of p+ diffusion or tap"),
    "nsdm.2": (380, "min. nsdm width"),
    "psdm.2": (380, "min. psdm width"),
    "nwell.1": (840, "min. nwell width"),
    "nwell.2a": (1270, "min. nwell spacing"),
    "npc.1": (270, "min. npc width"),
    "npc.2": (270, "min. npc spacing"),
    "lvtn.1a": (380, "min. lvtn width"),
    "lvtn.4b": (180, "min. lvtn enclosure of gate"),
}

MANUFACTURING_GRID = 5  # nm; every vertex lies on it (x.1b)


def rule(name):
    """The value of one named rule, in nm (nm2 for areas)."""
    return RULES[name][0]
