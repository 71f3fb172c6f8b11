* ----------------------------------------------------------------------------
* ind_q15.spice  lumped inductor, Q of 15 at 27 GHz
* ----------------------------------------------------------------------------

* The series resistance is fixed at its 27 GHz value, so Q rises below the
* band and falls above it, as a spiral's does to first order.
.subckt ind_q15 p n l=100p
lcore  p  mid  {l}
rloss  mid n   {6.283185307*27e9*l/15}
.ends ind_q15
