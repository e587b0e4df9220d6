cell: split_pair
kind: flipflop
pins:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: X, direction: output}
  - {name: Y, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
groups:
  - [MN0, MP0]
  - [MN1, MP1]
sensitive_pairs:
  - {nets: [X, Y], kind: same}
