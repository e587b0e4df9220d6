kit = "ihp-sg13g2"
corner = 1
