# ============================================================================
# case.toml    library of the stamp check's test cases
# ============================================================================

[library]
cells = ["INV_X1", "DIV3_WN"]
