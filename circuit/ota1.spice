.subckt ota1 inp inn outp outn cmfb cmfbgate vcm vbp vbpc vbnc vbn p1 p1_b p2 p2_b vdda vss

* tail, 169 uA at tt from the 12.5 uA bias unit
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=108 l=1 ad=31.32 as=31.32 pd=216.58 ps=216.58

* input pair, gm 0.99 mS at tt and 0.75 mS at ss_hot, well on the common source
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.8 ad=40.6 as=40.6 pd=280.58 ps=280.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.8 ad=40.6 as=40.6 pd=280.58 ps=280.58

* folding sources, 160 uA each at gm/id near 6 and large area against flicker noise
xfoldn foldn cmfbgate vss vss sky130_fd_pr__nfet_01v8 w=38 l=3 ad=11.02 as=11.02 pd=76.58 ps=76.58
xfoldp foldp cmfbgate vss vss sky130_fd_pr__nfet_01v8 w=38 l=3 ad=11.02 as=11.02 pd=76.58 ps=76.58

* nmos cascodes, 76 uA
xcasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos sources and cascodes, vdsat near 0.25 V to keep the output swing
xsrcn srcn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
xsrcp srcp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=54 l=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
xpcasn outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpcasp outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* common-mode feedback
* The sensed node and the gate of the folding sources are separate ports, joined
* at the level above, so that a testbench can break the common-mode loop there.

* sense 0.4 pF and refresh 0.1 pF per side
xsensep outp cmfb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xsensen outn cmfb sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrefreshp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrefreshn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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

.ends ota1
