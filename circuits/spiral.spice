* ----------------------------------------------------------------------------
* spiral.spice  octagonal spiral of the kit's inductor2 PCell
* ----------------------------------------------------------------------------

* Stands for the inductor2 PCell (sg13g2_pycell_lib/ihp/inductors_code.py)
* with the parameters of the kit's xschem symbol, in metres: w trace width,
* s spacing, d inner diameter across the flats of the innermost turn, nr_r
* turns. The turns are TopMetal2. Inductance and resistance are in series,
* and the capacitance to the substrate (sub, as on the kit's symbol) is
* split between the two ends.
*
* The series resistance is fixed at its 27 GHz value, so Q rises below the
* band and falls above it, as in ind_q15.spice. Grid snapping of the PCell
* (5 nm) is left out.
*
* lead and rlead are the series inductance and resistance of the leads that
* join the cell's pins to the circuit, estimated from the drawing. They are
* in the same element, so that a coupling element sees the whole drawn path
* between the circuit's pins.
.subckt inductor2 la lb sub w=5u s=2.1u d=50u nr_r=2 lead=0 rlead=0

* ---------------------------------------------------------------- kit values
* TopMetal2 sheet resistance and thickness from sg13g2_typ.itf; its area
* and fringe capacitance to the substrate from the Magic extraction rules
* (ihp-sg13g2-extract.tech, allm7 defaultareacap 3.233 aF/um^2 and
* defaultperimeter 31.175 aF/um)
.param mu0      = 1.25663706e-6
.param pi       = 3.14159265
.param fband    = 27e9
.param rsheet   = 0.011
.param tmetal   = 3.0e-6
.param carea    = 3.233e-6
.param cfringe  = 31.175e-12

* ---------------------------------------------------------------- drawn diameters
* The PCell raises d to its own least diameter for the turns, width and
* spacing (inductor_minD in utility_functions.py); x_via is the half-width
* of the crossings between turns.
.param x_via    = {w/sqrt(2) + s/2 + 0.4143*s + 0.02u}
.param dmin     = {nr_r > 2 ? (2*(x_via - 0.02u) + 2*s + 4*w)*(1 + sqrt(2))
+               : nr_r > 1 ? 2*(x_via + w)*(1 + sqrt(2)) + 0.01u
+               :            (s + 2*w)*(1 + sqrt(2)) + 0.04u}
.param din      = {max(d, dmin)}
.param dout     = {din + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg     = {(din + dout)/2}
.param rho      = {(dout - din)/(dout + din)}

* A turn count that is not a whole number of at least one, a width or
* spacing that is not positive, or a spiral over 1 mm across (metres typed
* for micrometres) makes the inductance infinite, which ngspice refuses.
.param valid    = {nr_r >= 1 && nr_r == floor(nr_r) && w > 0 && s > 0 && dout < 1m ? 1 : 0}

* ---------------------------------------------------------------- inductance
* Turns: current-sheet expression for an octagon, c1 = 1.07, c2 = 2.29,
* c3 = 0, c4 = 0.19 (Mohan et al., IEEE JSSC 1999)
.param lturns   = {mu0*nr_r*nr_r*davg*1.07/2*(ln(2.29/rho) + 0.19*rho*rho)}

* Leads: the PCell's own pair of straight leads, 30 um from the pins to the
* outer turn with opposite currents, as a two-wire line of rectangular bars
* at the PCell's pin pitch 2 x1, with a geometric mean distance of
* 0.2235 (w + t). Beyond one turn the PCell draws them in TopMetal1 and
* runs them on under the turns; both are left out.
.param pitch    = {nr_r > 2 ? 2*(x_via + 1.5*w + s) : w + s}
.param gmd      = {0.2235*(w + tmetal)}
.param lleads   = {mu0/pi*30u*ln(pitch/gmd)}

.param ltotal   = {(lturns + lleads)/valid}

* ---------------------------------------------------------------- resistance
* Trace: the turns' centre-line octagons, 8 tan(22.5 deg) d_k each, which
* add up to 8 tan(22.5 deg) n davg, and the two 30 um leads
.param ltrace   = {8*(sqrt(2) - 1)*nr_r*davg + 60u}

* Skin effect at 27 GHz with the current in one skin depth around the
* perimeter of the trace's section, as in tools/gen_routes.py
.param delta    = {sqrt(rsheet*tmetal/(pi*fband*mu0))}
.param askin    = {w*tmetal - max(w - 2*delta, 0)*max(tmetal - 2*delta, 0)}
.param rskin    = {rsheet*tmetal*ltrace/askin}

* Never below the resistance that gives the specification's Q of 15 at
* 27 GHz, so that no figure rests on a better spiral than that
.param rq15     = {2*pi*fband*ltotal/15}
.param rseries  = {max(rskin, rq15)}

* ---------------------------------------------------------------- capacitance
* Area over the drawn trace, and fringe along the edges of the drawn
* footprint only: the outer and inner edges of the winding and the outer
* edges of the lead pair. Edges that face a neighbouring turn or lead
* 2.1 um away are screened by it and are left out.
.param lfringe  = {8*(sqrt(2) - 1)*(dout + din) + 60u}
.param csub     = {carea*ltrace*w + cfringe*lfringe}

* ---------------------------------------------------------------- elements
lspiral  la   mid  {ltotal + lead}
rspiral  mid  lb   {rseries + rlead}
cla      la   sub  {csub/2}
clb      lb   sub  {csub/2}

.ends inductor2
