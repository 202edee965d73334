* Filler that carries the rails and both rings across a gap, no logic.
.SUBCKT hr_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
