Resistive tee between three 50 ohm ports, S parameters with noise
r1 a b 50
r2 b c 50
r3 b 0 100
v1 a 0 dc 0 ac 1 portnum 1 z0 50
v2 c 0 dc 0 ac 0 portnum 2 z0 50
v3 b 0 dc 0 ac 0 portnum 3 z0 50
.control
sp lin 3 1G 3G 1
set filetype=ascii
write three_port.raw
.endc
.end
