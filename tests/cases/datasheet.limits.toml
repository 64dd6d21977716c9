kind = "models"

# CORNERS
[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.80
temp = 27
params = {vccd = 1.80}

[[corner]]
name = "ff_1v89_105"
process = "ff"
vdd = 1.89
temp = 105
res = "low"
cap = "low"
params = {vccd = 1.89}

# ROWS
[[spec]]
name = "q_code8"
figure = "ac.q_code8"
min = 1.6
max = 2.4
unit = ""
about = "band-pass Q at code 8"
corners = [
    "tt_1v80_27",
    "ff_1v89_105",
]
samples = 16
statistic = "3sigma"

[[spec]]
name = "f0_code0"
figure = "ac.f0_code0_mhz"
max = 20
unit = "MHz"
about = "band-pass centre frequency at code 0, with a \"quoted\" word"
corners = ["tt_1v80_27"]
stretch = true
