# Specification for the CMLS miss list without ratio rows
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddl = 0.7}

[[spec]]
name = "cmls_delay"
figure = "chain.cmls_delay_ps"
max = 350
unit = "ps"
at = {vddl = 0.65}
