* brenka_fill_2: rails, taps and wells, no devices
.SUBCKT brenka_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
