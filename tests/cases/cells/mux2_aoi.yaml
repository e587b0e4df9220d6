cell: mux2_aoi
kind: combinational
pins:
  - {name: A0, direction: input}
  - {name: A1, direction: input}
  - {name: S, direction: input}
  - {name: X, direction: output, function: "(A0&!S)|(A1&S)"}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
