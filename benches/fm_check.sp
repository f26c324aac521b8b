* fm_check: an independent check of pn's largest FM group after the quiet
* set point, the varactor's gates (docs/blocks/pn.md). main's circuit
* (mid-band: code 4, vtune 0.9 V; supply through 1 ohm + 1 nH per rail;
* 100 fF MIM a side on the outputs), two 60 ns runs, each from its own DC
* point with main's 50 mV kick: clean, then with a DC current of istep into
* each gate node (the gates' resistors' noise is a current there). The post
* script (benches/fmcheck.py) reads K = df / dv (dv the gates' mean move over
* the last 20 ns, f over the same window, both from the runs themselves,
* not from pn's restored state) and, from the .noise at the DC point of the
* two gates' sum, L = (K/2)^2 S_sum / (2 df^2) at 100 kHz and 1 MHz, to set
* beside pn's 'varactor gates' group. Nothing here is read from pn.
.param istep=0
.csparam istepv=2u
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vddm 1n
rsn vssm vss1 1
lsn vss1 0 1n
vtun vt 0 0.9
rtun vt vtune 1k
rb2 vext b2 1k
rb1 b1 vssm 1k
rb0 b0 vssm 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
* the step into each gate node (zero in the clean run)
istp 0 xdut.xvar.gp dc {istep}
istn 0 xdut.xvar.gn dc {istep}
* the sum of the two gates for the .noise (a bench-side probe, no load)
esum gsum 0 vol='v(xdut.xvar.gp) + v(xdut.xvar.gn)'
vnin nin 0 dc 0 ac 1
rnin nin 0 1k
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.control
set num_threads=1
noise v(gsum) vnin dec 10 1e5 1e6
setplot previous
wrdata fmc_noise.dat onoise_spectrum
* the transients save only what the post script reads (.save would also
* drop the .noise's own vectors)
save v(xdut.tp) v(xdut.tn) v(xdut.xvar.gp) v(xdut.xvar.gn)
tran 2p 60n 40n 2p
write fmc_clean.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.gp) v(xdut.xvar.gn)
alterparam istep = $&istepv
reset
tran 2p 60n 40n 2p
write fmc_step.raw v(xdut.tp) v(xdut.tn) v(xdut.xvar.gp) v(xdut.xvar.gn)
.endc
.end
