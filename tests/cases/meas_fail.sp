rc step with one reachable and one unreachable measure

vin in  0   pulse(0 1 1n 1n 1n 5n 20n)
r1  in  out 1k
c1  out 0   1p

.control
tran 0.1n 20n
meas tran vmax max v(out)
meas tran never when v(out)=5 rise=1
quit
.endc

.end
