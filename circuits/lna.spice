* ----------------------------------------------------------------------------
* lna.spice  segura-ka top level, drawn core with off-core inductors
* ----------------------------------------------------------------------------

* Needs ind_q15.spice and lna_core (netlisted or extracted) ahead of it.
.subckt lna rfin rfout iref d0 d1 d2 d3 d4 gl vdd1 vdd vss

* ---------------------------------------------------------------- core
xcore  rfin_core rfout_core feed_core base_core emit_core coll_core coll3_core vbias
+      iref d0 d1 d2 d3 d4 gl vdd1 vdd vss  lna_core

* ---------------------------------------------------------------- routes
* Magic extracts no inductance or resistance, so the drawn RF routes stand
* here as series estimates from their layer, length and width.
.include "routes.spice"

* ---------------------------------------------------------------- inductors, Q = 15
xlin   feed  base   ind_q15 l=420p
xls1   emit  ls1    ind_q15 l=78p
xld1   coll  ld1    ind_q15 l=138p
xld2   coll3 ld2    ind_q15 l=395p

* ---------------------------------------------------------------- collector current senses
* The benches read the collector currents here, outside the core, since
* the flat extraction renames the devices inside it.
vic1   vdd1  ld1    0
vic2   vdd   ld2    0

.ends lna
