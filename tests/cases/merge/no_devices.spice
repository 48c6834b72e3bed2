* A netlist with wiring and no transistor
.subckt empty A B
C0 A B 1e-15
.ends empty
