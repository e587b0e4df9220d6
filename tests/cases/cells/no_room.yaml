cell: no_room
kind: combinational
pins:
  - {name: A, direction: input, column: 1}
  - {name: P, direction: inout, column: 1}
  - {name: Q, direction: inout, column: 1}
  - {name: R, direction: inout, column: 1}
  - {name: S, direction: inout, column: 1}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
