printed value that is not a number

r1 a 0 1k
v1 a 0 dc 1

.control
op
echo mode = fast
quit
.endc

.end
