cell: dffr_ms
kind: flipflop
pins:
  - {name: D, direction: input}
  - {name: CLK, direction: input, use: clock}
  - {name: RN, direction: input}
  - {name: Q, direction: output}
  - {name: VDD, direction: inout, use: power}
  - {name: VSS, direction: inout, use: ground}
groups:
  - [MN0, MP0, MN1, MP1, MN2, MP2, MP3, MP4, MN3, MN4, MP5, MP6, MN5, MN6]
  - [MN7, MP7, MP8, MP9, MN8, MN9, MP10, MP11, MN10, MN11, MN12, MP12]
