* one resistor, then a quit with exit code 3 and no error line
v1 a 0 1
r1 a 0 1k
.control
op
quit 3
.endc
.end
