tee pad 7.3 dB between a noisy 50 ohm source and a noiseless load

* 7.3 dB tee pad for 50 ohm
vin      in    0     dc 0 ac 1
rsource  in    a     50
rseries1 a     mid   19.8558626418
rshunt   mid   0     53.0257676722
rseries2 mid   out   19.8558626418

* noisy=0 removes the load's own thermal noise from the analysis
rload    out   0     50 noisy=0

.control
option temp=16.85
noise v(out) vin lin 5 0.1e9 100e9
setplot noise1
wrdata pad_290.txt inoise_spectrum

option temp=124.85
noise v(out) vin lin 5 0.1e9 100e9
setplot noise3
wrdata pad_398.txt inoise_spectrum
quit
.endc

.end
