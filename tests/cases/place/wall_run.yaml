cell: wall_run
kind: flipflop
pins:
  - {name: A, direction: input}
  - {name: B, direction: input}
  - {name: C, direction: input}
  - {name: Y, direction: output}
  - {name: Z, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
groups:
  - [MN0, MN1, MP0, MP1]
  - [MN2, MN3, MP2, MP3]
