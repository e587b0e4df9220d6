cell: stack_group
kind: flipflop
pins:
  - {name: A, direction: input}
  - {name: C, direction: input}
  - {name: CB, direction: input}
  - {name: X, direction: output}
  - {name: Y, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
groups:
  - [MP0, MP1, MN0, MN1, MP2, MN2]
