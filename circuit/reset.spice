.subckt reset_tg a b on on_b vddd vss wn=0.42 wp=1
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a on_b b vddd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends reset_tg

.subckt reset outp outn sump sumn cmfb reference vcm vrefn hold hold_b vddd vss wn=0.42 wp=1

* outputs to VCM
xoutp outp vcm hold hold_b vddd vss reset_tg wn={wn} wp={wp}
xoutn outn vcm hold hold_b vddd vss reset_tg wn={wn} wp={wp}

* summing nodes to VREFN
xsump sump vrefn hold hold_b vddd vss reset_tg
xsumn sumn vrefn hold hold_b vddd vss reset_tg

* common-mode control node to its reference
* With the outputs at VCM this leaves the sense capacitors holding their settled charge.
xcmfb cmfb reference hold hold_b vddd vss reset_tg

.ends reset
