kind = "models"

[[corner]]
name = "tt_1v80_27"
vdd = 1.80

[[corner]]
vdd = 1.71
name = "ss_1v71_0"

[[spec]]
name = "not_a_corner"
