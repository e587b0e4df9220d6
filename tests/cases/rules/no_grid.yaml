rules:
  M1.a: {value: 0.16, unit: um, deck: beol/5_16_metal1.drc}
