* brenka_fill_4: rails, taps and wells, no devices
.SUBCKT brenka_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
