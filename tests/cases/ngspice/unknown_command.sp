* one resistor, then a command ngspice lacks, which prints an error line and exits 0
v1 a 0 1
r1 a 0 1k
.control
op
frobnicate
.endc
.end
