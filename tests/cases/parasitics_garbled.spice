* a capacitor whose value cannot be read
.subckt vco vctrl lo0 lo1 ib vdd vss
C0 r0 vss 2.5x
.ends
