# Specification for the CMLS miss list with a ratio row at an unknown corner
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddl = 0.7}

[[spec]]
name = "cmls_faster"
figure = "chain.delay_ratio"
max = 0.8
at = {vddl = 0.65}
corners = ["typ", "slow"]
