grid: {value: 0.005, unit: um, deck: sg13g2_tech_default.json}
rules:
  Gat.e: {value: 0.09, unit: um2, deck: sg13g2_maximal.drc}
  M1.b: {value: 0.18, unit: um, deck: beol/5_16_metal1.drc}
  M1.c: {value: 0.0, unit: um, deck: sg13g2_maximal.drc}
