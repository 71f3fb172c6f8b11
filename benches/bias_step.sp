Replica bias loop step response at code 16
*-----------------------------------------------------------------------
* bias_step.sp
* Current step into vbias, overshoot and settling
*-----------------------------------------------------------------------

.param vdd=1.5

*----------------------------------------------------------------------- supply and reference
vdd      vdd     0       {vdd}
bref     0       source  i = 20u * (temper + 273.15) / 300.15
rref     source  0       1meg
vsref    source  iref    0

*----------------------------------------------------------------------- code 16
vhigh    high    0       {vdd}
rdrive0  0       d0      1k
rdrive1  0       d1      1k
rdrive2  0       d2      1k
rdrive3  0       d3      1k
rdrive4  high    d4      1k

*----------------------------------------------------------------------- cells
* vbias carries the replica alone, without the amplifier's base loads.
xdac     iref    iout    d0 d1 d2 d3 d4 0   trim_dac
vsense   idac    iout    0
xbias    idac    vbias   vdd     0          lna_bias

*----------------------------------------------------------------------- step
istep    0       vbias   pulse(0 5u 1n 50p 50p 20n 40n)

.option method=gear reltol=1e-4

.control
tran 10p 11n 0 10p

*----------------------------------------------------------------------- response
* The final value is the last sample, 10 ns after the step. Settling is the
* last time the change lies outside 2 % of the final change.
let last          = length(time) - 1
let change        = v(vbias) - v(vbias)[0]
let final         = change[last]
let outside       = abs(change - final) gt 0.02 * abs(final)
let overshoot_pct = 100 * (vecmax(change) - final) / final
let settle_ns     = (vecmax(time * outside) - 1n) * 1e9
let step_mv       = final * 1e3

echo "overshoot_pct = $&overshoot_pct"
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
.endc

.end
