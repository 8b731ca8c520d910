kind = "cells"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25
params = {vddl = 1.20}

[[corner]]
name = "hot"
process = "ss"
vdd = 1.6
temp = 100
