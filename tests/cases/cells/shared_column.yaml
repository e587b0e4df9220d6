cell: shared_column
kind: combinational
pins:
  - {name: A, direction: input, column: 1}
  - {name: Y, direction: output, column: 1}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
