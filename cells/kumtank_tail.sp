* kumtank_tail: the rival macro for the stretch row tail_advantage (design
* review R7): Kumtank with an nfet tail source in place of the source
* inductors. Same ports as kumtank. Body in kumtank_tail_body.inc.
.include kumtank_wires.sp
.subckt kumtank_tail vdd vss vtune b2 b1 b0 ibias outp outn
.include kumtank_tail_body.inc
.ends kumtank_tail
