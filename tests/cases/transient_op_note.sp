log carrying the transient operating point note

r1 a 0 1k
v1 a 0 dc 1

* The note is echoed because no plain R, C, V or E circuit makes ngspice
* fall back to a transient operating point.
.control
op
echo Note: Transient op finished successfully
print v(a)
quit
.endc

.end
