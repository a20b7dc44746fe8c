.subckt ota2 inp inn outp outn cmfb cmfbgate vcm vbp vbpc vbnc vbn p1 p1_b p2 p2_b vdda vss

* tail, 320 uA at tt
* Sized for the 2.1 pF that the seven comparator input filters put on each output.
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=204 l=1 ad=59.16 as=59.16 pd=408.58 ps=408.58

* input pair, short and wide, gm 1.4 mS at tt, well on the common source
* Kept at its width so that its gate capacitance does not eat the feedback factor.
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58

* folding sources, 330 uA each
xfoldn foldn cmfbgate vss vss sky130_fd_pr__nfet_01v8 w=76 l=3 ad=22.04 as=22.04 pd=152.58 ps=152.58
xfoldp foldp cmfbgate vss vss sky130_fd_pr__nfet_01v8 w=76 l=3 ad=22.04 as=22.04 pd=152.58 ps=152.58

* nmos cascodes, 160 uA
xcasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* pmos sources and cascodes
xsrcn srcn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
xsrcp srcp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=104 l=1 ad=30.16 as=30.16 pd=208.58 ps=208.58
xpcasn outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpcasp outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* common-mode feedback
* The sensed node and the gate of the folding sources are separate ports, joined
* at the level above, so that a testbench can break the common-mode loop there.

* sense 0.13 pF and refresh 0.05 pF per side
xsensep outp cmfb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsensen outn cmfb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrefreshp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrefreshn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh switches, on the outputs in phi1 and on vcm and vbn in phi2
* Minimum size, since they move only the refresh charge within a phase.
xsw1tpn outp p1 rtopp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1tpp outp p1_b rtopp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1bpn cmfb p1 rbotp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1bpp cmfb p1_b rbotp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2tpn vcm p2 rtopp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2tpp vcm p2_b rtopp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2bpn vbn p2 rbotp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2bpp vbn p2_b rbotp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1tnn outn p1 rtopn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1tnp outn p1_b rtopn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1bnn cmfb p1 rbotn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1bnp cmfb p1_b rbotn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2tnn vcm p2 rtopn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2tnp vcm p2_b rtopn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2bnn vbn p2 rbotn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2bnp vbn p2_b rbotn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwireoutp outp vss 10f
cwireoutn outn vss 10f
cwirecmfb cmfb vss 5f

.ends ota2
