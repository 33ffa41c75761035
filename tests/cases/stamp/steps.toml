# ============================================================================
# steps.toml    search steps of the stamp check's test rows
# ============================================================================

[step]
div3_wn_sequence    = {step = 0,          unit = "",    why = "pass/fail flag"}
div3_wn_fmax_typ    = {step = 0.04296875, unit = "GHz", why = "8 halvings of 1 to 12 GHz"}
div3_wn_start       = {step = 0,          unit = "",    why = "count of output cycles"}
tff_r_min_pulse_typ = {step = 0.56640625, unit = "ps",  why = "10 halvings of 20 to 600 ps"}
div3_wn_lowest      = {factor = 2,        unit = "MHz", why = "halving from f_floor"}
