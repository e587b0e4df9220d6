* ku_tap: well and substrate tap, no devices
.SUBCKT ku_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
