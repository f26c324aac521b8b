* kumtank_wires: estimated wire loads of the macro's routing, as lumped
* capacitance to vss. These are parasitics of wires not yet drawn, not
* components: plain C elements, replaced by extraction once a block is drawn
* (a drawn block then loses its share here). Estimates, from about
* 0.04 fF/um for wide upper-metal tank wires over substrate:
*   tp, tn  : 150 um of tank wiring between the blocks (inductor, core,
*             varactor, band, buffer); the buses inside the drawn band array
*             and varactor (the other 150 um of the first estimate's 300 um)
*             are in their extractions                                       6 fF
*   sp, sn  : 150 um from the core to its source inductor                      6 fF
*   outp/n  : 200 um to the divider's input                                     8 fF
* The buffer is drawn (layout/kumtank_buf.tcl) and none of these is its share:
* its own wiring, from the tp/tn pads on its coupling MIMs to the outp/outn
* risers on its edge, is in its extraction; the tank wiring reaches those
* pads from outside it (tp, tn) and the 8 fF on outp/outn is the route from
* its edge to the divider, so both stay here.
.subckt kumtank_wires tp tn sp sn outp outn vss
cwtp tp vss 6f
cwtn tn vss 6f
cwsp sp vss 6f
cwsn sn vss 6f
cwop outp vss 8f
cwon outn vss 8f
.ends kumtank_wires
