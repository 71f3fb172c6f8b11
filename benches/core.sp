Drawn core with its inductors, S21 at the nominal code
*-----------------------------------------------------------------------
* core.sp
* Whole amplifier at code 16, S21 at 27 GHz from 50 ohm to 50 ohm
*-----------------------------------------------------------------------

.include "$ROOT/circuits/ind_q15.spice"
.include "$ROOT/circuits/lna.spice"

*----------------------------------------------------------------------- supplies and reference
vsupply  vdd     0       {vdd}
vsupply1 vdd1    0       {vdd1}
biref    0       iref    i = 20u * (temper + 273.15) / 300.15
rirefout iref    0       1meg

*----------------------------------------------------------------------- code 16
vd0      dsrc0   0       0
vd1      dsrc1   0       0
vd2      dsrc2   0       0
vd3      dsrc3   0       0
vd4      dsrc4   0       {vdd}
rd0      dsrc0   d0      1k
rd1      dsrc1   d1      1k
rd2      dsrc2   d2      1k
rd3      dsrc3   d3      1k
rd4      dsrc4   d4      1k

*----------------------------------------------------------------------- gain step off
vgl      glsrc   0       0
rgl      glsrc   gl      1k

*----------------------------------------------------------------------- amplifier
xlna     rfin    rfout   iref    d0 d1 d2 d3 d4  gl      vdd1    vdd     0       lna

*----------------------------------------------------------------------- ports, 40 fF pads
cpadin   rfin    0       40f
cpadout  rfout   0       40f
vin      rfin    0       dc 0 ac 1 portnum 1 z0 50
vout     rfout   0       dc 0 ac 0 portnum 2 z0 50

.control
sp lin 1 27G 27G
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
.endc

.end
