# ============================================================================
# layers.py    IHP SG13G2 GDS layers used by the library
# ============================================================================

# name           (layer, datatype)
LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal1.pin":   (8, 2),
    "Metal1.text":  (8, 25),
    "Via1":         (19, 0),
    "Metal2":       (10, 0),
    "Metal2.pin":   (10, 2),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "NWell":        (31, 0),
    "prBoundary":   (189, 4),
}

# Text layer of each pin layer
PIN_TEXT = {
    "Metal1": "Metal1.text",
    "Metal2": "Metal2.text",
}
