cell: bad_function
kind: combinational
pins:
  - {name: A, direction: input}
  - {name: Y, direction: output, function: "!B"}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
