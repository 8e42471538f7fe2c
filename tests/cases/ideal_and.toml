# ---------------------------------------------------------------------------
# ideal_and.toml: ideal two-input cell for engine tests
# ---------------------------------------------------------------------------

cell = "ideal_and"
inputs = ["A", "B"]
outputs = ["Y"]
functions = { Y = "A&B" }
drive_kohm = { Y = 10.0 }

[[arc]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "positive_unate"
edges = [
    { out = "rise", init = [{ A = 0, B = 1 }], before = { Y = 0 }, event = "A rise" },
    { out = "fall", init = [{ A = 0, B = 1 }, { A = 1 }], before = { Y = 1 }, event = "A fall" },
]

[[pincap]]
pin = "A"
states = [[{ A = 0, B = 0 }]]

[[pincap]]
pin = "B"
states = [[{ A = 0, B = 0 }]]
