kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "dice_qcrit"
figure = "seu_dice.qcrit_min_fc"
min = 45
