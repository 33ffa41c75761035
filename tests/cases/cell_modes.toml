# ============================================================================
# cell_modes.toml    two-mode dynamic divider description for the reader tests
# ============================================================================

cell        = "DIV_T"
class       = "core"
hardened    = true
function    = "Y = !Q2B; MC high divides by 2, MC low by 3"
state_nodes = ["Q1B", "Q2B"]
exempt      = []

[[port]]
name      = "CLK"
direction = "input"
use       = "clock"

[[port]]
name      = "MC"
direction = "input"
use       = "signal"

[[port]]
name      = "Y"
direction = "output"
use       = "signal"
function  = "N2 & CLK"

[[port]]
name      = "VDD"
direction = "inout"
use       = "power"

[[port]]
name      = "VSS"
direction = "inout"
use       = "ground"

[divider]
ratio = 3
modes = {MC = {high = 2, low = 3}}

[statetable]
inputs = ["CLK", "MC"]
nodes  = ["N1", "N2"]
rows   = [
    "R  L : L L : H L",
    "R  H : L L : H L",
    "~R - : - - : N N",
]

[[arc]]
pin     = "Y"
related = "CLK"
type    = "rising_edge"
edges   = ["rise"]
at_edge = {high = 7, low = 9}

[[arc]]
pin     = "Y"
related = "CLK"
type    = "falling_edge"
edges   = ["fall"]
at_edge = {high = 8, low = 10}

[[constraint]]
pin     = "MC"
related = "CLK"
types   = ["setup_falling", "hold_falling"]
at_edge = {high = 8, low = 10}
