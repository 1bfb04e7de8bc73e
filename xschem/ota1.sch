v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p_inn lab=inn}
C {opin.sym} -600 -320 0 0 {name=p_outp lab=outp}
C {opin.sym} -600 -280 0 0 {name=p_outn lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -600 -200 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -600 -160 0 0 {name=p_vbpc lab=vbpc}
C {ipin.sym} -600 -120 0 0 {name=p_vbnc lab=vbnc}
C {ipin.sym} -600 -80 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -600 -40 0 0 {name=p_ph1 lab=ph1}
C {ipin.sym} -600 0 0 0 {name=p_ph1b lab=ph1b}
C {ipin.sym} -600 40 0 0 {name=p_ph2 lab=ph2}
C {ipin.sym} -600 80 0 0 {name=p_ph2b lab=ph2b}
C {ipin.sym} -600 100 0 0 {name=p_rst lab=rst}
C {iopin.sym} -600 120 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -600 160 0 0 {name=p_vss lab=vss}
T {input pair 288 um2, sources 216 um2 and sinks 230 um2 each, sized for noise within the 1.08 V headroom} -40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPT
l=3u
w=144u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.95p ad=22.95p ps=158.1u pd=158.1u}
T {tail, 24 uA, same L and density as the sources} 25 32 0 0 0.15 0.15 {name=why_MPT}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPI1
l=2u
w=144u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.95p ad=22.95p ps=158.1u pd=158.1u}
T {input, 288 um2 in weak inversion for low noise, even fingers to interdigitate} 265 32 0 0 0.15 0.15 {name=why_MPI1}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=folda}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MPI2
l=2u
w=144u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.95p ad=22.95p ps=158.1u pd=158.1u}
T {input, 288 um2 in weak inversion for low noise, even fingers to interdigitate} 505 32 0 0 0.15 0.15 {name=why_MPI2}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=foldb}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNS1
l=8u
w=28.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.5u pd=37.5u}
T {sink, 230 um2 for flicker, W/L 3.6 for a low gm within 0.26 V} 745 32 0 0 0.15 0.15 {name=why_MNS1}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=folda}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=cmc}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNS2
l=8u
w=28.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.4p ad=5.4p ps=37.5u pd=37.5u}
T {sink, 230 um2 for flicker, W/L 3.6 for a low gm within 0.26 V} 985 32 0 0 0.15 0.15 {name=why_MNS2}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=foldb}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=cmc}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNC1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=30.9u pd=30.9u}
T {cascode, weak inversion for a low Vdsat at 0.45 V out} 1225 32 0 0 0.15 0.15 {name=why_MNC1}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=boosta}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=folda}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNC2
l=1u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.5p ad=4.5p ps=30.9u pd=30.9u}
T {cascode, weak inversion for a low Vdsat at 0.45 V out} 1465 32 0 0 0.15 0.15 {name=why_MNC2}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=boostb}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=foldb}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPC1
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.5p ad=16.5p ps=113.3u pd=113.3u}
T {cascode, W/L 100 for a 0.13 V Vdsat at 0.75 V out and 1.08 V} 1705 32 0 0 0.15 0.15 {name=why_MPC1}
C {lab_pin.sym} 1700 -30 0 1 {name=l29 lab=srca}
C {lab_pin.sym} 1660 0 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 1700 30 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1700 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPC2
l=1u
w=100u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.5p ad=16.5p ps=113.3u pd=113.3u}
T {cascode, W/L 100 for a 0.13 V Vdsat at 0.75 V out and 1.08 V} 25 232 0 0 0.15 0.15 {name=why_MPC2}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=srcb}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 200 0 0 {name=MPS1
l=3u
w=72u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.15p ad=12.15p ps=83.7u pd=83.7u}
T {source, 12 uA, 216 um2 for flicker, W/L 24 for a 0.16 V Vdsat} 265 232 0 0 0.15 0.15 {name=why_MPS1}
C {lab_pin.sym} 260 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 260 230 0 1 {name=l39 lab=srca}
C {lab_pin.sym} 260 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 200 0 0 {name=MPS2
l=3u
w=72u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=12.15p ad=12.15p ps=83.7u pd=83.7u}
T {source, 12 uA, 216 um2 for flicker, W/L 24 for a 0.16 V Vdsat} 505 232 0 0 0.15 0.15 {name=why_MPS2}
C {lab_pin.sym} 500 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 460 200 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 500 230 0 1 {name=l43 lab=srcb}
C {lab_pin.sym} 500 200 0 1 {name=l44 lab=vdd}
T {regulated NMOS cascodes, for gain at 0.6 V output common mode} -40 310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB1
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
T {gain booster, W/L 2 puts the fold node near 0.27 V} 25 432 0 0 0.15 0.15 {name=why_MNB1}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=boosta}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=folda}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=MNB2
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
T {gain booster, W/L 2 puts the fold node near 0.27 V} 265 432 0 0 0.15 0.15 {name=why_MNB2}
C {lab_pin.sym} 260 370 0 1 {name=l49 lab=boostb}
C {lab_pin.sym} 220 400 0 0 {name=l50 lab=foldb}
C {lab_pin.sym} 260 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 260 400 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 400 0 0 {name=MPB1
l=3u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=2.7p ps=18.6u pd=18.6u}
T {booster load, 1.5 uA, an eighth of a source} 505 432 0 0 0.15 0.15 {name=why_MPB1}
C {lab_pin.sym} 500 370 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 460 400 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 500 430 0 1 {name=l55 lab=boosta}
C {lab_pin.sym} 500 400 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPB2
l=3u
w=9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.7p ad=2.7p ps=18.6u pd=18.6u}
T {booster load, 1.5 uA, an eighth of a source} 745 432 0 0 0.15 0.15 {name=why_MPB2}
C {lab_pin.sym} 740 370 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 740 430 0 1 {name=l59 lab=boostb}
C {lab_pin.sym} 740 400 0 1 {name=l60 lab=vdd}
T {switched-capacitor common-mode feedback} -40 510 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CC1
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 0 630 0 1 {name=l62 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=CC2
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 240 630 0 1 {name=l64 lab=cmc}
C {sg13g2_pr/cap_cmim.sym} 480 600 0 0 {name=CS1
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X}
C {lab_pin.sym} 480 570 0 1 {name=l65 lab=topa}
C {lab_pin.sym} 480 630 0 1 {name=l66 lab=bota}
C {sg13g2_pr/cap_cmim.sym} 720 600 0 0 {name=CS2
model=cap_cmim
w=12.9u
l=12.9u
m=1
spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l67 lab=topb}
C {lab_pin.sym} 720 630 0 1 {name=l68 lab=botb}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 600 0 0 {name=MNR1
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB refresh switch, small for low injection} 985 632 0 0 0.15 0.15 {name=why_MNR1}
C {lab_pin.sym} 980 570 0 1 {name=l69 lab=topa}
C {lab_pin.sym} 940 600 0 0 {name=l70 lab=ph1}
C {lab_pin.sym} 980 630 0 1 {name=l71 lab=vcm}
C {lab_pin.sym} 980 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MPR1
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB refresh switch, small for low injection} 1225 632 0 0 0.15 0.15 {name=why_MPR1}
C {lab_pin.sym} 1220 570 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=ph1b}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=topa}
C {lab_pin.sym} 1220 600 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=MNR2
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB refresh switch, small for low injection} 1465 632 0 0 0.15 0.15 {name=why_MNR2}
C {lab_pin.sym} 1460 570 0 1 {name=l77 lab=bota}
C {lab_pin.sym} 1420 600 0 0 {name=l78 lab=ph1}
C {lab_pin.sym} 1460 630 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 1460 600 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=MPR2
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB refresh switch, small for low injection} 1705 632 0 0 0.15 0.15 {name=why_MPR2}
C {lab_pin.sym} 1700 570 0 1 {name=l81 lab=vbn}
C {lab_pin.sym} 1660 600 0 0 {name=l82 lab=ph1b}
C {lab_pin.sym} 1700 630 0 1 {name=l83 lab=bota}
C {lab_pin.sym} 1700 600 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNR3
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB refresh switch, small for low injection} 25 832 0 0 0.15 0.15 {name=why_MNR3}
C {lab_pin.sym} 20 770 0 1 {name=l85 lab=topb}
C {lab_pin.sym} -20 800 0 0 {name=l86 lab=ph1}
C {lab_pin.sym} 20 830 0 1 {name=l87 lab=vcm}
C {lab_pin.sym} 20 800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=MPR3
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB refresh switch, small for low injection} 265 832 0 0 0.15 0.15 {name=why_MPR3}
C {lab_pin.sym} 260 770 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 220 800 0 0 {name=l90 lab=ph1b}
C {lab_pin.sym} 260 830 0 1 {name=l91 lab=topb}
C {lab_pin.sym} 260 800 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 800 0 0 {name=MNR4
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB refresh switch, small for low injection} 505 832 0 0 0.15 0.15 {name=why_MNR4}
C {lab_pin.sym} 500 770 0 1 {name=l93 lab=botb}
C {lab_pin.sym} 460 800 0 0 {name=l94 lab=ph1}
C {lab_pin.sym} 500 830 0 1 {name=l95 lab=vbn}
C {lab_pin.sym} 500 800 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=MPR4
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB refresh switch, small for low injection} 745 832 0 0 0.15 0.15 {name=why_MPR4}
C {lab_pin.sym} 740 770 0 1 {name=l97 lab=vbn}
C {lab_pin.sym} 700 800 0 0 {name=l98 lab=ph1b}
C {lab_pin.sym} 740 830 0 1 {name=l99 lab=botb}
C {lab_pin.sym} 740 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 800 0 0 {name=MNF1
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB transfer switch, small for low injection} 985 832 0 0 0.15 0.15 {name=why_MNF1}
C {lab_pin.sym} 980 770 0 1 {name=l101 lab=topa}
C {lab_pin.sym} 940 800 0 0 {name=l102 lab=ph2}
C {lab_pin.sym} 980 830 0 1 {name=l103 lab=outp}
C {lab_pin.sym} 980 800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPF1
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB transfer switch, small for low injection} 1225 832 0 0 0.15 0.15 {name=why_MPF1}
C {lab_pin.sym} 1220 770 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 1180 800 0 0 {name=l106 lab=ph2b}
C {lab_pin.sym} 1220 830 0 1 {name=l107 lab=topa}
C {lab_pin.sym} 1220 800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 800 0 0 {name=MNF2
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB transfer switch, small for low injection} 1465 832 0 0 0.15 0.15 {name=why_MNF2}
C {lab_pin.sym} 1460 770 0 1 {name=l109 lab=bota}
C {lab_pin.sym} 1420 800 0 0 {name=l110 lab=ph2}
C {lab_pin.sym} 1460 830 0 1 {name=l111 lab=cmc}
C {lab_pin.sym} 1460 800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=MPF2
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB transfer switch, small for low injection} 1705 832 0 0 0.15 0.15 {name=why_MPF2}
C {lab_pin.sym} 1700 770 0 1 {name=l113 lab=cmc}
C {lab_pin.sym} 1660 800 0 0 {name=l114 lab=ph2b}
C {lab_pin.sym} 1700 830 0 1 {name=l115 lab=bota}
C {lab_pin.sym} 1700 800 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNF3
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB transfer switch, small for low injection} 25 1032 0 0 0.15 0.15 {name=why_MNF3}
C {lab_pin.sym} 20 970 0 1 {name=l117 lab=topb}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=ph2}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=outn}
C {lab_pin.sym} 20 1000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1000 0 0 {name=MPF3
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB transfer switch, small for low injection} 265 1032 0 0 0.15 0.15 {name=why_MPF3}
C {lab_pin.sym} 260 970 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 220 1000 0 0 {name=l122 lab=ph2b}
C {lab_pin.sym} 260 1030 0 1 {name=l123 lab=topb}
C {lab_pin.sym} 260 1000 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=MNF4
l=0.3u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {CMFB transfer switch, small for low injection} 505 1032 0 0 0.15 0.15 {name=why_MNF4}
C {lab_pin.sym} 500 970 0 1 {name=l125 lab=botb}
C {lab_pin.sym} 460 1000 0 0 {name=l126 lab=ph2}
C {lab_pin.sym} 500 1030 0 1 {name=l127 lab=cmc}
C {lab_pin.sym} 500 1000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=MPF4
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {CMFB transfer switch, small for low injection} 745 1032 0 0 0.15 0.15 {name=why_MPF4}
C {lab_pin.sym} 740 970 0 1 {name=l129 lab=cmc}
C {lab_pin.sym} 700 1000 0 0 {name=l130 lab=ph2b}
C {lab_pin.sym} 740 1030 0 1 {name=l131 lab=botb}
C {lab_pin.sym} 740 1000 0 1 {name=l132 lab=vdd}
T {reset tie of the CMFB node} -40 1110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNT
l=0.3u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {ties cmc to vbn in reset, NMOS alone since vbn sits low, minimum size for little injection} 25 1232 0 0 0.15 0.15 {name=why_MNT}
C {lab_pin.sym} 20 1170 0 1 {name=l133 lab=cmc}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 20 1230 0 1 {name=l135 lab=vbn}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=vss}
