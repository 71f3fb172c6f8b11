Cascode stage alone, S21 at 27 GHz between 50 ohm ports
*-----------------------------------------------------------------------
* stage2.sp
* Second stage gain with its load inductor and a replica bias
*-----------------------------------------------------------------------

.include "$ROOT/circuits/ind_q15.spice"
.include "$ROOT/benches/replica.spice"

*----------------------------------------------------------------------- supply
vdd      vdd     0       {vdd}

*----------------------------------------------------------------------- bias
xrep     vbias   replica

*----------------------------------------------------------------------- stage
xstage   in      coll3   out     vbias   0       vdd     0       lna_stage2

*----------------------------------------------------------------------- load inductor
* L_D2 as in the top level, with a 0 V source that reads the collector current
xld2     coll3   ld2     ind_q15 l=395p
vic      vdd     ld2     0

*----------------------------------------------------------------------- ports
* 50 ohm on both sides, the output pad's 40 fF at port 2
vin      in      0       dc 0 ac 1 portnum 1 z0 50
cpadout  out     0       40f
vout     out     0       dc 0 ac 0 portnum 2 z0 50

.option reltol=1e-4

.control
op
let ic_ma   = i(vic) * 1e3
let vbias_v = v(vbias)
echo "ic_ma = $&ic_ma"
echo "vbias_v = $&vbias_v"

*----------------------------------------------------------------------- S21, 25 to 29 GHz
* Point 20 of the 41 is 27 GHz.
sp lin 41 25G 29G
let gain            = db(S_2_1)
let s21_db          = gain[20]
let s21_band_min_db = vecmin(gain)
echo "s21_db = $&s21_db"
echo "s21_band_min_db = $&s21_band_min_db"
.endc

.end
