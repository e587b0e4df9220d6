cell: nokit_inv_1
kind: combinational
pins:
  - {name: Y, direction: output, function: "!A"}
  - {name: A, direction: input}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
