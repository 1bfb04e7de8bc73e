v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1140 0 0 {name=p_ph1 lab=ph1}
C {ipin.sym} -400 -1100 0 0 {name=p_ph2 lab=ph2}
C {ipin.sym} -400 -1060 0 0 {name=p_ph1d lab=ph1d}
C {ipin.sym} -400 -1020 0 0 {name=p_ph2d lab=ph2d}
C {ipin.sym} -400 -980 0 0 {name=p_d lab=d}
C {ipin.sym} -400 -940 0 0 {name=p_te lab=te}
C {ipin.sym} -400 -900 0 0 {name=p_tp lab=tp}
C {ipin.sym} -400 -860 0 0 {name=p_rst lab=rst}
C {opin.sym} -400 -820 0 0 {name=p_sin lab=sin}
C {opin.sym} -400 -780 0 0 {name=p_sinb lab=sinb}
C {opin.sym} -400 -740 0 0 {name=p_scm lab=scm}
C {opin.sym} -400 -700 0 0 {name=p_scmb lab=scmb}
C {opin.sym} -400 -660 0 0 {name=p_stp lab=stp}
C {opin.sym} -400 -620 0 0 {name=p_stpb lab=stpb}
C {opin.sym} -400 -580 0 0 {name=p_stn lab=stn}
C {opin.sym} -400 -540 0 0 {name=p_stnb lab=stnb}
C {opin.sym} -400 -500 0 0 {name=p_sdp lab=sdp}
C {opin.sym} -400 -460 0 0 {name=p_sdpb lab=sdpb}
C {opin.sym} -400 -420 0 0 {name=p_sdn lab=sdn}
C {opin.sym} -400 -380 0 0 {name=p_sdnb lab=sdnb}
C {opin.sym} -400 -340 0 0 {name=p_rsti lab=rsti}
C {opin.sym} -400 -300 0 0 {name=p_rstib lab=rstib}
C {opin.sym} -400 -260 0 0 {name=p_rstc lab=rstc}
C {iopin.sym} -400 -220 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p_vss lab=vss}
T {local inverters} -40 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPPH1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {local clock inverter, minimum size} 25 32 0 0 0.15 0.15 {name=why_MPPH1N}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ph1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ph1n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MNPH1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {local clock inverter, minimum size} 245 32 0 0 0.15 0.15 {name=why_MNPH1N}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=ph1n}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=ph1}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPPH2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {local clock inverter, minimum size} 465 32 0 0 0.15 0.15 {name=why_MPPH2N}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=ph2}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=ph2n}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MNPH2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {local clock inverter, minimum size} 685 32 0 0 0.15 0.15 {name=why_MNPH2N}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=ph2n}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=ph2}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MPDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {data inverter, minimum size} 905 32 0 0 0.15 0.15 {name=why_MPDN}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {data inverter, minimum size} 1125 32 0 0 0.15 0.15 {name=why_MNDN}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=dn}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=d}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=vss}
T {TE latch, transparent in phase 2} -40 230 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNITE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch input gate, minimum size} 25 352 0 0 0.15 0.15 {name=why_MNITE}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=te}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=ph2}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=te_m}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 320 0 0 {name=MPITE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch input gate, minimum size} 245 352 0 0 0.15 0.15 {name=why_MPITE}
C {lab_pin.sym} 240 290 0 1 {name=l29 lab=te_m}
C {lab_pin.sym} 200 320 0 0 {name=l30 lab=ph2n}
C {lab_pin.sym} 240 350 0 1 {name=l31 lab=te}
C {lab_pin.sym} 240 320 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 320 0 0 {name=MPMTE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch inverter, minimum size} 465 352 0 0 0.15 0.15 {name=why_MPMTE}
C {lab_pin.sym} 460 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 420 320 0 0 {name=l34 lab=te_m}
C {lab_pin.sym} 460 350 0 1 {name=l35 lab=te_lb}
C {lab_pin.sym} 460 320 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 320 0 0 {name=MNMTE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch inverter, minimum size} 685 352 0 0 0.15 0.15 {name=why_MNMTE}
C {lab_pin.sym} 680 290 0 1 {name=l37 lab=te_lb}
C {lab_pin.sym} 640 320 0 0 {name=l38 lab=te_m}
C {lab_pin.sym} 680 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 680 320 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MPFTE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch output inverter, minimum size} 905 352 0 0 0.15 0.15 {name=why_MPFTE}
C {lab_pin.sym} 900 290 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 860 320 0 0 {name=l42 lab=te_lb}
C {lab_pin.sym} 900 350 0 1 {name=l43 lab=te_l}
C {lab_pin.sym} 900 320 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MNFTE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch output inverter, minimum size} 1125 352 0 0 0.15 0.15 {name=why_MNFTE}
C {lab_pin.sym} 1120 290 0 1 {name=l45 lab=te_l}
C {lab_pin.sym} 1080 320 0 0 {name=l46 lab=te_lb}
C {lab_pin.sym} 1120 350 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MNKTE
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch feedback gate, minimum size} 1345 352 0 0 0.15 0.15 {name=why_MNKTE}
C {lab_pin.sym} 1340 290 0 1 {name=l49 lab=te_l}
C {lab_pin.sym} 1300 320 0 0 {name=l50 lab=ph2n}
C {lab_pin.sym} 1340 350 0 1 {name=l51 lab=te_m}
C {lab_pin.sym} 1340 320 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 320 0 0 {name=MPKTE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch feedback gate, minimum size} 1565 352 0 0 0.15 0.15 {name=why_MPKTE}
C {lab_pin.sym} 1560 290 0 1 {name=l53 lab=te_m}
C {lab_pin.sym} 1520 320 0 0 {name=l54 lab=ph2}
C {lab_pin.sym} 1560 350 0 1 {name=l55 lab=te_l}
C {lab_pin.sym} 1560 320 0 1 {name=l56 lab=vdd}
T {TP latch, transparent in phase 2} -40 550 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=MNITP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch input gate, minimum size} 25 672 0 0 0.15 0.15 {name=why_MNITP}
C {lab_pin.sym} 20 610 0 1 {name=l57 lab=tp}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=ph2}
C {lab_pin.sym} 20 670 0 1 {name=l59 lab=tp_m}
C {lab_pin.sym} 20 640 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 640 0 0 {name=MPITP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch input gate, minimum size} 245 672 0 0 0.15 0.15 {name=why_MPITP}
C {lab_pin.sym} 240 610 0 1 {name=l61 lab=tp_m}
C {lab_pin.sym} 200 640 0 0 {name=l62 lab=ph2n}
C {lab_pin.sym} 240 670 0 1 {name=l63 lab=tp}
C {lab_pin.sym} 240 640 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 640 0 0 {name=MPMTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch inverter, minimum size} 465 672 0 0 0.15 0.15 {name=why_MPMTP}
C {lab_pin.sym} 460 610 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 420 640 0 0 {name=l66 lab=tp_m}
C {lab_pin.sym} 460 670 0 1 {name=l67 lab=tp_lb}
C {lab_pin.sym} 460 640 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 640 0 0 {name=MNMTP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch inverter, minimum size} 685 672 0 0 0.15 0.15 {name=why_MNMTP}
C {lab_pin.sym} 680 610 0 1 {name=l69 lab=tp_lb}
C {lab_pin.sym} 640 640 0 0 {name=l70 lab=tp_m}
C {lab_pin.sym} 680 670 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 640 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 640 0 0 {name=MPFTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch output inverter, minimum size} 905 672 0 0 0.15 0.15 {name=why_MPFTP}
C {lab_pin.sym} 900 610 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 860 640 0 0 {name=l74 lab=tp_lb}
C {lab_pin.sym} 900 670 0 1 {name=l75 lab=tp_l}
C {lab_pin.sym} 900 640 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=MNFTP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch output inverter, minimum size} 1125 672 0 0 0.15 0.15 {name=why_MNFTP}
C {lab_pin.sym} 1120 610 0 1 {name=l77 lab=tp_l}
C {lab_pin.sym} 1080 640 0 0 {name=l78 lab=tp_lb}
C {lab_pin.sym} 1120 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1120 640 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 640 0 0 {name=MNKTP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch feedback gate, minimum size} 1345 672 0 0 0.15 0.15 {name=why_MNKTP}
C {lab_pin.sym} 1340 610 0 1 {name=l81 lab=tp_l}
C {lab_pin.sym} 1300 640 0 0 {name=l82 lab=ph2n}
C {lab_pin.sym} 1340 670 0 1 {name=l83 lab=tp_m}
C {lab_pin.sym} 1340 640 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 640 0 0 {name=MPKTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch feedback gate, minimum size} 1565 672 0 0 0.15 0.15 {name=why_MPKTP}
C {lab_pin.sym} 1560 610 0 1 {name=l85 lab=tp_m}
C {lab_pin.sym} 1520 640 0 0 {name=l86 lab=ph2}
C {lab_pin.sym} 1560 670 0 1 {name=l87 lab=tp_l}
C {lab_pin.sym} 1560 640 0 1 {name=l88 lab=vdd}
T {reset latch, transparent in phase 1} -40 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNIRI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch input gate, minimum size} 25 992 0 0 0.15 0.15 {name=why_MNIRI}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=rst}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=ph1}
C {lab_pin.sym} 20 990 0 1 {name=l91 lab=ri_m}
C {lab_pin.sym} 20 960 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 960 0 0 {name=MPIRI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch input gate, minimum size} 245 992 0 0 0.15 0.15 {name=why_MPIRI}
C {lab_pin.sym} 240 930 0 1 {name=l93 lab=ri_m}
C {lab_pin.sym} 200 960 0 0 {name=l94 lab=ph1n}
C {lab_pin.sym} 240 990 0 1 {name=l95 lab=rst}
C {lab_pin.sym} 240 960 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 960 0 0 {name=MPMRI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch inverter, minimum size} 465 992 0 0 0.15 0.15 {name=why_MPMRI}
C {lab_pin.sym} 460 930 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 420 960 0 0 {name=l98 lab=ri_m}
C {lab_pin.sym} 460 990 0 1 {name=l99 lab=rsti_lb}
C {lab_pin.sym} 460 960 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MNMRI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch inverter, minimum size} 685 992 0 0 0.15 0.15 {name=why_MNMRI}
C {lab_pin.sym} 680 930 0 1 {name=l101 lab=rsti_lb}
C {lab_pin.sym} 640 960 0 0 {name=l102 lab=ri_m}
C {lab_pin.sym} 680 990 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 680 960 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPFRI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch output inverter, minimum size} 905 992 0 0 0.15 0.15 {name=why_MPFRI}
C {lab_pin.sym} 900 930 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 860 960 0 0 {name=l106 lab=rsti_lb}
C {lab_pin.sym} 900 990 0 1 {name=l107 lab=rsti_l}
C {lab_pin.sym} 900 960 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNFRI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch output inverter, minimum size} 1125 992 0 0 0.15 0.15 {name=why_MNFRI}
C {lab_pin.sym} 1120 930 0 1 {name=l109 lab=rsti_l}
C {lab_pin.sym} 1080 960 0 0 {name=l110 lab=rsti_lb}
C {lab_pin.sym} 1120 990 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 960 0 0 {name=MNKRI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch feedback gate, minimum size} 1345 992 0 0 0.15 0.15 {name=why_MNKRI}
C {lab_pin.sym} 1340 930 0 1 {name=l113 lab=rsti_l}
C {lab_pin.sym} 1300 960 0 0 {name=l114 lab=ph1n}
C {lab_pin.sym} 1340 990 0 1 {name=l115 lab=ri_m}
C {lab_pin.sym} 1340 960 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 0 {name=MPKRI
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch feedback gate, minimum size} 1565 992 0 0 0.15 0.15 {name=why_MPKRI}
C {lab_pin.sym} 1560 930 0 1 {name=l117 lab=ri_m}
C {lab_pin.sym} 1520 960 0 0 {name=l118 lab=ph1}
C {lab_pin.sym} 1560 990 0 1 {name=l119 lab=rsti_l}
C {lab_pin.sym} 1560 960 0 1 {name=l120 lab=vdd}
T {comparator reset latch, transparent in phase 2} -40 1190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1280 0 0 {name=MNIRC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch input gate, minimum size} 25 1312 0 0 0.15 0.15 {name=why_MNIRC}
C {lab_pin.sym} 20 1250 0 1 {name=l121 lab=rsti_l}
C {lab_pin.sym} -20 1280 0 0 {name=l122 lab=ph2}
C {lab_pin.sym} 20 1310 0 1 {name=l123 lab=rc_m}
C {lab_pin.sym} 20 1280 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1280 0 0 {name=MPIRC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch input gate, minimum size} 245 1312 0 0 0.15 0.15 {name=why_MPIRC}
C {lab_pin.sym} 240 1250 0 1 {name=l125 lab=rc_m}
C {lab_pin.sym} 200 1280 0 0 {name=l126 lab=ph2n}
C {lab_pin.sym} 240 1310 0 1 {name=l127 lab=rsti_l}
C {lab_pin.sym} 240 1280 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1280 0 0 {name=MPMRC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch inverter, minimum size} 465 1312 0 0 0.15 0.15 {name=why_MPMRC}
C {lab_pin.sym} 460 1250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 420 1280 0 0 {name=l130 lab=rc_m}
C {lab_pin.sym} 460 1310 0 1 {name=l131 lab=rstc_lb}
C {lab_pin.sym} 460 1280 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1280 0 0 {name=MNMRC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch inverter, minimum size} 685 1312 0 0 0.15 0.15 {name=why_MNMRC}
C {lab_pin.sym} 680 1250 0 1 {name=l133 lab=rstc_lb}
C {lab_pin.sym} 640 1280 0 0 {name=l134 lab=rc_m}
C {lab_pin.sym} 680 1310 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 680 1280 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1280 0 0 {name=MPFRC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch output inverter, minimum size} 905 1312 0 0 0.15 0.15 {name=why_MPFRC}
C {lab_pin.sym} 900 1250 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 860 1280 0 0 {name=l138 lab=rstc_lb}
C {lab_pin.sym} 900 1310 0 1 {name=l139 lab=rstc_l}
C {lab_pin.sym} 900 1280 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1280 0 0 {name=MNFRC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch output inverter, minimum size} 1125 1312 0 0 0.15 0.15 {name=why_MNFRC}
C {lab_pin.sym} 1120 1250 0 1 {name=l141 lab=rstc_l}
C {lab_pin.sym} 1080 1280 0 0 {name=l142 lab=rstc_lb}
C {lab_pin.sym} 1120 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1120 1280 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1280 0 0 {name=MNKRC
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {latch feedback gate, minimum size} 1345 1312 0 0 0.15 0.15 {name=why_MNKRC}
C {lab_pin.sym} 1340 1250 0 1 {name=l145 lab=rstc_l}
C {lab_pin.sym} 1300 1280 0 0 {name=l146 lab=ph2n}
C {lab_pin.sym} 1340 1310 0 1 {name=l147 lab=rc_m}
C {lab_pin.sym} 1340 1280 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1280 0 0 {name=MPKRC
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {latch feedback gate, minimum size} 1565 1312 0 0 0.15 0.15 {name=why_MPKRC}
C {lab_pin.sym} 1560 1250 0 1 {name=l149 lab=rc_m}
C {lab_pin.sym} 1520 1280 0 0 {name=l150 lab=ph2}
C {lab_pin.sym} 1560 1310 0 1 {name=l151 lab=rstc_l}
C {lab_pin.sym} 1560 1280 0 1 {name=l152 lab=vdd}
T {sin and sinb} -40 1510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPSIN0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 25 1632 0 0 0.15 0.15 {name=why_MPSIN0}
C {lab_pin.sym} 20 1570 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l154 lab=ph1d}
C {lab_pin.sym} 20 1630 0 1 {name=l155 lab=sinb}
C {lab_pin.sym} 20 1600 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1600 0 0 {name=MPSIN1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 245 1632 0 0 0.15 0.15 {name=why_MPSIN1}
C {lab_pin.sym} 240 1570 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 200 1600 0 0 {name=l158 lab=te_lb}
C {lab_pin.sym} 240 1630 0 1 {name=l159 lab=sinb}
C {lab_pin.sym} 240 1600 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1600 0 0 {name=MNSIN0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 465 1632 0 0 0.15 0.15 {name=why_MNSIN0}
C {lab_pin.sym} 460 1570 0 1 {name=l161 lab=sinb}
C {lab_pin.sym} 420 1600 0 0 {name=l162 lab=ph1d}
C {lab_pin.sym} 460 1630 0 1 {name=l163 lab=sin_s0}
C {lab_pin.sym} 460 1600 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=MNSIN1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 685 1632 0 0 0.15 0.15 {name=why_MNSIN1}
C {lab_pin.sym} 680 1570 0 1 {name=l165 lab=sin_s0}
C {lab_pin.sym} 640 1600 0 0 {name=l166 lab=te_lb}
C {lab_pin.sym} 680 1630 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 680 1600 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1600 0 0 {name=MPDSIN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 905 1632 0 0 0.15 0.15 {name=why_MPDSIN}
C {lab_pin.sym} 900 1570 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 860 1600 0 0 {name=l170 lab=sinb}
C {lab_pin.sym} 900 1630 0 1 {name=l171 lab=sin}
C {lab_pin.sym} 900 1600 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MNDSIN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1125 1632 0 0 0.15 0.15 {name=why_MNDSIN}
C {lab_pin.sym} 1120 1570 0 1 {name=l173 lab=sin}
C {lab_pin.sym} 1080 1600 0 0 {name=l174 lab=sinb}
C {lab_pin.sym} 1120 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1120 1600 0 1 {name=l176 lab=vss}
T {scm and scmb} -40 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MPSCM0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 25 1952 0 0 0.15 0.15 {name=why_MPSCM0}
C {lab_pin.sym} 20 1890 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l178 lab=ph1d}
C {lab_pin.sym} 20 1950 0 1 {name=l179 lab=scmb}
C {lab_pin.sym} 20 1920 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1920 0 0 {name=MPSCM1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 245 1952 0 0 0.15 0.15 {name=why_MPSCM1}
C {lab_pin.sym} 240 1890 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 200 1920 0 0 {name=l182 lab=te_l}
C {lab_pin.sym} 240 1950 0 1 {name=l183 lab=scmb}
C {lab_pin.sym} 240 1920 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1920 0 0 {name=MNSCM0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 465 1952 0 0 0.15 0.15 {name=why_MNSCM0}
C {lab_pin.sym} 460 1890 0 1 {name=l185 lab=scmb}
C {lab_pin.sym} 420 1920 0 0 {name=l186 lab=ph1d}
C {lab_pin.sym} 460 1950 0 1 {name=l187 lab=scm_s0}
C {lab_pin.sym} 460 1920 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1920 0 0 {name=MNSCM1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 685 1952 0 0 0.15 0.15 {name=why_MNSCM1}
C {lab_pin.sym} 680 1890 0 1 {name=l189 lab=scm_s0}
C {lab_pin.sym} 640 1920 0 0 {name=l190 lab=te_l}
C {lab_pin.sym} 680 1950 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 680 1920 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1920 0 0 {name=MPDSCM
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 905 1952 0 0 0.15 0.15 {name=why_MPDSCM}
C {lab_pin.sym} 900 1890 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 860 1920 0 0 {name=l194 lab=scmb}
C {lab_pin.sym} 900 1950 0 1 {name=l195 lab=scm}
C {lab_pin.sym} 900 1920 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1920 0 0 {name=MNDSCM
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1125 1952 0 0 0.15 0.15 {name=why_MNDSCM}
C {lab_pin.sym} 1120 1890 0 1 {name=l197 lab=scm}
C {lab_pin.sym} 1080 1920 0 0 {name=l198 lab=scmb}
C {lab_pin.sym} 1120 1950 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1120 1920 0 1 {name=l200 lab=vss}
T {stp and stpb} -40 2150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MPSTP0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 25 2272 0 0 0.15 0.15 {name=why_MPSTP0}
C {lab_pin.sym} 20 2210 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l202 lab=ph1d}
C {lab_pin.sym} 20 2270 0 1 {name=l203 lab=stpb}
C {lab_pin.sym} 20 2240 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2240 0 0 {name=MPSTP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 245 2272 0 0 0.15 0.15 {name=why_MPSTP1}
C {lab_pin.sym} 240 2210 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 200 2240 0 0 {name=l206 lab=te_l}
C {lab_pin.sym} 240 2270 0 1 {name=l207 lab=stpb}
C {lab_pin.sym} 240 2240 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2240 0 0 {name=MPSTP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 465 2272 0 0 0.15 0.15 {name=why_MPSTP2}
C {lab_pin.sym} 460 2210 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 420 2240 0 0 {name=l210 lab=tp_l}
C {lab_pin.sym} 460 2270 0 1 {name=l211 lab=stpb}
C {lab_pin.sym} 460 2240 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2240 0 0 {name=MNSTP0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 685 2272 0 0 0.15 0.15 {name=why_MNSTP0}
C {lab_pin.sym} 680 2210 0 1 {name=l213 lab=stpb}
C {lab_pin.sym} 640 2240 0 0 {name=l214 lab=ph1d}
C {lab_pin.sym} 680 2270 0 1 {name=l215 lab=stp_s0}
C {lab_pin.sym} 680 2240 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2240 0 0 {name=MNSTP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 905 2272 0 0 0.15 0.15 {name=why_MNSTP1}
C {lab_pin.sym} 900 2210 0 1 {name=l217 lab=stp_s0}
C {lab_pin.sym} 860 2240 0 0 {name=l218 lab=te_l}
C {lab_pin.sym} 900 2270 0 1 {name=l219 lab=stp_s1}
C {lab_pin.sym} 900 2240 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2240 0 0 {name=MNSTP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 1125 2272 0 0 0.15 0.15 {name=why_MNSTP2}
C {lab_pin.sym} 1120 2210 0 1 {name=l221 lab=stp_s1}
C {lab_pin.sym} 1080 2240 0 0 {name=l222 lab=tp_l}
C {lab_pin.sym} 1120 2270 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1120 2240 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2240 0 0 {name=MPDSTP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1345 2272 0 0 0.15 0.15 {name=why_MPDSTP}
C {lab_pin.sym} 1340 2210 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1300 2240 0 0 {name=l226 lab=stpb}
C {lab_pin.sym} 1340 2270 0 1 {name=l227 lab=stp}
C {lab_pin.sym} 1340 2240 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2240 0 0 {name=MNDSTP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1565 2272 0 0 0.15 0.15 {name=why_MNDSTP}
C {lab_pin.sym} 1560 2210 0 1 {name=l229 lab=stp}
C {lab_pin.sym} 1520 2240 0 0 {name=l230 lab=stpb}
C {lab_pin.sym} 1560 2270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1560 2240 0 1 {name=l232 lab=vss}
T {stn and stnb} -40 2470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2560 0 0 {name=MPSTN0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 25 2592 0 0 0.15 0.15 {name=why_MPSTN0}
C {lab_pin.sym} 20 2530 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} -20 2560 0 0 {name=l234 lab=ph1d}
C {lab_pin.sym} 20 2590 0 1 {name=l235 lab=stnb}
C {lab_pin.sym} 20 2560 0 1 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2560 0 0 {name=MPSTN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 245 2592 0 0 0.15 0.15 {name=why_MPSTN1}
C {lab_pin.sym} 240 2530 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 200 2560 0 0 {name=l238 lab=te_l}
C {lab_pin.sym} 240 2590 0 1 {name=l239 lab=stnb}
C {lab_pin.sym} 240 2560 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2560 0 0 {name=MPSTN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 465 2592 0 0 0.15 0.15 {name=why_MPSTN2}
C {lab_pin.sym} 460 2530 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 420 2560 0 0 {name=l242 lab=tp_lb}
C {lab_pin.sym} 460 2590 0 1 {name=l243 lab=stnb}
C {lab_pin.sym} 460 2560 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2560 0 0 {name=MNSTN0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 685 2592 0 0 0.15 0.15 {name=why_MNSTN0}
C {lab_pin.sym} 680 2530 0 1 {name=l245 lab=stnb}
C {lab_pin.sym} 640 2560 0 0 {name=l246 lab=ph1d}
C {lab_pin.sym} 680 2590 0 1 {name=l247 lab=stn_s0}
C {lab_pin.sym} 680 2560 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2560 0 0 {name=MNSTN1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 905 2592 0 0 0.15 0.15 {name=why_MNSTN1}
C {lab_pin.sym} 900 2530 0 1 {name=l249 lab=stn_s0}
C {lab_pin.sym} 860 2560 0 0 {name=l250 lab=te_l}
C {lab_pin.sym} 900 2590 0 1 {name=l251 lab=stn_s1}
C {lab_pin.sym} 900 2560 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2560 0 0 {name=MNSTN2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u NMOS for the stack} 1125 2592 0 0 0.15 0.15 {name=why_MNSTN2}
C {lab_pin.sym} 1120 2530 0 1 {name=l253 lab=stn_s1}
C {lab_pin.sym} 1080 2560 0 0 {name=l254 lab=tp_lb}
C {lab_pin.sym} 1120 2590 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1120 2560 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2560 0 0 {name=MPDSTN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1345 2592 0 0 0.15 0.15 {name=why_MPDSTN}
C {lab_pin.sym} 1340 2530 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1300 2560 0 0 {name=l258 lab=stnb}
C {lab_pin.sym} 1340 2590 0 1 {name=l259 lab=stn}
C {lab_pin.sym} 1340 2560 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2560 0 0 {name=MNDSTN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1565 2592 0 0 0.15 0.15 {name=why_MNDSTN}
C {lab_pin.sym} 1560 2530 0 1 {name=l261 lab=stn}
C {lab_pin.sym} 1520 2560 0 0 {name=l262 lab=stnb}
C {lab_pin.sym} 1560 2590 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1560 2560 0 1 {name=l264 lab=vss}
T {sdp and sdpb} -40 2790 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MPSDP0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 25 2912 0 0 0.15 0.15 {name=why_MPSDP0}
C {lab_pin.sym} 20 2850 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} -20 2880 0 0 {name=l266 lab=ph2d}
C {lab_pin.sym} 20 2910 0 1 {name=l267 lab=sdpb}
C {lab_pin.sym} 20 2880 0 1 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2880 0 0 {name=MPSDP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 245 2912 0 0 0.15 0.15 {name=why_MPSDP1}
C {lab_pin.sym} 240 2850 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 200 2880 0 0 {name=l270 lab=d}
C {lab_pin.sym} 240 2910 0 1 {name=l271 lab=sdpb}
C {lab_pin.sym} 240 2880 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2880 0 0 {name=MNSDP0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 465 2912 0 0 0.15 0.15 {name=why_MNSDP0}
C {lab_pin.sym} 460 2850 0 1 {name=l273 lab=sdpb}
C {lab_pin.sym} 420 2880 0 0 {name=l274 lab=ph2d}
C {lab_pin.sym} 460 2910 0 1 {name=l275 lab=sdp_s0}
C {lab_pin.sym} 460 2880 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2880 0 0 {name=MNSDP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 685 2912 0 0 0.15 0.15 {name=why_MNSDP1}
C {lab_pin.sym} 680 2850 0 1 {name=l277 lab=sdp_s0}
C {lab_pin.sym} 640 2880 0 0 {name=l278 lab=d}
C {lab_pin.sym} 680 2910 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 680 2880 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2880 0 0 {name=MPDSDP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 905 2912 0 0 0.15 0.15 {name=why_MPDSDP}
C {lab_pin.sym} 900 2850 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 860 2880 0 0 {name=l282 lab=sdpb}
C {lab_pin.sym} 900 2910 0 1 {name=l283 lab=sdp}
C {lab_pin.sym} 900 2880 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2880 0 0 {name=MNDSDP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1125 2912 0 0 0.15 0.15 {name=why_MNDSDP}
C {lab_pin.sym} 1120 2850 0 1 {name=l285 lab=sdp}
C {lab_pin.sym} 1080 2880 0 0 {name=l286 lab=sdpb}
C {lab_pin.sym} 1120 2910 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1120 2880 0 1 {name=l288 lab=vss}
T {sdn and sdnb} -40 3110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPSDN0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 25 3232 0 0 0.15 0.15 {name=why_MPSDN0}
C {lab_pin.sym} 20 3170 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l290 lab=ph2d}
C {lab_pin.sym} 20 3230 0 1 {name=l291 lab=sdnb}
C {lab_pin.sym} 20 3200 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3200 0 0 {name=MPSDN1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 245 3232 0 0 0.15 0.15 {name=why_MPSDN1}
C {lab_pin.sym} 240 3170 0 1 {name=l293 lab=vdd}
C {lab_pin.sym} 200 3200 0 0 {name=l294 lab=dn}
C {lab_pin.sym} 240 3230 0 1 {name=l295 lab=sdnb}
C {lab_pin.sym} 240 3200 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3200 0 0 {name=MNSDN0
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 465 3232 0 0 0.15 0.15 {name=why_MNSDN0}
C {lab_pin.sym} 460 3170 0 1 {name=l297 lab=sdnb}
C {lab_pin.sym} 420 3200 0 0 {name=l298 lab=ph2d}
C {lab_pin.sym} 460 3230 0 1 {name=l299 lab=sdn_s0}
C {lab_pin.sym} 460 3200 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3200 0 0 {name=MNSDN1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {gating NAND, drives the PMOS switch gates directly, 3u for sub-ns edges} 685 3232 0 0 0.15 0.15 {name=why_MNSDN1}
C {lab_pin.sym} 680 3170 0 1 {name=l301 lab=sdn_s0}
C {lab_pin.sym} 640 3200 0 0 {name=l302 lab=dn}
C {lab_pin.sym} 680 3230 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 680 3200 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3200 0 0 {name=MPDSDN
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 905 3232 0 0 0.15 0.15 {name=why_MPDSDN}
C {lab_pin.sym} 900 3170 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 860 3200 0 0 {name=l306 lab=sdnb}
C {lab_pin.sym} 900 3230 0 1 {name=l307 lab=sdn}
C {lab_pin.sym} 900 3200 0 1 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3200 0 0 {name=MNDSDN
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {driver, 6u/3u for the NMOS switch gates of both integrators} 1125 3232 0 0 0.15 0.15 {name=why_MNDSDN}
C {lab_pin.sym} 1120 3170 0 1 {name=l309 lab=sdn}
C {lab_pin.sym} 1080 3200 0 0 {name=l310 lab=sdnb}
C {lab_pin.sym} 1120 3230 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1120 3200 0 1 {name=l312 lab=vss}
T {reset drivers} -40 3430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3520 0 0 {name=MPDRSTI
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {integrator reset driver, 6u/3u for the reset switches of both integrators} 25 3552 0 0 0.15 0.15 {name=why_MPDRSTI}
C {lab_pin.sym} 20 3490 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} -20 3520 0 0 {name=l314 lab=rsti_lb}
C {lab_pin.sym} 20 3550 0 1 {name=l315 lab=rsti}
C {lab_pin.sym} 20 3520 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3520 0 0 {name=MNDRSTI
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {integrator reset driver, 6u/3u for the reset switches of both integrators} 245 3552 0 0 0.15 0.15 {name=why_MNDRSTI}
C {lab_pin.sym} 240 3490 0 1 {name=l317 lab=rsti}
C {lab_pin.sym} 200 3520 0 0 {name=l318 lab=rsti_lb}
C {lab_pin.sym} 240 3550 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 240 3520 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3520 0 0 {name=MPERSTI
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, same as the reset driver} 465 3552 0 0 0.15 0.15 {name=why_MPERSTI}
C {lab_pin.sym} 460 3490 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 420 3520 0 0 {name=l322 lab=rsti_l}
C {lab_pin.sym} 460 3550 0 1 {name=l323 lab=rstib}
C {lab_pin.sym} 460 3520 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3520 0 0 {name=MNERSTI
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, same as the reset driver} 685 3552 0 0 0.15 0.15 {name=why_MNERSTI}
C {lab_pin.sym} 680 3490 0 1 {name=l325 lab=rstib}
C {lab_pin.sym} 640 3520 0 0 {name=l326 lab=rsti_l}
C {lab_pin.sym} 680 3550 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 680 3520 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 3520 0 0 {name=MPRSTC
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {comparator preset driver} 905 3552 0 0 0.15 0.15 {name=why_MPRSTC}
C {lab_pin.sym} 900 3490 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 860 3520 0 0 {name=l330 lab=rstc_lb}
C {lab_pin.sym} 900 3550 0 1 {name=l331 lab=rstc}
C {lab_pin.sym} 900 3520 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3520 0 0 {name=MNRSTC
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {comparator preset driver} 1125 3552 0 0 0.15 0.15 {name=why_MNRSTC}
C {lab_pin.sym} 1120 3490 0 1 {name=l333 lab=rstc}
C {lab_pin.sym} 1080 3520 0 0 {name=l334 lab=rstc_lb}
C {lab_pin.sym} 1120 3550 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 1120 3520 0 1 {name=l336 lab=vss}
