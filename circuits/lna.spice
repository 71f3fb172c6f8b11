* ----------------------------------------------------------------------------
* lna.spice  segura-ka top level, leaves with off-core inductors
* ----------------------------------------------------------------------------

* Needs ind_q15.spice and the four netlisted leaves ahead of it.
.subckt lna rfin rfout iref d0 d1 d2 d3 d4 vdd1 vdd vss

* ---------------------------------------------------------------- leaves
xs1    rfin feed base emit coll vbias vdd1 vss   lna_stage1
xs2    coll coll3 rfout vbias vdd vss            lna_stage2
xbias  idac vbias vdd vss                        lna_bias
xdac   iref idac d0 d1 d2 d3 d4 vss              trim_dac

* ---------------------------------------------------------------- inductors, Q = 15
xlin   feed  base  ind_q15 l=433.5p
xls1   emit  vss   ind_q15 l=111.7p
xld1   coll  vdd1  ind_q15 l=177.5p
xld2   coll3 vdd   ind_q15 l=555p

* ---------------------------------------------------------------- top-level route loads
* About 0.1 fF per um of planned route between the leaves.
cwcoll   coll   vss  15f
cwvbias  vbias  vss  40f
cwidac   idac   vss  20f
cwout    rfout  vss  5f
cwin     rfin   vss  5f

.ends lna
