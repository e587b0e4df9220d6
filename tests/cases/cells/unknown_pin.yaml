cell: unknown_pin
kind: combinational
pins:
  - {name: A, direction: input}
  - {name: Z, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
