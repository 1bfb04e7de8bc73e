v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -580 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -540 0 0 {name=p_ph1 lab=ph1}
C {opin.sym} -400 -500 0 0 {name=p_ph1b lab=ph1b}
C {opin.sym} -400 -460 0 0 {name=p_ph1d lab=ph1d}
C {opin.sym} -400 -420 0 0 {name=p_ph1db lab=ph1db}
C {opin.sym} -400 -380 0 0 {name=p_ph2 lab=ph2}
C {opin.sym} -400 -340 0 0 {name=p_ph2b lab=ph2b}
C {opin.sym} -400 -300 0 0 {name=p_ph2d lab=ph2d}
C {opin.sym} -400 -260 0 0 {name=p_ph2db lab=ph2db}
C {iopin.sym} -400 -220 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p_vss lab=vss}
T {cross-coupled NANDs} -40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPCLK
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {clock input inverter, minimum size} 25 32 0 0 0.15 0.15 {name=why_MPCLK}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=clkn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MNCLK
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {clock input inverter, minimum size} 245 32 0 0 0.15 0.15 {name=why_MNCLK}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=clkn}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPN10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 465 32 0 0 0.15 0.15 {name=why_MPN10}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MPN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 685 32 0 0 0.15 0.15 {name=why_MPN11}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=ph2db}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=n1}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MNN10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 905 32 0 0 0.15 0.15 {name=why_MNN10}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=n1_s0}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNN11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 1125 32 0 0 0.15 0.15 {name=why_MNN11}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=n1_s0}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=ph2db}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MPN20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 1345 32 0 0 0.15 0.15 {name=why_MPN20}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=clkn}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MPN21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 1565 32 0 0 0.15 0.15 {name=why_MPN21}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=ph1db}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNN20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 25 192 0 0 0.15 0.15 {name=why_MNN20}
C {lab_pin.sym} 20 130 0 1 {name=l33 lab=n2}
C {lab_pin.sym} -20 160 0 0 {name=l34 lab=clkn}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=n2_s0}
C {lab_pin.sym} 20 160 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 160 0 0 {name=MNN21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {cross-coupled NAND, minimum size} 245 192 0 0 0.15 0.15 {name=why_MNN21}
C {lab_pin.sym} 240 130 0 1 {name=l37 lab=n2_s0}
C {lab_pin.sym} 200 160 0 0 {name=l38 lab=ph1db}
C {lab_pin.sym} 240 190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 240 160 0 1 {name=l40 lab=vss}
T {phase 1: RC delay, restoring inverter, complement and phase drivers} -40 390 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RA1
w=0.5u
l=86u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {delay resistor, about 45 kohm, sets the non-overlap with the capacitor} 25 512 0 0 0.15 0.15 {name=why_RA1}
C {lab_pin.sym} 0 450 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 0 510 0 1 {name=l42 lab=p1_ra}
C {sg13g2_pr/cap_cmim.sym} 220 480 0 0 {name=CA1
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
T {delay capacitor, 74 fF} 245 512 0 0 0.15 0.15 {name=why_CA1}
C {lab_pin.sym} 220 450 0 1 {name=l43 lab=p1_ra}
C {lab_pin.sym} 220 510 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=MPA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {restoring inverter after the RC delay} 465 512 0 0 0.15 0.15 {name=why_MPA1}
C {lab_pin.sym} 460 450 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l46 lab=p1_ra}
C {lab_pin.sym} 460 510 0 1 {name=l47 lab=p1_a}
C {lab_pin.sym} 460 480 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter after the RC delay} 685 512 0 0 0.15 0.15 {name=why_MNA1}
C {lab_pin.sym} 680 450 0 1 {name=l49 lab=p1_a}
C {lab_pin.sym} 640 480 0 0 {name=l50 lab=p1_ra}
C {lab_pin.sym} 680 510 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 680 480 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 480 0 0 {name=MPS1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {split inverter for the phase, small so both drivers switch together} 905 512 0 0 0.15 0.15 {name=why_MPS1}
C {lab_pin.sym} 900 450 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 860 480 0 0 {name=l54 lab=p1_a}
C {lab_pin.sym} 900 510 0 1 {name=l55 lab=p1_s}
C {lab_pin.sym} 900 480 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MNS1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {split inverter for the phase, small so both drivers switch together} 1125 512 0 0 0.15 0.15 {name=why_MNS1}
C {lab_pin.sym} 1120 450 0 1 {name=l57 lab=p1_s}
C {lab_pin.sym} 1080 480 0 0 {name=l58 lab=p1_a}
C {lab_pin.sym} 1120 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 480 0 0 {name=MPE1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, 6u/3u for sub-ns edges into the switches} 1345 512 0 0 0.15 0.15 {name=why_MPE1}
C {lab_pin.sym} 1340 450 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1300 480 0 0 {name=l62 lab=p1_a}
C {lab_pin.sym} 1340 510 0 1 {name=l63 lab=ph1b}
C {lab_pin.sym} 1340 480 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 480 0 0 {name=MNE1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, 6u/3u for sub-ns edges into the switches} 1565 512 0 0 0.15 0.15 {name=why_MNE1}
C {lab_pin.sym} 1560 450 0 1 {name=l65 lab=ph1b}
C {lab_pin.sym} 1520 480 0 0 {name=l66 lab=p1_a}
C {lab_pin.sym} 1560 510 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1560 480 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPD1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {phase driver, same as the complement driver} 25 672 0 0 0.15 0.15 {name=why_MPD1}
C {lab_pin.sym} 20 610 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l70 lab=p1_s}
C {lab_pin.sym} 20 670 0 1 {name=l71 lab=ph1}
C {lab_pin.sym} 20 640 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 640 0 0 {name=MND1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {phase driver, same as the complement driver} 245 672 0 0 0.15 0.15 {name=why_MND1}
C {lab_pin.sym} 240 610 0 1 {name=l73 lab=ph1}
C {lab_pin.sym} 200 640 0 0 {name=l74 lab=p1_s}
C {lab_pin.sym} 240 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 240 640 0 1 {name=l76 lab=vss}
T {delayed phase 1: RC delay from the complement, restoring inverter and drivers} -40 870 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=RB1
w=0.5u
l=44u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {delay resistor, about 23 kohm, sets the ph1d lag with the capacitor} 25 992 0 0 0.15 0.15 {name=why_RB1}
C {lab_pin.sym} 0 930 0 1 {name=l77 lab=ph1b}
C {lab_pin.sym} 0 990 0 1 {name=l78 lab=p1_rb}
C {sg13g2_pr/cap_cmim.sym} 220 960 0 0 {name=CB1
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
T {delay capacitor, 74 fF} 245 992 0 0 0.15 0.15 {name=why_CB1}
C {lab_pin.sym} 220 930 0 1 {name=l79 lab=p1_rb}
C {lab_pin.sym} 220 990 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=MPB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {restoring inverter after the RC delay} 465 992 0 0 0.15 0.15 {name=why_MPB1}
C {lab_pin.sym} 460 930 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l82 lab=p1_rb}
C {lab_pin.sym} 460 990 0 1 {name=l83 lab=p1_b}
C {lab_pin.sym} 460 960 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MNB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter after the RC delay} 685 992 0 0 0.15 0.15 {name=why_MNB1}
C {lab_pin.sym} 680 930 0 1 {name=l85 lab=p1_b}
C {lab_pin.sym} 640 960 0 0 {name=l86 lab=p1_rb}
C {lab_pin.sym} 680 990 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 680 960 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPSD1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {split inverter for the delayed phase, small so both drivers switch together} 905 992 0 0 0.15 0.15 {name=why_MPSD1}
C {lab_pin.sym} 900 930 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 860 960 0 0 {name=l90 lab=p1_b}
C {lab_pin.sym} 900 990 0 1 {name=l91 lab=p1_sd}
C {lab_pin.sym} 900 960 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNSD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {split inverter for the delayed phase, small so both drivers switch together} 1125 992 0 0 0.15 0.15 {name=why_MNSD1}
C {lab_pin.sym} 1120 930 0 1 {name=l93 lab=p1_sd}
C {lab_pin.sym} 1080 960 0 0 {name=l94 lab=p1_b}
C {lab_pin.sym} 1120 990 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MPED1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, also the NAND feedback, 6u/3u for sub-ns edges} 1345 992 0 0 0.15 0.15 {name=why_MPED1}
C {lab_pin.sym} 1340 930 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1300 960 0 0 {name=l98 lab=p1_b}
C {lab_pin.sym} 1340 990 0 1 {name=l99 lab=ph1db}
C {lab_pin.sym} 1340 960 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MNED1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, also the NAND feedback, 6u/3u for sub-ns edges} 1565 992 0 0 0.15 0.15 {name=why_MNED1}
C {lab_pin.sym} 1560 930 0 1 {name=l101 lab=ph1db}
C {lab_pin.sym} 1520 960 0 0 {name=l102 lab=p1_b}
C {lab_pin.sym} 1560 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1560 960 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPDD1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {delayed phase driver, same as the complement driver} 25 1152 0 0 0.15 0.15 {name=why_MPDD1}
C {lab_pin.sym} 20 1090 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l106 lab=p1_sd}
C {lab_pin.sym} 20 1150 0 1 {name=l107 lab=ph1d}
C {lab_pin.sym} 20 1120 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1120 0 0 {name=MNDD1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {delayed phase driver, same as the complement driver} 245 1152 0 0 0.15 0.15 {name=why_MNDD1}
C {lab_pin.sym} 240 1090 0 1 {name=l109 lab=ph1d}
C {lab_pin.sym} 200 1120 0 0 {name=l110 lab=p1_sd}
C {lab_pin.sym} 240 1150 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 240 1120 0 1 {name=l112 lab=vss}
T {phase 2: RC delay, restoring inverter, complement and phase drivers} -40 1350 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=RA2
w=0.5u
l=86u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {delay resistor, about 45 kohm, sets the non-overlap with the capacitor} 25 1472 0 0 0.15 0.15 {name=why_RA2}
C {lab_pin.sym} 0 1410 0 1 {name=l113 lab=n2}
C {lab_pin.sym} 0 1470 0 1 {name=l114 lab=p2_ra}
C {sg13g2_pr/cap_cmim.sym} 220 1440 0 0 {name=CA2
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
T {delay capacitor, 74 fF} 245 1472 0 0 0.15 0.15 {name=why_CA2}
C {lab_pin.sym} 220 1410 0 1 {name=l115 lab=p2_ra}
C {lab_pin.sym} 220 1470 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1440 0 0 {name=MPA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {restoring inverter after the RC delay} 465 1472 0 0 0.15 0.15 {name=why_MPA2}
C {lab_pin.sym} 460 1410 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 420 1440 0 0 {name=l118 lab=p2_ra}
C {lab_pin.sym} 460 1470 0 1 {name=l119 lab=p2_a}
C {lab_pin.sym} 460 1440 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1440 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter after the RC delay} 685 1472 0 0 0.15 0.15 {name=why_MNA2}
C {lab_pin.sym} 680 1410 0 1 {name=l121 lab=p2_a}
C {lab_pin.sym} 640 1440 0 0 {name=l122 lab=p2_ra}
C {lab_pin.sym} 680 1470 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 680 1440 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1440 0 0 {name=MPS2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {split inverter for the phase, small so both drivers switch together} 905 1472 0 0 0.15 0.15 {name=why_MPS2}
C {lab_pin.sym} 900 1410 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 860 1440 0 0 {name=l126 lab=p2_a}
C {lab_pin.sym} 900 1470 0 1 {name=l127 lab=p2_s}
C {lab_pin.sym} 900 1440 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1440 0 0 {name=MNS2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {split inverter for the phase, small so both drivers switch together} 1125 1472 0 0 0.15 0.15 {name=why_MNS2}
C {lab_pin.sym} 1120 1410 0 1 {name=l129 lab=p2_s}
C {lab_pin.sym} 1080 1440 0 0 {name=l130 lab=p2_a}
C {lab_pin.sym} 1120 1470 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1120 1440 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1440 0 0 {name=MPE2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, 6u/3u for sub-ns edges into the switches} 1345 1472 0 0 0.15 0.15 {name=why_MPE2}
C {lab_pin.sym} 1340 1410 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1300 1440 0 0 {name=l134 lab=p2_a}
C {lab_pin.sym} 1340 1470 0 1 {name=l135 lab=ph2b}
C {lab_pin.sym} 1340 1440 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1440 0 0 {name=MNE2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, 6u/3u for sub-ns edges into the switches} 1565 1472 0 0 0.15 0.15 {name=why_MNE2}
C {lab_pin.sym} 1560 1410 0 1 {name=l137 lab=ph2b}
C {lab_pin.sym} 1520 1440 0 0 {name=l138 lab=p2_a}
C {lab_pin.sym} 1560 1470 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1560 1440 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPD2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {phase driver, same as the complement driver} 25 1632 0 0 0.15 0.15 {name=why_MPD2}
C {lab_pin.sym} 20 1570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l142 lab=p2_s}
C {lab_pin.sym} 20 1630 0 1 {name=l143 lab=ph2}
C {lab_pin.sym} 20 1600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=MND2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {phase driver, same as the complement driver} 245 1632 0 0 0.15 0.15 {name=why_MND2}
C {lab_pin.sym} 240 1570 0 1 {name=l145 lab=ph2}
C {lab_pin.sym} 200 1600 0 0 {name=l146 lab=p2_s}
C {lab_pin.sym} 240 1630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 240 1600 0 1 {name=l148 lab=vss}
T {delayed phase 2: RC delay from the complement, restoring inverter and drivers} -40 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RB2
w=0.5u
l=44u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
T {delay resistor, about 23 kohm, sets the ph2d lag with the capacitor} 25 1952 0 0 0.15 0.15 {name=why_RB2}
C {lab_pin.sym} 0 1890 0 1 {name=l149 lab=ph2b}
C {lab_pin.sym} 0 1950 0 1 {name=l150 lab=p2_rb}
C {sg13g2_pr/cap_cmim.sym} 220 1920 0 0 {name=CB2
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}
T {delay capacitor, 74 fF} 245 1952 0 0 0.15 0.15 {name=why_CB2}
C {lab_pin.sym} 220 1890 0 1 {name=l151 lab=p2_rb}
C {lab_pin.sym} 220 1950 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1920 0 0 {name=MPB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {restoring inverter after the RC delay} 465 1952 0 0 0.15 0.15 {name=why_MPB2}
C {lab_pin.sym} 460 1890 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 420 1920 0 0 {name=l154 lab=p2_rb}
C {lab_pin.sym} 460 1950 0 1 {name=l155 lab=p2_b}
C {lab_pin.sym} 460 1920 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1920 0 0 {name=MNB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter after the RC delay} 685 1952 0 0 0.15 0.15 {name=why_MNB2}
C {lab_pin.sym} 680 1890 0 1 {name=l157 lab=p2_b}
C {lab_pin.sym} 640 1920 0 0 {name=l158 lab=p2_rb}
C {lab_pin.sym} 680 1950 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 680 1920 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1920 0 0 {name=MPSD2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {split inverter for the delayed phase, small so both drivers switch together} 905 1952 0 0 0.15 0.15 {name=why_MPSD2}
C {lab_pin.sym} 900 1890 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 860 1920 0 0 {name=l162 lab=p2_b}
C {lab_pin.sym} 900 1950 0 1 {name=l163 lab=p2_sd}
C {lab_pin.sym} 900 1920 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1920 0 0 {name=MNSD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {split inverter for the delayed phase, small so both drivers switch together} 1125 1952 0 0 0.15 0.15 {name=why_MNSD2}
C {lab_pin.sym} 1120 1890 0 1 {name=l165 lab=p2_sd}
C {lab_pin.sym} 1080 1920 0 0 {name=l166 lab=p2_b}
C {lab_pin.sym} 1120 1950 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1120 1920 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1920 0 0 {name=MPED2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, also the NAND feedback, 6u/3u for sub-ns edges} 1345 1952 0 0 0.15 0.15 {name=why_MPED2}
C {lab_pin.sym} 1340 1890 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1300 1920 0 0 {name=l170 lab=p2_b}
C {lab_pin.sym} 1340 1950 0 1 {name=l171 lab=ph2db}
C {lab_pin.sym} 1340 1920 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1920 0 0 {name=MNED2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, also the NAND feedback, 6u/3u for sub-ns edges} 1565 1952 0 0 0.15 0.15 {name=why_MNED2}
C {lab_pin.sym} 1560 1890 0 1 {name=l173 lab=ph2db}
C {lab_pin.sym} 1520 1920 0 0 {name=l174 lab=p2_b}
C {lab_pin.sym} 1560 1950 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1560 1920 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPDD2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {delayed phase driver, same as the complement driver} 25 2112 0 0 0.15 0.15 {name=why_MPDD2}
C {lab_pin.sym} 20 2050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l178 lab=p2_sd}
C {lab_pin.sym} 20 2110 0 1 {name=l179 lab=ph2d}
C {lab_pin.sym} 20 2080 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2080 0 0 {name=MNDD2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {delayed phase driver, same as the complement driver} 245 2112 0 0 0.15 0.15 {name=why_MNDD2}
C {lab_pin.sym} 240 2050 0 1 {name=l181 lab=ph2d}
C {lab_pin.sym} 200 2080 0 0 {name=l182 lab=p2_sd}
C {lab_pin.sym} 240 2110 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 240 2080 0 1 {name=l184 lab=vss}
