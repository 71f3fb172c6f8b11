Trim DAC and bias mirror transfer over all codes
*-----------------------------------------------------------------------
* dac.sp
* Trim DAC codes, steps and replica current
*-----------------------------------------------------------------------

.param vdd=1.5

*----------------------------------------------------------------------- supply and reference
vdd      vdd     0       {vdd}
bref     0       source  i = 20u * (temper + 273.15) / 300.15
rref     source  0       1meg
vsref    source  iref    0

*----------------------------------------------------------------------- code
* vcode carries the code, swept in quarter steps, and each driver moves
* linearly between the levels of its bit at the two nearest codes. Abrupt
* bit changes drove the HBT self-heating into NaN at 125 C and forced gmin
* stepping at many codes.
.func bit(n, weight)  = floor(n / weight) - 2 * floor(n / (2 * weight))
.func level(x, weight) = (1 - x + floor(x)) * bit(floor(x), weight) + (x - floor(x)) * bit(floor(x) + 1, weight)

vcode    code    0       0
bdrive0  drive0  0       v = {vdd} * level(v(code), 1)
bdrive1  drive1  0       v = {vdd} * level(v(code), 2)
bdrive2  drive2  0       v = {vdd} * level(v(code), 4)
bdrive3  drive3  0       v = {vdd} * level(v(code), 8)
bdrive4  drive4  0       v = {vdd} * level(v(code), 16)
rdrive0  drive0  d0      1k
rdrive1  drive1  d1      1k
rdrive2  drive2  d2      1k
rdrive3  drive3  d3      1k
rdrive4  drive4  d4      1k

*----------------------------------------------------------------------- cells
* vbias carries the replica alone, without the amplifier's base loads.
xdac     iref    iout    d0 d1 d2 d3 d4 0   trim_dac
vsense   idac    iout    0
xbias    idac    vbias   vdd     0          lna_bias

.option method=gear reltol=1e-4

.control
dc vcode 0 31 0.25

*----------------------------------------------------------------------- currents per code
* A code more than 20 % off its ideal share of the reference current, or a
* mirror more than 20 % off 1:4, marks a false solution, and the Error line
* voids the run.
let codes     = vector(32)
let dac_amps  = vector(32)
let rep_amps  = vector(32)
let bias_volt = vector(32)
let failed    = 0
let point     = 0
while point < 32
  let row              = 4 * point
  let dac_amps[point]  = i(vsense)[row]
  let rep_amps[point]  = -i(vdd)[row] - i(vsense)[row]
  let bias_volt[point] = v(vbias)[row]
  if abs(dac_amps[point] * 6 / ((5 + point) * i(vsref)[row]) - 1) > 0.2
    let failed = failed + 1
  end
  if abs(rep_amps[point] / (4 * dac_amps[point]) - 1) > 0.2
    let failed = failed + 1
  end
  let point = point + 1
end
if failed > 0
  echo "Error: false DC solution at $&failed points"
end

*----------------------------------------------------------------------- figures
let lsb          = (dac_amps[31] - dac_amps[0]) / 31
let steps        = dac_amps[1,31] - dac_amps[0,30]
let line         = dac_amps[0] + lsb * codes
let step_min_lsb = vecmin(steps) / lsb
let inl_lsb      = vecmax(abs(dac_amps - line)) / lsb
let range        = dac_amps[31] / dac_amps[16]
let range_down   = dac_amps[0] / dac_amps[16]
let idac16_ua    = dac_amps[16] * 1e6
let irep16_ua    = rep_amps[16] * 1e6
let vbias16      = bias_volt[16]

echo "step_min_lsb = $&step_min_lsb"
echo "inl_lsb = $&inl_lsb"
echo "range = $&range"
echo "range_down = $&range_down"
echo "idac16_ua = $&idac16_ua"
echo "irep16_ua = $&irep16_ua"
echo "vbias16 = $&vbias16"
.endc

.end
