* tune: band codes 0-7 x vtune 0.2 / 0.9 / 1.6 V, 24 points. Each point is
* its own transient from its own DC operating point with the usual 50 mV
* differential kick (design review R14): the varactor's and the band cells'
* bias nodes start where the macro holds them for that code and vtune, not
* where the previous point left them. Each runs {tpt} and is measured over
* its last 10 ns. Bench sources as in main: supply through 1 ohm + 1 nH per
* rail, vtune and band pins through 1 kohm (a band pin follows vext when its
* bit is set, else sits at vssm), ibias 100 uA with 1 Mohm beside it, 100 fF
* MIM loads. The points run one after another in this one deck: the figures
* (coverage, overlap, the worst swing and stress) need all of them, and
* signoff runs a deck's corners side by side.
* benches/oscmeas.py (post script) reads tune0.raw .. tune23.raw (code =
* index / 3, vtune 0.2, 0.9, 1.6 in turn), checks from each file's own
* sources that it holds that point, checks each point's oscillation and
* prints f_lo_ghz f_hi_ghz overlap_min_pct swing_min_vpk swing_max_vpk, and
* vstress_v and var_vstress_v, the largest terminal-pair voltage of any MOS
* and of a varactor MOS over all points.
.param tpt=40n tmeas=10n
.csparam tpt={tpt} tfrom={tpt-tmeas}
.param vtv=0.2 b2v=0 b1v=0 b0v=0
vsup vext 0 {vdd}
rsp vext vdd1 1
lsp vdd1 vddm 1n
rsn vssm vss1 1
lsn vss1 0 1n
vtun vt 0 {vtv}
rtun vt vtune 1k
eb2 b2s vssm vext vssm {b2v}
eb1 b1s vssm vext vssm {b1v}
eb0 b0s vssm vext vssm {b0v}
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k
ibias vext ibias 100u
rbias vext ibias 1meg
xcop outp vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcon outn vssm sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xdut vddm vssm vtune b2 b1 b0 ibias outp outn kumtank
.include ../cells/kumtank.sp
.include stress_saves.inc
.ic v(xdut.tp)={vdd/2+0.025} v(xdut.tn)={vdd/2-0.025}
.control
set num_threads=1
setplot const
let idx = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      foreach vt 0.2 0.9 1.6
        alterparam b2v = $b2
        alterparam b1v = $b1
        alterparam b0v = $b0
        alterparam vtv = $vt
        reset
        tran 4p $&tpt $&tfrom 2p
        write tune{$&idx}.raw
        setplot const
        let idx = idx + 1
      end
    end
  end
end
.endc
.end
