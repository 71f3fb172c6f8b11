resistor with a value ngspice cannot read

v1 a 0 dc 1
r1 a 0 abc

.control
op
quit
.endc

.end
