# Small specification for the sizing search's reader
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
name = "cls_swing"
figure = "chain.cls_swing_pct"
min = 90
at = {vddl = [0.65, 0.8, 1.2]}

[[spec]]
name = "cmls_swing"
figure = "chain.cmls_swing_pct"
min = 95
at = {vddl = [0.65, 0.8, 1.2]}

[[spec]]
name = "cls_swing_high_vdd"
figure = "chain.cls_swing_pct"
min = 90
at = {vdd = 1.32, vddl = [0.65, 1.2]}
corners = ["typ"]

[[spec]]
name = "cmls_swing_high_vdd"
figure = "chain.cmls_swing_pct"
min = 90
at = {vdd = 1.32, vddl = [0.65, 1.2]}
corners = ["typ"]

[[spec]]
name = "cls_swing_cold_high_vdd"
figure = "chain.cls_swing_pct"
min = 90
at = {vdd = 1.32, vddl = 0.65}
corners = ["cold"]

[[spec]]
name = "cmls_swing_cold_high_vdd"
figure = "chain.cmls_swing_pct"
min = 90
at = {vdd = 1.32, vddl = 0.65}
corners = ["cold"]

[[spec]]
name = "cmls_delay_typ"
figure = "chain.cmls_delay_ps"
max = 350
at = {vddl = 0.65}
corners = ["typ"]

[[spec]]
name = "cmls_delay_slow"
figure = "chain.cmls_delay_ps"
max = 300
at = {vddl = 0.65}
corners = ["typ"]

[[spec]]
name = "cmls_delay_cold"
figure = "chain.cmls_delay_ps"
max = 1200
at = {vddl = 0.65}
corners = ["cold"]

[[spec]]
name = "cmls_delay_cold_high_vdd"
figure = "chain.cmls_delay_ps"
max = 1100
at = {vdd = 1.32, vddl = 0.65}
corners = ["cold"]

[[spec]]
name = "cmls_skew"
figure = "chain.cmls_skew_ps"
max = 50
at = {vddl = [0.65, 0.8]}

[[spec]]
name = "cmls_faster_low"
figure = "chain.delay_ratio"
max = 0.8
at = {vddl = 0.65}

[[spec]]
name = "cls_overshoot"
figure = "chain.cls_overshoot_pct"
max = 10
at = {vddl = [0.65, 0.8, 1.2]}

[[spec]]
name = "cmls_overshoot"
figure = "chain.cmls_overshoot_pct"
max = 8
at = {vddl = [0.65, 0.8, 1.2]}

[[spec]]
name = "cmls_skew_range"
figure = "chain.cmls_skew_ps"
max = 60
at = {vddl = [0.8, 1.2]}

[[spec]]
name = "cmls_energy_low"
figure = "chain.energy_ratio"
max = 1.0
at = {vddl = 0.65}

[[spec]]
name = "cmls_leak"
figure = "chain.leak_ratio"
max = 1.0
at = {vddl = [0.7, 1.2]}
