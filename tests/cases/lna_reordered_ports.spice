* ----------------------------------------------------------------------------
* lna_reordered_ports.spice  top level with vdd and vdd1 swapped
* ----------------------------------------------------------------------------
.subckt lna rfin rfout iref d0 d1 d2 d3 d4 gl vdd vdd1 vss
xbias  idac vbias vdd vss  lna_bias
.ends lna
