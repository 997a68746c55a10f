# three samples a corner, as the specification's Monte Carlo rows have 300 and 100
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.00}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 0.95
temp = -40
params = {vddh = 3.60}

[[spec]]
name = "lh_1_tpd_rise"
figure = "measure_lh_1.tpd_rise_ns"
max = 3.0
unit = "ns"
corners = ["slow"]

[[spec]]
name = "switching_yield"
figure = "switching.switched"
min = 1
samples = 3
corners = ["slow", "sf_cold"]
at = {temp = -40, vdd = 0.95, vddh = 3.6}
about = "every sample switches # within 10 ns"

[[spec]]
name = "contention_margin"
figure = "margin.margin_mv"
min = 0
samples = 3
statistic = "3sigma"
unit = "mV"
corners = [
    "slow",
    "sf_cold",
]
at = {temp = -40, vdd = 0.95, vddh = 3.6}

[[spec]]
name = "contention_margin_sigma"
figure = "margin.margin_mv"
samples = 3
statistic = "sigma"
unit = "mV"
corners = ["slow", "sf_cold"]
at = {temp = -40, vdd = 0.95, vddh = 3.6}
stretch = true
