cell: split_finger
kind: combinational
pins:
  - {name: A, direction: input}
  - {name: X, direction: inout}
  - {name: Y, direction: inout}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
sensitive_pairs:
  - [X, Y]
