# ============================================================================
# cell_flop.toml    toggle flip-flop description for the reader tests
# ============================================================================

cell        = "TFF_T"
class       = "core"
hardened    = false
function    = "Q = IQ; IQ <= !IQ at each rising CLK edge; RN low clears IQ"
state_nodes = ["A", "B", "C", "E"]
exempt      = [["B", "C"]]

[[port]]
name      = "CLK"
direction = "input"
use       = "clock"

[[port]]
name      = "RN"
direction = "input"
use       = "signal"

[[port]]
name      = "Q"
direction = "output"
use       = "signal"
function  = "IQ"

[[port]]
name      = "VDD"
direction = "inout"
use       = "power"

[[port]]
name      = "VSS"
direction = "inout"
use       = "ground"

[divider]
ratio = 2

[ff]
state      = ["IQ", "IQN"]
clocked_on = "CLK"
next_state = "IQN"
clear      = "!RN"

[[arc]]
pin     = "Q"
related = "CLK"
type    = "rising_edge"
edges   = ["rise", "fall"]

[[arc]]
pin     = "Q"
related = "RN"
type    = "clear"
sense   = "positive_unate"
edges   = ["fall"]

[[constraint]]
pin     = "RN"
related = "CLK"
types   = ["recovery_rising", "removal_rising"]

[[pulse]]
pin    = "CLK"
levels = ["high", "low"]

[[pulse]]
pin    = "RN"
levels = ["low"]
