v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -600 -360 0 0 {name=p_vcm lab=vcm}
C {opin.sym} -600 -320 0 0 {name=p_vcmi lab=vcmi}
C {opin.sym} -600 -280 0 0 {name=p_vbp1 lab=vbp1}
C {opin.sym} -600 -240 0 0 {name=p_vbpc1 lab=vbpc1}
C {opin.sym} -600 -200 0 0 {name=p_vbnc1 lab=vbnc1}
C {opin.sym} -600 -160 0 0 {name=p_vbn1 lab=vbn1}
C {opin.sym} -600 -120 0 0 {name=p_vbp2 lab=vbp2}
C {opin.sym} -600 -80 0 0 {name=p_vbpc2 lab=vbpc2}
C {opin.sym} -600 -40 0 0 {name=p_vbnc2 lab=vbnc2}
C {opin.sym} -600 0 0 0 {name=p_vbn2 lab=vbn2}
C {iopin.sym} -600 40 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 80 0 0 {name=p_vss lab=vss}
T {reference from ibias} -40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RM
w=0.5u
l=70u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=refg}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNMC
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
T {reference cascode, the resistor sets its margin} 265 32 0 0 0.15 0.15 {name=why_MNMC}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=refg}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=refm}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNMS
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=30.9u pd=30.9u}
T {reference mirror, same as the branch mirrors} 505 32 0 0 0.15 0.15 {name=why_MNMS}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=refm}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=refg}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=vss}
T {OTA1 PMOS bias} -40 110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPS1A
l=3u
w=30u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.625p ad=5.625p ps=39u pd=39u}
T {PMOS mirror, a 5 uA slice of the OTA1 sources} 25 232 0 0 0.15 0.15 {name=why_MPS1A}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=vbp1}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=psrc1a}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPC1A
l=1u
w=42u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.35p ad=7.35p ps=51.1u pd=51.1u}
T {PMOS cascode, a slice of the OTA1 cascodes} 265 232 0 0 0.15 0.15 {name=why_MPC1A}
C {lab_pin.sym} 260 170 0 1 {name=l15 lab=psrc1a}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vbpc1}
C {lab_pin.sym} 260 230 0 1 {name=l17 lab=vbp1}
C {lab_pin.sym} 260 200 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=RP1
w=0.5u
l=55u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {keeps the OTA1 sources 40 mV above Vdsat, leaving the cascodes room up to 0.75 V} 505 232 0 0 0.15 0.15 {name=why_RP1}
C {lab_pin.sym} 480 170 0 1 {name=l19 lab=vbp1}
C {lab_pin.sym} 480 230 0 1 {name=l20 lab=vbpc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 200 0 0 {name=MNC1A
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
T {NMOS cascode on the IBIAS gate line} 745 232 0 0 0.15 0.15 {name=why_MNC1A}
C {lab_pin.sym} 740 170 0 1 {name=l21 lab=vbpc1}
C {lab_pin.sym} 700 200 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 740 230 0 1 {name=l23 lab=nsrc1a}
C {lab_pin.sym} 740 200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=MNS1A
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=30.9u pd=30.9u}
T {NMOS mirror, copies IBIAS into the branch} 985 232 0 0 0.15 0.15 {name=why_MNS1A}
C {lab_pin.sym} 980 170 0 1 {name=l25 lab=nsrc1a}
C {lab_pin.sym} 940 200 0 0 {name=l26 lab=refg}
C {lab_pin.sym} 980 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 980 200 0 1 {name=l28 lab=vss}
T {OTA1 NMOS bias} -40 310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPS1B
l=3u
w=30u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.625p ad=5.625p ps=39u pd=39u}
T {PMOS mirror, a 5 uA slice of the OTA1 sources} 25 432 0 0 0.15 0.15 {name=why_MPS1B}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=vbp1}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=psrc1b}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=MPC1B
l=1u
w=42u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.35p ad=7.35p ps=51.1u pd=51.1u}
T {PMOS cascode, a slice of the OTA1 cascodes} 265 432 0 0 0.15 0.15 {name=why_MPC1B}
C {lab_pin.sym} 260 370 0 1 {name=l33 lab=psrc1b}
C {lab_pin.sym} 220 400 0 0 {name=l34 lab=vbpc1}
C {lab_pin.sym} 260 430 0 1 {name=l35 lab=vbnc1}
C {lab_pin.sym} 260 400 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/rppd.sym} 480 400 0 0 {name=RN1
w=0.5u
l=78u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 370 0 1 {name=l37 lab=vbnc1}
C {lab_pin.sym} 480 430 0 1 {name=l38 lab=vbn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 400 0 0 {name=MNC1B
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=10.6u pd=10.6u}
T {cascode of the vbn diode} 745 432 0 0 0.15 0.15 {name=why_MNC1B}
C {lab_pin.sym} 740 370 0 1 {name=l39 lab=vbn1}
C {lab_pin.sym} 700 400 0 0 {name=l40 lab=vbnc1}
C {lab_pin.sym} 740 430 0 1 {name=l41 lab=nsrc1b}
C {lab_pin.sym} 740 400 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=MNS1B
l=8u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {vbn diode, a 5 uA slice of the OTA1 sinks} 985 432 0 0 0.15 0.15 {name=why_MNS1B}
C {lab_pin.sym} 980 370 0 1 {name=l43 lab=nsrc1b}
C {lab_pin.sym} 940 400 0 0 {name=l44 lab=vbn1}
C {lab_pin.sym} 980 430 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 980 400 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CBN1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l47 lab=vbn1}
C {lab_pin.sym} 1200 430 0 1 {name=l48 lab=vss}
T {OTA2 PMOS bias} -40 510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPS2A
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.9u pd=24.9u}
T {PMOS mirror, long L for matching} 25 632 0 0 0.15 0.15 {name=why_MPS2A}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vbp2}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=psrc2a}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MPC2A
l=1u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.5u pd=41.5u}
T {PMOS cascode, wide for a low Vdsat} 265 632 0 0 0.15 0.15 {name=why_MPC2A}
C {lab_pin.sym} 260 570 0 1 {name=l53 lab=psrc2a}
C {lab_pin.sym} 220 600 0 0 {name=l54 lab=vbpc2}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=vbp2}
C {lab_pin.sym} 260 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/rppd.sym} 480 600 0 0 {name=RP2
w=0.5u
l=78u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 570 0 1 {name=l57 lab=vbp2}
C {lab_pin.sym} 480 630 0 1 {name=l58 lab=vbpc2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNC2A
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=20.6u pd=20.6u}
T {NMOS cascode on the IBIAS gate line} 745 632 0 0 0.15 0.15 {name=why_MNC2A}
C {lab_pin.sym} 740 570 0 1 {name=l59 lab=vbpc2}
C {lab_pin.sym} 700 600 0 0 {name=l60 lab=ibias}
C {lab_pin.sym} 740 630 0 1 {name=l61 lab=nsrc2a}
C {lab_pin.sym} 740 600 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNS2A
l=2u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=30.9u pd=30.9u}
T {NMOS mirror, copies IBIAS into the branch} 985 632 0 0 0.15 0.15 {name=why_MNS2A}
C {lab_pin.sym} 980 570 0 1 {name=l63 lab=nsrc2a}
C {lab_pin.sym} 940 600 0 0 {name=l64 lab=refg}
C {lab_pin.sym} 980 630 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l66 lab=vss}
T {OTA2 NMOS bias} -40 710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPS2B
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.6p ad=3.6p ps=24.9u pd=24.9u}
T {PMOS mirror, long L for matching} 25 832 0 0 0.15 0.15 {name=why_MPS2B}
C {lab_pin.sym} 20 770 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=vbp2}
C {lab_pin.sym} 20 830 0 1 {name=l69 lab=psrc2b}
C {lab_pin.sym} 20 800 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MPC2B
l=1u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6p ad=6p ps=41.5u pd=41.5u}
T {PMOS cascode, wide for a low Vdsat} 265 832 0 0 0.15 0.15 {name=why_MPC2B}
C {lab_pin.sym} 260 770 0 1 {name=l71 lab=psrc2b}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=vbpc2}
C {lab_pin.sym} 260 830 0 1 {name=l73 lab=vbnc2}
C {lab_pin.sym} 260 800 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=RN2
w=0.5u
l=78u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 480 770 0 1 {name=l75 lab=vbnc2}
C {lab_pin.sym} 480 830 0 1 {name=l76 lab=vbn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MNC2B
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.9u pd=12.9u}
T {cascode of the vbn diode} 745 832 0 0 0.15 0.15 {name=why_MNC2B}
C {lab_pin.sym} 740 770 0 1 {name=l77 lab=vbn2}
C {lab_pin.sym} 700 800 0 0 {name=l78 lab=vbnc2}
C {lab_pin.sym} 740 830 0 1 {name=l79 lab=nsrc2b}
C {lab_pin.sym} 740 800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNS2B
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
T {vbn diode, its ratio to the OTA sinks sets their current} 985 832 0 0 0.15 0.15 {name=why_MNS2B}
C {lab_pin.sym} 980 770 0 1 {name=l81 lab=nsrc2b}
C {lab_pin.sym} 940 800 0 0 {name=l82 lab=vbn2}
C {lab_pin.sym} 980 830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 980 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=CBN2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l85 lab=vbn2}
C {lab_pin.sym} 1200 830 0 1 {name=l86 lab=vss}
T {VCMI divider} -40 910 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RV1
w=0.5u
l=290u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 970 0 1 {name=l87 lab=vcm}
C {lab_pin.sym} 0 1030 0 1 {name=l88 lab=vcmi}
C {sg13g2_pr/rppd.sym} 240 1000 0 0 {name=RV2
w=0.5u
l=290u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 240 970 0 1 {name=l89 lab=vcmi}
C {lab_pin.sym} 240 1030 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1000 0 0 {name=CV
model=cap_cmim
w=36u
l=36u
m=2
spiceprefix=X}
C {lab_pin.sym} 480 970 0 1 {name=l91 lab=vcmi}
C {lab_pin.sym} 480 1030 0 1 {name=l92 lab=vss}
