* kumtank_tail_body.inc: the body of the rival kumtank_tail (design review
* R7), as cells/kumtank_body.inc is Kumtank's: the same tank inductor, fixed
* capacitors, varactor, band array, buffer, wire loads and decoupling; the
* core is kumtank_tail_core (an nfet tail, no source inductors). Nets: the
* ports of kumtank, tp tn (tank), st (tail node). pn/ includes it at top level.
xcore tp tn st vdd vss ibias kumtank_tail_core
xltank tp tn kumtank_ltank
* fixed capacitors smaller than Kumtank's (23.0 um): the rival's wider pairs
* load the tank more; 17.1 um brings its mid-band to 2.388 GHz at tt, within
* 0.4% of Kumtank's
xcfixp tp vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcfixn tn vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xvar tp tn vtune ibias vdd vss kumtank_var
xband tp tn b2 b1 b0 vdd vss kumtank_band
xbuf tp tn outp outn ibias vdd vss kumtank_buf
* wire loads: Kumtank's, with its sn wire on the tail node and its sp wire on vdd
xwires tp tn vdd st outp outn vss kumtank_wires
xdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
