cell: latch_pin
kind: flipflop
pins:
  - {name: D, direction: input, column: 8}
  - {name: CLK, direction: input, use: clock}
  - {name: Q, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
