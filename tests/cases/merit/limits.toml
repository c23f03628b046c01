# corners of the figure-of-merit cases: 1.2 V, so 25 uA is the thesis's 30 uW
[[corner]]
name = "tt"
vdd  = 1.2

[[corner]]
name = "ss"
vdd  = 1.0
