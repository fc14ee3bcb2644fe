"""SG13G2 GDS layer map."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

PIN_OF = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin"}
TEXT_OF = {"Metal1": "Metal1.text", "Metal2": "Metal2.text"}
METALS = ("Metal1", "Metal2")
