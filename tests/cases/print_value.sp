single printed value

r1 a 0 1k
v1 a 0 dc 1

.control
op
let x = 1.5
print x
quit
.endc

.end
