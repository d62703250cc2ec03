* brenka_fill_1: rails, taps and wells, no devices
.SUBCKT brenka_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
