# Inputs the model must refuse with ValueError. Each case changes the plan's
# values: set replaces or adds entries, drop removes them.

[[case]]
name = "zero R1"
set = { R1 = 0.0 }

[[case]]
name = "negative C2"
set = { C2 = -20e-12 }

[[case]]
name = "infinite R8"
set = { R8 = inf }

[[case]]
name = "not a number R"
set = { R = nan }

[[case]]
name = "text for R2"
set = { R2 = "900k" }

[[case]]
name = "just below zero Rz1"
set = { Rz1 = -1e-9 }

[[case]]
name = "negative Cp9"
set = { Cp9 = -1e-15 }

[[case]]
name = "zero K1"
set = { K1 = 0.0 }

[[case]]
name = "negative wt2"
set = { wt2 = -1.0 }

[[case]]
name = "true for K0"
set = { K0 = true }

[[case]]
name = "unknown R10"
set = { R10 = 1e3 }

[[case]]
name = "missing R9"
drop = ["R9"]

[[case]]
name = "missing Cx"
drop = ["Cx"]
