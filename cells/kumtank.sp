* kumtank: the macro. A 2.4 GHz complementary LC VCO with no tail source:
* an inductor at each source node resonates with that node's capacitance at
* 2 f0. Ports:
*   vdd vss          supply, 1.71-1.89 V
*   vtune            tune, 0.2-1.6 V; f falls as vtune rises
*   b2 b1 b0         band code = 4 b2 + 2 b1 + b0, static; a 1 adds capacitance
*   ibias            100 uA into the pin, the buffer's reference
*   outp outn        buffer outputs, for 100 fF a side
* The body is in kumtank_body.inc, shared with the benches that inject into
* inner nodes.
.include kumtank_wires.sp
.subckt kumtank vdd vss vtune b2 b1 b0 ibias outp outn
.include kumtank_body.inc
.ends kumtank
