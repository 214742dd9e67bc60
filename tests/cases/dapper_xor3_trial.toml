# ==============================================================================
# dapper_xor3_trial.toml  Generator parameters for the trial DCVS XOR3
# ==============================================================================

[cell]
name = "dapper_xor3_trial"

[pins]
A   = { direction = "input",  side = "any" }
A_N = { direction = "input",  side = "any" }
B   = { direction = "input",  side = "any" }
B_N = { direction = "input",  side = "any" }
C   = { direction = "input",  side = "any" }
C_N = { direction = "input",  side = "any" }
X   = { direction = "output", side = "any", function = "A^B^C" }

[sizes]
XM1  = { w = 0.84, l = 0.15, fingers = 2 }
XM2  = { w = 0.84, l = 0.15, fingers = 2 }
XM3  = { w = 0.84, l = 0.15, fingers = 2 }
XM4  = { w = 0.84, l = 0.15, fingers = 2 }
XM5  = { w = 0.84, l = 0.15, fingers = 2 }
XM6  = { w = 0.84, l = 0.15, fingers = 2 }
XM7  = { w = 0.84, l = 0.15, fingers = 2 }
XM8  = { w = 0.84, l = 0.15, fingers = 2 }
XM9  = { w = 0.84, l = 0.15, fingers = 2 }
XM10 = { w = 0.84, l = 0.15, fingers = 2 }
XP1  = { w = 0.42, l = 0.15 }
XP2  = { w = 0.42, l = 0.15 }
XP3  = { w = 0.42, l = 0.15 }
XN3  = { w = 0.42, l = 0.15 }

[characterise]
slews = [0.01, 0.04, 0.1, 0.25, 0.6]
loads = [0.0005, 0.002, 0.005, 0.01, 0.02]
