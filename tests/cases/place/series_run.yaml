cell: series_run
kind: combinational
pins:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: Y, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
