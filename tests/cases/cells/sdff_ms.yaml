cell: sdff_ms
kind: flipflop
pins:
  - {name: D, direction: input}
  - {name: SI, direction: input}
  - {name: SE, direction: input}
  - {name: CLK, direction: input, use: clock}
  - {name: Q, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
groups:
  - [MN0, MP0, MN1, MN2, MN3, MN4, MP1, MP2, MP3, MP4, MN5, MP5, MN6, MP6, MN7, MP7, MN8, MP8, MP9, MP10, MN10, MN9]
  - [MN11, MP11, MN12, MP12, MP13, MP14, MN14, MN13, MN15, MP15]
