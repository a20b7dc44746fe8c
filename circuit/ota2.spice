.subckt ota2 inp inn outp outn cmfb cmfbgate reference vcm vbp vbn p1 p1_b p2 p2_b vdda vss

* tail, 100 uA at tt, eight bias units
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* input pair, short and wide, well on the common source
* Kept at its width so that its gate capacitance does not eat the feedback factor.
xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58
xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 ad=20.3 as=20.3 pd=140.58 ps=140.58

* folding sources, 100 uA each, wide for a low saturation voltage
xfoldn foldn cmfbgate vss vss sky130_fd_pr__nfet_01v8 w=56 l=3 ad=16.24 as=16.24 pd=112.58 ps=112.58
xfoldp foldp cmfbgate vss vss sky130_fd_pr__nfet_01v8 w=56 l=3 ad=16.24 as=16.24 pd=112.58 ps=112.58

* nmos cascodes, 50 uA
xcasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pmos sources, four bias units, and cascodes wide for the swing of Q above VCM
xsrcn srcn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsrcp srcp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpcasn outn vbpc srcn vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xpcasp outp vbpc srcp vdda sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58

* pmos cascode gate, 5.5 uA, diode at the cascodes' current density
* The resistor drop sets the drain-source voltage of the sources, 0.40 V at ss_hot. It follows
* their saturation voltage over temperature, because the bias current goes as 1/(mobility R^2).
xrpc vdda pcdrop vss sky130_fd_pr__res_high_po w=0.69 l=130
xpcdiode vbpc vbpc pcdrop vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpcsink vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.44 as=0.44 pd=3.58 ps=3.58

* nmos cascode gate, 5.3 uA, diode at the cascodes' current density
* The resistor drop puts the folding sources' drains at 0.39 V at ss_hot, low for the swing
* of Q below VCM.
xncsource vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3.25 l=1 ad=0.94 as=0.94 pd=7.08 ps=7.08
xncdiode vbnc vbnc ncdrop vss sky130_fd_pr__nfet_01v8_lvt w=1.27 l=0.5 ad=0.37 as=0.37 pd=3.12 ps=3.12
xrnc ncdrop vss vss sky130_fd_pr__res_high_po w=0.69 l=120

* replica half-cell, 1/8 scale, for the common-mode reference
* The folding source is diode-connected through the cascode, so the reference is the gate
* voltage at which the folding sources take both currents with the outputs near VCM. One
* bias unit stands for a source and half the tail, so that every device that sets the current
* sits in the same model bin as its original. It is 0.25 um wider than a unit, because half
* of its current stands for the tail, whose drain sits about 0.45 V lower.
xrepsrc repsrc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8.25 l=1 ad=2.39 as=2.39 pd=17.08 ps=17.08
xreppcas reference vbpc repsrc vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrepcas reference vbnc repfold vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrepfold repfold reference vss vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58

* reference bypass, 0.2 pF against the refresh charge
xrepbypass reference vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* common-mode feedback
* The sensed node and the gate of the folding sources are separate ports, joined
* at the level above, so that a testbench can break the common-mode loop there.

* sense 0.13 pF and refresh 0.05 pF per side
xsensep outp cmfb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsensen outn cmfb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrefreshp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrefreshn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh switches, on the outputs in phi1 and on vcm and the reference in phi2
* Minimum size, since they move only the refresh charge within a phase.
xsw1tpn outp p1 rtopp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1tpp outp p1_b rtopp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1bpn cmfb p1 rbotp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1bpp cmfb p1_b rbotp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2tpn vcm p2 rtopp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2tpp vcm p2_b rtopp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2bpn reference p2 rbotp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2bpp reference p2_b rbotp vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1tnn outn p1 rtopn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1tnp outn p1_b rtopn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1bnn cmfb p1 rbotn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw1bnp cmfb p1_b rbotn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2tnn vcm p2 rtopn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2tnp vcm p2_b rtopn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2bnn reference p2 rbotn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2bnp reference p2_b rbotn vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
cwireoutp outp vss 10f
cwireoutn outn vss 10f
cwirecmfb cmfb vss 5f
cwirereference reference vss 5f

.ends ota2
