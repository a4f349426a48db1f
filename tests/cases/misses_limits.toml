# Small specification for the CMLS miss list
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddl = 0.7}

[[corner]]
name = "cold"
process = "ss"
vdd = 1.08
temp = -40
params = {vddl = 0.65}

[[spec]]
name = "cmls_faster"
figure = "chain.delay_ratio"
max = 0.8
at = {vddl = [0.65, 0.7, 0.8]}

[[spec]]
name = "cmls_faster_half"
figure = "chain.delay_ratio"
max = 0.5
at = {vddl = [0.65, 0.7, 0.8]}
stretch = true

[[spec]]
name = "cmls_energy"
figure = "chain.energy_ratio"
max = 1.0
at = {vddl = [0.65, 0.7, 0.8]}
corners = ["typ"]

[[spec]]
name = "cmls_leak"
figure = "chain.leak_ratio"
max = 1.0
at = {vddl = [0.7, 1.0, 1.2]}
corners = ["typ"]

[[spec]]
name = "cmls_leak_high_vdd"
figure = "chain.leak_ratio"
max = 1.0
at = {vdd = 1.32, vddl = 0.7}
corners = ["typ"]

[[spec]]
name = "cmls_delay"
figure = "chain.cmls_delay_ps"
max = 350
unit = "ps"
at = {vddl = 0.65}

[[spec]]
name = "cmls_area"
figure = "hop_lscmls_1.area_um2"
max = 33.9
