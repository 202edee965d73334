* Two-input AND for the arc finder.
.SUBCKT and2 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
.ENDS
