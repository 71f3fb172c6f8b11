print of a node that does not exist

r1 a 0 1k
v1 a 0 dc 1

.control
op
print v(a)
print v(nowhere)
quit
.endc

.end
