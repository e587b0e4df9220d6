cell: ring_wide
kind: combinational
pins:
  - {name: X0, direction: inout}
  - {name: X1, direction: inout}
  - {name: X2, direction: inout}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
