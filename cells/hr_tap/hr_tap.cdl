* Substrate and well tap, no logic.
.SUBCKT hr_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
