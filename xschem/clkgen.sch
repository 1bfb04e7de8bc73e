v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -660 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 -620 0 0 {name=p_ph1 lab=ph1}
C {opin.sym} -400 -580 0 0 {name=p_ph1b lab=ph1b}
C {opin.sym} -400 -540 0 0 {name=p_ph1d lab=ph1d}
C {opin.sym} -400 -500 0 0 {name=p_ph1db lab=ph1db}
C {opin.sym} -400 -460 0 0 {name=p_ph2 lab=ph2}
C {opin.sym} -400 -420 0 0 {name=p_ph2b lab=ph2b}
C {opin.sym} -400 -380 0 0 {name=p_ph2d lab=ph2d}
C {opin.sym} -400 -340 0 0 {name=p_ph2db lab=ph2db}
C {iopin.sym} -400 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p_vss lab=vss}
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
C {lab_pin.sym} 20 30 0 1 {name=lMPCLK_2030 lab=clkn}
C {lab_pin.sym} -20 0 0 0 {name=lMPCLK_-200 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=lMPCLK_20-30 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMPCLK_200 lab=vdd}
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
C {lab_pin.sym} 240 -30 0 1 {name=lMNCLK_20-30 lab=clkn}
C {lab_pin.sym} 200 0 0 0 {name=lMNCLK_-200 lab=clk}
C {lab_pin.sym} 240 30 0 1 {name=lMNCLK_2030 lab=vss}
C {lab_pin.sym} 240 0 0 1 {name=lMNCLK_200 lab=vss}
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
C {lab_pin.sym} 460 30 0 1 {name=lMPN10_2030 lab=n1}
C {lab_pin.sym} 420 0 0 0 {name=lMPN10_-200 lab=clk}
C {lab_pin.sym} 460 -30 0 1 {name=lMPN10_20-30 lab=vdd}
C {lab_pin.sym} 460 0 0 1 {name=lMPN10_200 lab=vdd}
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
C {lab_pin.sym} 680 30 0 1 {name=lMPN11_2030 lab=n1}
C {lab_pin.sym} 640 0 0 0 {name=lMPN11_-200 lab=p2_b4}
C {lab_pin.sym} 680 -30 0 1 {name=lMPN11_20-30 lab=vdd}
C {lab_pin.sym} 680 0 0 1 {name=lMPN11_200 lab=vdd}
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
C {lab_pin.sym} 900 -30 0 1 {name=lMNN10_20-30 lab=n1}
C {lab_pin.sym} 860 0 0 0 {name=lMNN10_-200 lab=clk}
C {lab_pin.sym} 900 30 0 1 {name=lMNN10_2030 lab=n1_s0}
C {lab_pin.sym} 900 0 0 1 {name=lMNN10_200 lab=vss}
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
C {lab_pin.sym} 1120 -30 0 1 {name=lMNN11_20-30 lab=n1_s0}
C {lab_pin.sym} 1080 0 0 0 {name=lMNN11_-200 lab=p2_b4}
C {lab_pin.sym} 1120 30 0 1 {name=lMNN11_2030 lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=lMNN11_200 lab=vss}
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
C {lab_pin.sym} 1340 30 0 1 {name=lMPN20_2030 lab=n2}
C {lab_pin.sym} 1300 0 0 0 {name=lMPN20_-200 lab=clkn}
C {lab_pin.sym} 1340 -30 0 1 {name=lMPN20_20-30 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=lMPN20_200 lab=vdd}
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
C {lab_pin.sym} 1560 30 0 1 {name=lMPN21_2030 lab=n2}
C {lab_pin.sym} 1520 0 0 0 {name=lMPN21_-200 lab=p1_b4}
C {lab_pin.sym} 1560 -30 0 1 {name=lMPN21_20-30 lab=vdd}
C {lab_pin.sym} 1560 0 0 1 {name=lMPN21_200 lab=vdd}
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
C {lab_pin.sym} 20 130 0 1 {name=lMNN20_20-30 lab=n2}
C {lab_pin.sym} -20 160 0 0 {name=lMNN20_-200 lab=clkn}
C {lab_pin.sym} 20 190 0 1 {name=lMNN20_2030 lab=n2_s0}
C {lab_pin.sym} 20 160 0 1 {name=lMNN20_200 lab=vss}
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
C {lab_pin.sym} 240 130 0 1 {name=lMNN21_20-30 lab=n2_s0}
C {lab_pin.sym} 200 160 0 0 {name=lMNN21_-200 lab=p1_b4}
C {lab_pin.sym} 240 190 0 1 {name=lMNN21_2030 lab=vss}
C {lab_pin.sym} 240 160 0 1 {name=lMNN21_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 0 {name=MPAP11
l=2.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 465 192 0 0 0.15 0.15 {name=why_MPAP11}
C {lab_pin.sym} 460 190 0 1 {name=lMPAP11_2030 lab=p1_a1}
C {lab_pin.sym} 420 160 0 0 {name=lMPAP11_-200 lab=n1}
C {lab_pin.sym} 460 130 0 1 {name=lMPAP11_20-30 lab=vdd}
C {lab_pin.sym} 460 160 0 1 {name=lMPAP11_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 160 0 0 {name=MNAP11
l=2.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 685 192 0 0 0.15 0.15 {name=why_MNAP11}
C {lab_pin.sym} 680 130 0 1 {name=lMNAP11_20-30 lab=p1_a1}
C {lab_pin.sym} 640 160 0 0 {name=lMNAP11_-200 lab=n1}
C {lab_pin.sym} 680 190 0 1 {name=lMNAP11_2030 lab=vss}
C {lab_pin.sym} 680 160 0 1 {name=lMNAP11_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 160 0 0 {name=MPAP12
l=2.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 905 192 0 0 0.15 0.15 {name=why_MPAP12}
C {lab_pin.sym} 900 190 0 1 {name=lMPAP12_2030 lab=p1_a2}
C {lab_pin.sym} 860 160 0 0 {name=lMPAP12_-200 lab=p1_a1}
C {lab_pin.sym} 900 130 0 1 {name=lMPAP12_20-30 lab=vdd}
C {lab_pin.sym} 900 160 0 1 {name=lMPAP12_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 160 0 0 {name=MNAP12
l=2.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 1125 192 0 0 0.15 0.15 {name=why_MNAP12}
C {lab_pin.sym} 1120 130 0 1 {name=lMNAP12_20-30 lab=p1_a2}
C {lab_pin.sym} 1080 160 0 0 {name=lMNAP12_-200 lab=p1_a1}
C {lab_pin.sym} 1120 190 0 1 {name=lMNAP12_2030 lab=vss}
C {lab_pin.sym} 1120 160 0 1 {name=lMNAP12_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 160 0 0 {name=MPAP13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 1345 192 0 0 0.15 0.15 {name=why_MPAP13}
C {lab_pin.sym} 1340 190 0 1 {name=lMPAP13_2030 lab=p1_a3}
C {lab_pin.sym} 1300 160 0 0 {name=lMPAP13_-200 lab=p1_a2}
C {lab_pin.sym} 1340 130 0 1 {name=lMPAP13_20-30 lab=vdd}
C {lab_pin.sym} 1340 160 0 1 {name=lMPAP13_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 160 0 0 {name=MNAP13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 1565 192 0 0 0.15 0.15 {name=why_MNAP13}
C {lab_pin.sym} 1560 130 0 1 {name=lMNAP13_20-30 lab=p1_a3}
C {lab_pin.sym} 1520 160 0 0 {name=lMNAP13_-200 lab=p1_a2}
C {lab_pin.sym} 1560 190 0 1 {name=lMNAP13_2030 lab=vss}
C {lab_pin.sym} 1560 160 0 1 {name=lMNAP13_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPAP14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 25 352 0 0 0.15 0.15 {name=why_MPAP14}
C {lab_pin.sym} 20 350 0 1 {name=lMPAP14_2030 lab=p1_a4}
C {lab_pin.sym} -20 320 0 0 {name=lMPAP14_-200 lab=p1_a3}
C {lab_pin.sym} 20 290 0 1 {name=lMPAP14_20-30 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=lMPAP14_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 320 0 0 {name=MNAP14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 245 352 0 0 0.15 0.15 {name=why_MNAP14}
C {lab_pin.sym} 240 290 0 1 {name=lMNAP14_20-30 lab=p1_a4}
C {lab_pin.sym} 200 320 0 0 {name=lMNAP14_-200 lab=p1_a3}
C {lab_pin.sym} 240 350 0 1 {name=lMNAP14_2030 lab=vss}
C {lab_pin.sym} 240 320 0 1 {name=lMNAP14_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=MNTP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {pass gate, matches the complement inverter delay} 465 352 0 0 0.15 0.15 {name=why_MNTP1}
C {lab_pin.sym} 460 290 0 1 {name=lMNTP1_20-30 lab=p1_a4}
C {lab_pin.sym} 420 320 0 0 {name=lMNTP1_-200 lab=vdd}
C {lab_pin.sym} 460 350 0 1 {name=lMNTP1_2030 lab=p1_t}
C {lab_pin.sym} 460 320 0 1 {name=lMNTP1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 320 0 0 {name=MPTP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {pass gate, matches the complement inverter delay} 685 352 0 0 0.15 0.15 {name=why_MPTP1}
C {lab_pin.sym} 680 350 0 1 {name=lMPTP1_2030 lab=p1_a4}
C {lab_pin.sym} 640 320 0 0 {name=lMPTP1_-200 lab=vss}
C {lab_pin.sym} 680 290 0 1 {name=lMPTP1_20-30 lab=p1_t}
C {lab_pin.sym} 680 320 0 1 {name=lMPTP1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MPSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {complement inverter} 905 352 0 0 0.15 0.15 {name=why_MPSP1}
C {lab_pin.sym} 900 350 0 1 {name=lMPSP1_2030 lab=p1_s}
C {lab_pin.sym} 860 320 0 0 {name=lMPSP1_-200 lab=p1_a4}
C {lab_pin.sym} 900 290 0 1 {name=lMPSP1_20-30 lab=vdd}
C {lab_pin.sym} 900 320 0 1 {name=lMPSP1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 320 0 0 {name=MNSP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {complement inverter} 1125 352 0 0 0.15 0.15 {name=why_MNSP1}
C {lab_pin.sym} 1120 290 0 1 {name=lMNSP1_20-30 lab=p1_s}
C {lab_pin.sym} 1080 320 0 0 {name=lMNSP1_-200 lab=p1_a4}
C {lab_pin.sym} 1120 350 0 1 {name=lMNSP1_2030 lab=vss}
C {lab_pin.sym} 1120 320 0 1 {name=lMNSP1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 320 0 0 {name=MPDP1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1345 352 0 0 0.15 0.15 {name=why_MPDP1}
C {lab_pin.sym} 1340 350 0 1 {name=lMPDP1_2030 lab=ph1}
C {lab_pin.sym} 1300 320 0 0 {name=lMPDP1_-200 lab=p1_t}
C {lab_pin.sym} 1340 290 0 1 {name=lMPDP1_20-30 lab=vdd}
C {lab_pin.sym} 1340 320 0 1 {name=lMPDP1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=MNDP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1565 352 0 0 0.15 0.15 {name=why_MNDP1}
C {lab_pin.sym} 1560 290 0 1 {name=lMNDP1_20-30 lab=ph1}
C {lab_pin.sym} 1520 320 0 0 {name=lMNDP1_-200 lab=p1_t}
C {lab_pin.sym} 1560 350 0 1 {name=lMNDP1_2030 lab=vss}
C {lab_pin.sym} 1560 320 0 1 {name=lMNDP1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=MPEP1
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, same as the phase driver} 25 512 0 0 0.15 0.15 {name=why_MPEP1}
C {lab_pin.sym} 20 510 0 1 {name=lMPEP1_2030 lab=ph1b}
C {lab_pin.sym} -20 480 0 0 {name=lMPEP1_-200 lab=p1_s}
C {lab_pin.sym} 20 450 0 1 {name=lMPEP1_20-30 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=lMPEP1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 480 0 0 {name=MNEP1
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, same as the phase driver} 245 512 0 0 0.15 0.15 {name=why_MNEP1}
C {lab_pin.sym} 240 450 0 1 {name=lMNEP1_20-30 lab=ph1b}
C {lab_pin.sym} 200 480 0 0 {name=lMNEP1_-200 lab=p1_s}
C {lab_pin.sym} 240 510 0 1 {name=lMNEP1_2030 lab=vss}
C {lab_pin.sym} 240 480 0 1 {name=lMNEP1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=MPBP11
l=1.8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 465 512 0 0 0.15 0.15 {name=why_MPBP11}
C {lab_pin.sym} 460 510 0 1 {name=lMPBP11_2030 lab=p1_b1}
C {lab_pin.sym} 420 480 0 0 {name=lMPBP11_-200 lab=p1_a4}
C {lab_pin.sym} 460 450 0 1 {name=lMPBP11_20-30 lab=vdd}
C {lab_pin.sym} 460 480 0 1 {name=lMPBP11_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 480 0 0 {name=MNBP11
l=1.8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 685 512 0 0 0.15 0.15 {name=why_MNBP11}
C {lab_pin.sym} 680 450 0 1 {name=lMNBP11_20-30 lab=p1_b1}
C {lab_pin.sym} 640 480 0 0 {name=lMNBP11_-200 lab=p1_a4}
C {lab_pin.sym} 680 510 0 1 {name=lMNBP11_2030 lab=vss}
C {lab_pin.sym} 680 480 0 1 {name=lMNBP11_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 480 0 0 {name=MPBP12
l=1.8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 905 512 0 0 0.15 0.15 {name=why_MPBP12}
C {lab_pin.sym} 900 510 0 1 {name=lMPBP12_2030 lab=p1_b2}
C {lab_pin.sym} 860 480 0 0 {name=lMPBP12_-200 lab=p1_b1}
C {lab_pin.sym} 900 450 0 1 {name=lMPBP12_20-30 lab=vdd}
C {lab_pin.sym} 900 480 0 1 {name=lMPBP12_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MNBP12
l=1.8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 1125 512 0 0 0.15 0.15 {name=why_MNBP12}
C {lab_pin.sym} 1120 450 0 1 {name=lMNBP12_20-30 lab=p1_b2}
C {lab_pin.sym} 1080 480 0 0 {name=lMNBP12_-200 lab=p1_b1}
C {lab_pin.sym} 1120 510 0 1 {name=lMNBP12_2030 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=lMNBP12_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 480 0 0 {name=MPBP13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 1345 512 0 0 0.15 0.15 {name=why_MPBP13}
C {lab_pin.sym} 1340 510 0 1 {name=lMPBP13_2030 lab=p1_b3}
C {lab_pin.sym} 1300 480 0 0 {name=lMPBP13_-200 lab=p1_b2}
C {lab_pin.sym} 1340 450 0 1 {name=lMPBP13_20-30 lab=vdd}
C {lab_pin.sym} 1340 480 0 1 {name=lMPBP13_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 480 0 0 {name=MNBP13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 1565 512 0 0 0.15 0.15 {name=why_MNBP13}
C {lab_pin.sym} 1560 450 0 1 {name=lMNBP13_20-30 lab=p1_b3}
C {lab_pin.sym} 1520 480 0 0 {name=lMNBP13_-200 lab=p1_b2}
C {lab_pin.sym} 1560 510 0 1 {name=lMNBP13_2030 lab=vss}
C {lab_pin.sym} 1560 480 0 1 {name=lMNBP13_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPBP14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 25 672 0 0 0.15 0.15 {name=why_MPBP14}
C {lab_pin.sym} 20 670 0 1 {name=lMPBP14_2030 lab=p1_b4}
C {lab_pin.sym} -20 640 0 0 {name=lMPBP14_-200 lab=p1_b3}
C {lab_pin.sym} 20 610 0 1 {name=lMPBP14_20-30 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=lMPBP14_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 640 0 0 {name=MNBP14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 245 672 0 0 0.15 0.15 {name=why_MNBP14}
C {lab_pin.sym} 240 610 0 1 {name=lMNBP14_20-30 lab=p1_b4}
C {lab_pin.sym} 200 640 0 0 {name=lMNBP14_-200 lab=p1_b3}
C {lab_pin.sym} 240 670 0 1 {name=lMNBP14_2030 lab=vss}
C {lab_pin.sym} 240 640 0 1 {name=lMNBP14_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 640 0 0 {name=MNTP1D
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {pass gate, matches the complement inverter delay} 465 672 0 0 0.15 0.15 {name=why_MNTP1D}
C {lab_pin.sym} 460 610 0 1 {name=lMNTP1D_20-30 lab=p1_b4}
C {lab_pin.sym} 420 640 0 0 {name=lMNTP1D_-200 lab=vdd}
C {lab_pin.sym} 460 670 0 1 {name=lMNTP1D_2030 lab=p1d_t}
C {lab_pin.sym} 460 640 0 1 {name=lMNTP1D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 640 0 0 {name=MPTP1D
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {pass gate, matches the complement inverter delay} 685 672 0 0 0.15 0.15 {name=why_MPTP1D}
C {lab_pin.sym} 680 670 0 1 {name=lMPTP1D_2030 lab=p1_b4}
C {lab_pin.sym} 640 640 0 0 {name=lMPTP1D_-200 lab=vss}
C {lab_pin.sym} 680 610 0 1 {name=lMPTP1D_20-30 lab=p1d_t}
C {lab_pin.sym} 680 640 0 1 {name=lMPTP1D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 640 0 0 {name=MPSP1D
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {complement inverter} 905 672 0 0 0.15 0.15 {name=why_MPSP1D}
C {lab_pin.sym} 900 670 0 1 {name=lMPSP1D_2030 lab=p1d_s}
C {lab_pin.sym} 860 640 0 0 {name=lMPSP1D_-200 lab=p1_b4}
C {lab_pin.sym} 900 610 0 1 {name=lMPSP1D_20-30 lab=vdd}
C {lab_pin.sym} 900 640 0 1 {name=lMPSP1D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 640 0 0 {name=MNSP1D
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {complement inverter} 1125 672 0 0 0.15 0.15 {name=why_MNSP1D}
C {lab_pin.sym} 1120 610 0 1 {name=lMNSP1D_20-30 lab=p1d_s}
C {lab_pin.sym} 1080 640 0 0 {name=lMNSP1D_-200 lab=p1_b4}
C {lab_pin.sym} 1120 670 0 1 {name=lMNSP1D_2030 lab=vss}
C {lab_pin.sym} 1120 640 0 1 {name=lMNSP1D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 640 0 0 {name=MPDP1D
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1345 672 0 0 0.15 0.15 {name=why_MPDP1D}
C {lab_pin.sym} 1340 670 0 1 {name=lMPDP1D_2030 lab=ph1d}
C {lab_pin.sym} 1300 640 0 0 {name=lMPDP1D_-200 lab=p1d_t}
C {lab_pin.sym} 1340 610 0 1 {name=lMPDP1D_20-30 lab=vdd}
C {lab_pin.sym} 1340 640 0 1 {name=lMPDP1D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 640 0 0 {name=MNDP1D
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1565 672 0 0 0.15 0.15 {name=why_MNDP1D}
C {lab_pin.sym} 1560 610 0 1 {name=lMNDP1D_20-30 lab=ph1d}
C {lab_pin.sym} 1520 640 0 0 {name=lMNDP1D_-200 lab=p1d_t}
C {lab_pin.sym} 1560 670 0 1 {name=lMNDP1D_2030 lab=vss}
C {lab_pin.sym} 1560 640 0 1 {name=lMNDP1D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPEP1D
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, same as the phase driver} 25 832 0 0 0.15 0.15 {name=why_MPEP1D}
C {lab_pin.sym} 20 830 0 1 {name=lMPEP1D_2030 lab=ph1db}
C {lab_pin.sym} -20 800 0 0 {name=lMPEP1D_-200 lab=p1d_s}
C {lab_pin.sym} 20 770 0 1 {name=lMPEP1D_20-30 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=lMPEP1D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MNEP1D
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, same as the phase driver} 245 832 0 0 0.15 0.15 {name=why_MNEP1D}
C {lab_pin.sym} 240 770 0 1 {name=lMNEP1D_20-30 lab=ph1db}
C {lab_pin.sym} 200 800 0 0 {name=lMNEP1D_-200 lab=p1d_s}
C {lab_pin.sym} 240 830 0 1 {name=lMNEP1D_2030 lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=lMNEP1D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=MPAP21
l=2.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 465 832 0 0 0.15 0.15 {name=why_MPAP21}
C {lab_pin.sym} 460 830 0 1 {name=lMPAP21_2030 lab=p2_a1}
C {lab_pin.sym} 420 800 0 0 {name=lMPAP21_-200 lab=n2}
C {lab_pin.sym} 460 770 0 1 {name=lMPAP21_20-30 lab=vdd}
C {lab_pin.sym} 460 800 0 1 {name=lMPAP21_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=MNAP21
l=2.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 685 832 0 0 0.15 0.15 {name=why_MNAP21}
C {lab_pin.sym} 680 770 0 1 {name=lMNAP21_20-30 lab=p2_a1}
C {lab_pin.sym} 640 800 0 0 {name=lMNAP21_-200 lab=n2}
C {lab_pin.sym} 680 830 0 1 {name=lMNAP21_2030 lab=vss}
C {lab_pin.sym} 680 800 0 1 {name=lMNAP21_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 800 0 0 {name=MPAP22
l=2.2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 905 832 0 0 0.15 0.15 {name=why_MPAP22}
C {lab_pin.sym} 900 830 0 1 {name=lMPAP22_2030 lab=p2_a2}
C {lab_pin.sym} 860 800 0 0 {name=lMPAP22_-200 lab=p2_a1}
C {lab_pin.sym} 900 770 0 1 {name=lMPAP22_20-30 lab=vdd}
C {lab_pin.sym} 900 800 0 1 {name=lMPAP22_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MNAP22
l=2.2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 2.2 um sets the non-overlap, 1 and 2 um wide for the MOS model} 1125 832 0 0 0.15 0.15 {name=why_MNAP22}
C {lab_pin.sym} 1120 770 0 1 {name=lMNAP22_20-30 lab=p2_a2}
C {lab_pin.sym} 1080 800 0 0 {name=lMNAP22_-200 lab=p2_a1}
C {lab_pin.sym} 1120 830 0 1 {name=lMNAP22_2030 lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=lMNAP22_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 800 0 0 {name=MPAP23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 1345 832 0 0 0.15 0.15 {name=why_MPAP23}
C {lab_pin.sym} 1340 830 0 1 {name=lMPAP23_2030 lab=p2_a3}
C {lab_pin.sym} 1300 800 0 0 {name=lMPAP23_-200 lab=p2_a2}
C {lab_pin.sym} 1340 770 0 1 {name=lMPAP23_20-30 lab=vdd}
C {lab_pin.sym} 1340 800 0 1 {name=lMPAP23_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=MNAP23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 1565 832 0 0 0.15 0.15 {name=why_MNAP23}
C {lab_pin.sym} 1560 770 0 1 {name=lMNAP23_20-30 lab=p2_a3}
C {lab_pin.sym} 1520 800 0 0 {name=lMNAP23_-200 lab=p2_a2}
C {lab_pin.sym} 1560 830 0 1 {name=lMNAP23_2030 lab=vss}
C {lab_pin.sym} 1560 800 0 1 {name=lMNAP23_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPAP24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 25 992 0 0 0.15 0.15 {name=why_MPAP24}
C {lab_pin.sym} 20 990 0 1 {name=lMPAP24_2030 lab=p2_a4}
C {lab_pin.sym} -20 960 0 0 {name=lMPAP24_-200 lab=p2_a3}
C {lab_pin.sym} 20 930 0 1 {name=lMPAP24_20-30 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=lMPAP24_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MNAP24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 245 992 0 0 0.15 0.15 {name=why_MNAP24}
C {lab_pin.sym} 240 930 0 1 {name=lMNAP24_20-30 lab=p2_a4}
C {lab_pin.sym} 200 960 0 0 {name=lMNAP24_-200 lab=p2_a3}
C {lab_pin.sym} 240 990 0 1 {name=lMNAP24_2030 lab=vss}
C {lab_pin.sym} 240 960 0 1 {name=lMNAP24_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MNTP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {pass gate, matches the complement inverter delay} 465 992 0 0 0.15 0.15 {name=why_MNTP2}
C {lab_pin.sym} 460 930 0 1 {name=lMNTP2_20-30 lab=p2_a4}
C {lab_pin.sym} 420 960 0 0 {name=lMNTP2_-200 lab=vdd}
C {lab_pin.sym} 460 990 0 1 {name=lMNTP2_2030 lab=p2_t}
C {lab_pin.sym} 460 960 0 1 {name=lMNTP2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 960 0 0 {name=MPTP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {pass gate, matches the complement inverter delay} 685 992 0 0 0.15 0.15 {name=why_MPTP2}
C {lab_pin.sym} 680 990 0 1 {name=lMPTP2_2030 lab=p2_a4}
C {lab_pin.sym} 640 960 0 0 {name=lMPTP2_-200 lab=vss}
C {lab_pin.sym} 680 930 0 1 {name=lMPTP2_20-30 lab=p2_t}
C {lab_pin.sym} 680 960 0 1 {name=lMPTP2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 960 0 0 {name=MPSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {complement inverter} 905 992 0 0 0.15 0.15 {name=why_MPSP2}
C {lab_pin.sym} 900 990 0 1 {name=lMPSP2_2030 lab=p2_s}
C {lab_pin.sym} 860 960 0 0 {name=lMPSP2_-200 lab=p2_a4}
C {lab_pin.sym} 900 930 0 1 {name=lMPSP2_20-30 lab=vdd}
C {lab_pin.sym} 900 960 0 1 {name=lMPSP2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNSP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {complement inverter} 1125 992 0 0 0.15 0.15 {name=why_MNSP2}
C {lab_pin.sym} 1120 930 0 1 {name=lMNSP2_20-30 lab=p2_s}
C {lab_pin.sym} 1080 960 0 0 {name=lMNSP2_-200 lab=p2_a4}
C {lab_pin.sym} 1120 990 0 1 {name=lMNSP2_2030 lab=vss}
C {lab_pin.sym} 1120 960 0 1 {name=lMNSP2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MPDP2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1345 992 0 0 0.15 0.15 {name=why_MPDP2}
C {lab_pin.sym} 1340 990 0 1 {name=lMPDP2_2030 lab=ph2}
C {lab_pin.sym} 1300 960 0 0 {name=lMPDP2_-200 lab=p2_t}
C {lab_pin.sym} 1340 930 0 1 {name=lMPDP2_20-30 lab=vdd}
C {lab_pin.sym} 1340 960 0 1 {name=lMPDP2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 960 0 0 {name=MNDP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1565 992 0 0 0.15 0.15 {name=why_MNDP2}
C {lab_pin.sym} 1560 930 0 1 {name=lMNDP2_20-30 lab=ph2}
C {lab_pin.sym} 1520 960 0 0 {name=lMNDP2_-200 lab=p2_t}
C {lab_pin.sym} 1560 990 0 1 {name=lMNDP2_2030 lab=vss}
C {lab_pin.sym} 1560 960 0 1 {name=lMNDP2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MPEP2
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, same as the phase driver} 25 1152 0 0 0.15 0.15 {name=why_MPEP2}
C {lab_pin.sym} 20 1150 0 1 {name=lMPEP2_2030 lab=ph2b}
C {lab_pin.sym} -20 1120 0 0 {name=lMPEP2_-200 lab=p2_s}
C {lab_pin.sym} 20 1090 0 1 {name=lMPEP2_20-30 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=lMPEP2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1120 0 0 {name=MNEP2
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, same as the phase driver} 245 1152 0 0 0.15 0.15 {name=why_MNEP2}
C {lab_pin.sym} 240 1090 0 1 {name=lMNEP2_20-30 lab=ph2b}
C {lab_pin.sym} 200 1120 0 0 {name=lMNEP2_-200 lab=p2_s}
C {lab_pin.sym} 240 1150 0 1 {name=lMNEP2_2030 lab=vss}
C {lab_pin.sym} 240 1120 0 1 {name=lMNEP2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1120 0 0 {name=MPBP21
l=1.8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 465 1152 0 0 0.15 0.15 {name=why_MPBP21}
C {lab_pin.sym} 460 1150 0 1 {name=lMPBP21_2030 lab=p2_b1}
C {lab_pin.sym} 420 1120 0 0 {name=lMPBP21_-200 lab=p2_a4}
C {lab_pin.sym} 460 1090 0 1 {name=lMPBP21_20-30 lab=vdd}
C {lab_pin.sym} 460 1120 0 1 {name=lMPBP21_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1120 0 0 {name=MNBP21
l=1.8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 685 1152 0 0 0.15 0.15 {name=why_MNBP21}
C {lab_pin.sym} 680 1090 0 1 {name=lMNBP21_20-30 lab=p2_b1}
C {lab_pin.sym} 640 1120 0 0 {name=lMNBP21_-200 lab=p2_a4}
C {lab_pin.sym} 680 1150 0 1 {name=lMNBP21_2030 lab=vss}
C {lab_pin.sym} 680 1120 0 1 {name=lMNBP21_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1120 0 0 {name=MPBP22
l=1.8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 905 1152 0 0 0.15 0.15 {name=why_MPBP22}
C {lab_pin.sym} 900 1150 0 1 {name=lMPBP22_2030 lab=p2_b2}
C {lab_pin.sym} 860 1120 0 0 {name=lMPBP22_-200 lab=p2_b1}
C {lab_pin.sym} 900 1090 0 1 {name=lMPBP22_20-30 lab=vdd}
C {lab_pin.sym} 900 1120 0 1 {name=lMPBP22_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1120 0 0 {name=MNBP22
l=1.8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {delay stage, L 1.8 um sets the ph1d lag, 1 and 2 um wide for the MOS model} 1125 1152 0 0 0.15 0.15 {name=why_MNBP22}
C {lab_pin.sym} 1120 1090 0 1 {name=lMNBP22_20-30 lab=p2_b2}
C {lab_pin.sym} 1080 1120 0 0 {name=lMNBP22_-200 lab=p2_b1}
C {lab_pin.sym} 1120 1150 0 1 {name=lMNBP22_2030 lab=vss}
C {lab_pin.sym} 1120 1120 0 1 {name=lMNBP22_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1120 0 0 {name=MPBP23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 1345 1152 0 0 0.15 0.15 {name=why_MPBP23}
C {lab_pin.sym} 1340 1150 0 1 {name=lMPBP23_2030 lab=p2_b3}
C {lab_pin.sym} 1300 1120 0 0 {name=lMPBP23_-200 lab=p2_b2}
C {lab_pin.sym} 1340 1090 0 1 {name=lMPBP23_20-30 lab=vdd}
C {lab_pin.sym} 1340 1120 0 1 {name=lMPBP23_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1120 0 0 {name=MNBP23
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 1565 1152 0 0 0.15 0.15 {name=why_MNBP23}
C {lab_pin.sym} 1560 1090 0 1 {name=lMNBP23_20-30 lab=p2_b3}
C {lab_pin.sym} 1520 1120 0 0 {name=lMNBP23_-200 lab=p2_b2}
C {lab_pin.sym} 1560 1150 0 1 {name=lMNBP23_2030 lab=vss}
C {lab_pin.sym} 1560 1120 0 1 {name=lMNBP23_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPBP24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {restoring inverter, minimum L} 25 1312 0 0 0.15 0.15 {name=why_MPBP24}
C {lab_pin.sym} 20 1310 0 1 {name=lMPBP24_2030 lab=p2_b4}
C {lab_pin.sym} -20 1280 0 0 {name=lMPBP24_-200 lab=p2_b3}
C {lab_pin.sym} 20 1250 0 1 {name=lMPBP24_20-30 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=lMPBP24_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1280 0 0 {name=MNBP24
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {restoring inverter, minimum L} 245 1312 0 0 0.15 0.15 {name=why_MNBP24}
C {lab_pin.sym} 240 1250 0 1 {name=lMNBP24_20-30 lab=p2_b4}
C {lab_pin.sym} 200 1280 0 0 {name=lMNBP24_-200 lab=p2_b3}
C {lab_pin.sym} 240 1310 0 1 {name=lMNBP24_2030 lab=vss}
C {lab_pin.sym} 240 1280 0 1 {name=lMNBP24_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1280 0 0 {name=MNTP2D
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {pass gate, matches the complement inverter delay} 465 1312 0 0 0.15 0.15 {name=why_MNTP2D}
C {lab_pin.sym} 460 1250 0 1 {name=lMNTP2D_20-30 lab=p2_b4}
C {lab_pin.sym} 420 1280 0 0 {name=lMNTP2D_-200 lab=vdd}
C {lab_pin.sym} 460 1310 0 1 {name=lMNTP2D_2030 lab=p2d_t}
C {lab_pin.sym} 460 1280 0 1 {name=lMNTP2D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1280 0 0 {name=MPTP2D
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {pass gate, matches the complement inverter delay} 685 1312 0 0 0.15 0.15 {name=why_MPTP2D}
C {lab_pin.sym} 680 1310 0 1 {name=lMPTP2D_2030 lab=p2_b4}
C {lab_pin.sym} 640 1280 0 0 {name=lMPTP2D_-200 lab=vss}
C {lab_pin.sym} 680 1250 0 1 {name=lMPTP2D_20-30 lab=p2d_t}
C {lab_pin.sym} 680 1280 0 1 {name=lMPTP2D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1280 0 0 {name=MPSP2D
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {complement inverter} 905 1312 0 0 0.15 0.15 {name=why_MPSP2D}
C {lab_pin.sym} 900 1310 0 1 {name=lMPSP2D_2030 lab=p2d_s}
C {lab_pin.sym} 860 1280 0 0 {name=lMPSP2D_-200 lab=p2_b4}
C {lab_pin.sym} 900 1250 0 1 {name=lMPSP2D_20-30 lab=vdd}
C {lab_pin.sym} 900 1280 0 1 {name=lMPSP2D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1280 0 0 {name=MNSP2D
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {complement inverter} 1125 1312 0 0 0.15 0.15 {name=why_MNSP2D}
C {lab_pin.sym} 1120 1250 0 1 {name=lMNSP2D_20-30 lab=p2d_s}
C {lab_pin.sym} 1080 1280 0 0 {name=lMNSP2D_-200 lab=p2_b4}
C {lab_pin.sym} 1120 1310 0 1 {name=lMNSP2D_2030 lab=vss}
C {lab_pin.sym} 1120 1280 0 1 {name=lMNSP2D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1280 0 0 {name=MPDP2D
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1345 1312 0 0 0.15 0.15 {name=why_MPDP2D}
C {lab_pin.sym} 1340 1310 0 1 {name=lMPDP2D_2030 lab=ph2d}
C {lab_pin.sym} 1300 1280 0 0 {name=lMPDP2D_-200 lab=p2d_t}
C {lab_pin.sym} 1340 1250 0 1 {name=lMPDP2D_20-30 lab=vdd}
C {lab_pin.sym} 1340 1280 0 1 {name=lMPDP2D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1280 0 0 {name=MNDP2D
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {phase driver, 6u/3u for sub-ns edges into the switches} 1565 1312 0 0 0.15 0.15 {name=why_MNDP2D}
C {lab_pin.sym} 1560 1250 0 1 {name=lMNDP2D_20-30 lab=ph2d}
C {lab_pin.sym} 1520 1280 0 0 {name=lMNDP2D_-200 lab=p2d_t}
C {lab_pin.sym} 1560 1310 0 1 {name=lMNDP2D_2030 lab=vss}
C {lab_pin.sym} 1560 1280 0 1 {name=lMNDP2D_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPEP2D
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=12.6u pd=12.6u}
T {complement driver, same as the phase driver} 25 1472 0 0 0.15 0.15 {name=why_MPEP2D}
C {lab_pin.sym} 20 1470 0 1 {name=lMPEP2D_2030 lab=ph2db}
C {lab_pin.sym} -20 1440 0 0 {name=lMPEP2D_-200 lab=p2d_s}
C {lab_pin.sym} 20 1410 0 1 {name=lMPEP2D_20-30 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=lMPEP2D_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1440 0 0 {name=MNEP2D
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9p ad=0.9p ps=6.6u pd=6.6u}
T {complement driver, same as the phase driver} 245 1472 0 0 0.15 0.15 {name=why_MNEP2D}
C {lab_pin.sym} 240 1410 0 1 {name=lMNEP2D_20-30 lab=ph2db}
C {lab_pin.sym} 200 1440 0 0 {name=lMNEP2D_-200 lab=p2d_s}
C {lab_pin.sym} 240 1470 0 1 {name=lMNEP2D_2030 lab=vss}
C {lab_pin.sym} 240 1440 0 1 {name=lMNEP2D_200 lab=vss}
