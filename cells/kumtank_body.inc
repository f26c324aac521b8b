* kumtank_body.inc: the body of the macro kumtank, in one place. It is the
* body of .subckt kumtank (cells/kumtank.sp), and the benches that inject
* charge or current into inner nodes (srcres, pn) include it at their top
* level, so that every bench simulates the same instances, Ls values, wire
* loads and decoupling. Nets: vdd vss vtune b2 b1 b0 ibias outp outn (ports),
* tp tn (tank), sp sn (source nodes).
*
* core: cross-coupled nfet and pfet pairs, no tail; its pfet bias vbp is
* set by the amplitude loop (peak detector against an ibias threshold)
xcore tp tn sp sn vdd vss vbp kumtank_core
xalc tp tn ibias vbp vdd vss kumtank_alc
* tank inductor, 4.5 nH differential, Q 10 at f0
xltank tp tn kumtank_ltank
* source inductors, Q 10 at 2 f0: Ls resonates with each source node's Cs at
* 2 f0 (srcres centres it at 1.00 in oscillation at tt)
xlsp vdd sp kumtank_lsrc L=2n fq=4.88g
xlsn sn vss kumtank_lsrc L=2n fq=4.88g
* fixed tank MIMs, 22 um from each tank node to vss: they set the band's
* span (top at ss 2.552 GHz, bottom at ff 2.305 GHz, tune's circuit); to vss
* rather than across, so about 1 pF a node shorts the 2 f0 common mode
xcfixp tp vss sky130_fd_pr__cap_mim_m3_1 w=22.0 l=22.0
xcfixn tn vss sky130_fd_pr__cap_mim_m3_1 w=22.0 l=22.0
* varactor, band array, buffer
xvar tp tn vtune ibias vdd vss kumtank_var
xband tp tn b2 b1 b0 vdd vss kumtank_band
xbuf tp tn outp outn ibias vdd vss kumtank_buf
* estimated wire loads
xwires tp tn sp sn outp outn vss kumtank_wires
* supply decoupling: 5 x 45 um x 45 um MIM, about 20 pF; with the package's
* 1 nH it resonates near 1.1 GHz, well below f0, and settles within the
* 10 ns supply ramp's tail (Q about 7 with 1 ohm)
xdec1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xdec5 vdd vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
