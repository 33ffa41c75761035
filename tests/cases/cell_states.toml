# ============================================================================
# cell_states.toml    divider with a three-node state table
# ============================================================================

cell        = "DIV_S"
class       = "core"
hardened    = true
function    = "Y = N2 & CLK; MC sampled at the falling CLK edge"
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
nodes  = ["N1", "N2", "M"]
rows   = [
    "F  L : - - - : N N L",
    "F  H : - - - : N N H",
    "R  - : L L L : H L N",
    "R  - : H L L : H H N",
    "R  - : H H L : L L N",
    "R  - : L H L : L L N",
    "R  - : L L H : H L N",
    "R  - : H L H : H H N",
    "R  - : H H H : H L N",
    "R  - : L H H : H L N",
    "L  - : - - - : N N N",
    "H  - : - - - : N N N",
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
