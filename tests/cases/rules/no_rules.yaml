grid: {value: 0.005, unit: um, deck: sg13g2_tech_default.json}
