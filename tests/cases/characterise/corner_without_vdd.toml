kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
temp = 25
