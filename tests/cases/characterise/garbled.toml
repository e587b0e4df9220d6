kit = "ihp-sg13g2"

[[corner]]
name = "tt"
vdd = 1.2 V
temp = 25
