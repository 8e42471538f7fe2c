# ---------------------------------------------------------------------------
# ideal_tail.toml: ideal buffer with a supply tail, for the energy window
# ---------------------------------------------------------------------------

cell = "ideal_tail"
inputs = ["A"]
outputs = ["Y"]
functions = { Y = "A" }
drive_kohm = { Y = 10.0 }

# the tail falls under the band about 6 time constants (6 ns) after the rise
quiet_ns = 8.0

[[arc]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "positive_unate"
edges = [
    { out = "rise", init = [{ A = 0 }], before = { Y = 0 }, event = "A rise" },
    { out = "fall", init = [{ A = 0 }, { A = 1 }], before = { Y = 1 }, event = "A fall" },
]

[[pincap]]
pin = "A"
states = [[{ A = 0 }]]
outputs_follow = true

[leakage]
store = [[{ A = 0 }]]
order = ["A"]
