// kumtank.va: behavioural model of Kumtank, the 2.4 GHz complementary LC VCO
// macro (cells/kumtank.sp), for top-level simulation. Same pins as the macro.
//
//   f  = 1 / (2 pi sqrt(l C))
//   C  = (c0 + cu code + cv tanh((vtune - a vdd - v0) / vs)) (1 + tc (T - tnom))
//   xb = cu (code - 3.5) / (c0 + 3.5 cu)              (the band's C from mid-band)
//   xv = tanh((vtune - a vdd - v0) / vs)               (the varactor's state)
//   A  = a0 (1 + a1 xb + a2 xb^2 + a3 xv + a4 xv^2 + av (vdd - vnom) + at (T - tnom))
//   I  = i0 (1 + i1 xb + i2 xb^2 + i3 xv + i4 xv^2 + iv (vdd - vnom) + it (T - tnom))
//   outp - vss = vcm + (A/2) sin(2 pi idt(f)),  outn - vss = vcm - (A/2) sin(...)
//   I(vdd) = I + cdec dV(vdd)/dt
//
// code = 4 b2 + 2 b1 + b0: the band array is binary (one weight cu, never a
// weight per bit). C is the tank's differential capacitance as seen by the
// tank inductor l (the macro's lumped 4.5 nH); the varactor's C-V is a tanh
// of vtune, shifted by a times the supply. A is the buffer's output, peak
// differential, into 100 fF a side (the divider's input); I the current
// into vdd, buffer included and ibias's own 100 uA not (it comes in at the
// ibias pin). A and I follow the band and the varactor apart: the
// varactor's loss falls as vtune rises (Q about 6 at 0.2 V, 48 at 1.6 V),
// and the amplitude loop answers a lossier tank with more current. cdec is
// the macro's supply decoupling: without it the vdd pin would be a bare
// current sink, whose node an inductive supply leaves undefined wherever
// dI/dvdd nears zero or turns negative (docs/failures.md F22). Every
// parameter but l, cdec, rpd and vbit (the netlist's own) comes from the
// model bench (model/bench.py), which fits it at one corner from transistor
// runs of the macro at that corner: the defaults below are round
// placeholders, not a corner.
//
// What it leaves out: start-up (the output is at full amplitude from t = 0;
// the transistors take 27-37 ns, startup bench), phase noise, harmonics,
// the amplitude loop's dynamics, and a band pin between the rails (a bit
// reads as a smooth step 20 mV wide about vdd/2). Continuous-time only (no
// cross, timer, transition, idtmod or absdelay: OpenVAF compiles them wrong).
`include "constants.vams"
`include "disciplines.vams"

module kumtank(vdd, vss, vtune, b2, b1, b0, ibias, outp, outn);
    inout vdd, vss, vtune, b2, b1, b0, ibias, outp, outn;
    electrical vdd, vss, vtune, b2, b1, b0, ibias, outp, outn;

    // tank and tuning
    parameter real l     = 4.5e-9  from (0:inf);   // H, the tank inductor
    parameter real c0    = 0.95e-12;               // F, code 0 with the varactor at its mid C
    parameter real cu    = 45e-15  from [0:inf);   // F, one band unit (bit 0)
    parameter real cv    = 60e-15;                 // F, half the varactor's span
    parameter real v0    = 0.9;                    // V, centre of the C-V
    parameter real vs    = 1.0     from (0:inf);   // V, width of the C-V
    parameter real a     = 0.0;                    // supply shift of the C-V, V/V
    parameter real tc    = 0.0;                    // 1/K, temperature coefficient of C
    parameter real tnom  = 27.0;                   // degC, the fit's temperature
    parameter real vnom  = 1.8     from (0:inf);   // V, the fit's supply
    // amplitude (buffer output, peak differential) and supply current
    parameter real a0    = 0.5     from (0:inf);   // V
    parameter real a1    = 0.0;
    parameter real a2    = 0.0;
    parameter real a3    = 0.0;
    parameter real a4    = 0.0;
    parameter real av    = 0.0;                    // 1/V
    parameter real at    = 0.0;                    // 1/K
    parameter real i0    = 3.5e-3  from (0:inf);   // A
    parameter real i1    = 0.0;
    parameter real i2    = 0.0;
    parameter real i3    = 0.0;
    parameter real i4    = 0.0;
    parameter real iv    = 0.0;                    // 1/V
    parameter real it    = 0.0;                    // 1/K
    parameter real vcm   = 0.7;                    // V, the outputs' mean above vss
    // pins
    parameter real rib   = 6.5e3   from (0:inf);   // ohm, ibias pin to vss (the mirror's diode)
    parameter real cdec  = 20e-12  from [0:inf);   // F, vdd to vss: five 45 x 45 um MIMs (cells/kumtank_body.inc)
    parameter real rpd   = 0.93e6  from (0:inf);   // ohm, each band pin's pull-down
    parameter real vbit  = 0.02    from (0:inf);   // V, width of a band pin's threshold

    real vsup, dtemp, code, xv, xb, c, f, amp, isup, phase;

    analog function real bit;
        input v, vdd_;
        real v, vdd_;
        bit = 0.5 * (1.0 + tanh((v - 0.5 * vdd_) / vbit));
    endfunction

    analog begin
        vsup  = V(vdd, vss);
        dtemp = $temperature - `P_CELSIUS0 - tnom;
        code  = 4.0 * bit(V(b2, vss), vsup) + 2.0 * bit(V(b1, vss), vsup)
              + bit(V(b0, vss), vsup);
        xv    = tanh((V(vtune, vss) - a * vsup - v0) / vs);
        xb    = cu * (code - 3.5) / (c0 + 3.5 * cu);
        c     = (c0 + cu * code + cv * xv) * (1.0 + tc * dtemp);
        f     = 1.0 / (2.0 * `M_PI * sqrt(l * c));
        amp   = a0 * (1.0 + a1 * xb + a2 * xb * xb + a3 * xv + a4 * xv * xv
                      + av * (vsup - vnom) + at * dtemp);
        isup  = i0 * (1.0 + i1 * xb + i2 * xb * xb + i3 * xv + i4 * xv * xv
                      + iv * (vsup - vnom) + it * dtemp);
        phase = 2.0 * `M_PI * idt(f, 0.0);

        V(outp, vss) <+ vcm + 0.5 * amp * sin(phase);
        V(outn, vss) <+ vcm - 0.5 * amp * sin(phase);
        I(vdd, vss)  <+ isup + cdec * ddt(V(vdd, vss));
        I(ibias, vss) <+ V(ibias, vss) / rib;
        I(b2, vss)   <+ V(b2, vss) / rpd;
        I(b1, vss)   <+ V(b1, vss) / rpd;
        I(b0, vss)   <+ V(b0, vss) / rpd;
    end
endmodule
