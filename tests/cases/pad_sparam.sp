tee pad 7.3 dB, S-parameters through wrs2p

* 7.3 dB tee pad for 50 ohm
v1       p1    0     dc 0 ac 1 portnum 1 z0 50
rseries1 p1    mid   19.8558626418
rshunt   mid   0     53.0257676722
rseries2 mid   p2    19.8558626418
v2       p2    0     dc 0 ac 0 portnum 2 z0 50

.control
sp lin 5 0.1e9 100e9

* wrs2p reads its reference resistance from a vector named Rbase, which
* the sp analysis does not create. Remove it again afterwards.
let Rbase = 50
wrs2p pad.s2p
unlet Rbase
quit
.endc

.end
