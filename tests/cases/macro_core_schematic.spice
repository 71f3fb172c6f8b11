* ----------------------------------------------------------------------------
* macro_core_schematic.spice  Core ports in schematic order
* ----------------------------------------------------------------------------
.subckt lna_stage1 rfin feed base emit coll vbias vdd1 vss
.ends lna_stage1

.subckt lna_core rfin rfout feed base emit vbias vss
*.PININFO rfin:B rfout:B feed:B base:B emit:B vbias:B vss:B
xs1 rfin feed base emit coll vbias vdd1 vss lna_stage1
.ends lna_core
