clean log with a non-zero exit status

r1 a 0 1k
v1 a 0 dc 1

.control
op
quit 3
.endc

.end
