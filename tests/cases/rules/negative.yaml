grid: {value: 0.005, unit: um, deck: sg13g2_tech_default.json}
rules:
  M1.a: {value: -0.16, unit: um, deck: beol/5_16_metal1.drc}
