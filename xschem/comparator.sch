v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -480 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -440 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 -400 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -360 0 0 {name=p_rst lab=rst}
C {opin.sym} -400 -320 0 0 {name=p_q lab=q}
C {opin.sym} -400 -280 0 0 {name=p_qb lab=qb}
C {iopin.sym} -400 -240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
T {clocked tail, strong for 50 ns decisions} 25 32 0 0 0.15 0.15 {name=why_MTAIL}
C {lab_pin.sym} 20 -30 0 1 {name=lMTAIL_20-30 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=lMTAIL_-200 lab=clkg}
C {lab_pin.sym} 20 30 0 1 {name=lMTAIL_2030 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=lMTAIL_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MINP
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
T {input pair, L 0.5 um for offset} 245 32 0 0 0.15 0.15 {name=why_MINP}
C {lab_pin.sym} 240 -30 0 1 {name=lMINP_20-30 lab=x}
C {lab_pin.sym} 200 0 0 0 {name=lMINP_-200 lab=inp}
C {lab_pin.sym} 240 30 0 1 {name=lMINP_2030 lab=tail}
C {lab_pin.sym} 240 0 0 1 {name=lMINP_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MINN
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.2p ad=1.2p ps=8.6u pd=8.6u}
T {input pair, L 0.5 um for offset} 465 32 0 0 0.15 0.15 {name=why_MINN}
C {lab_pin.sym} 460 -30 0 1 {name=lMINN_20-30 lab=y}
C {lab_pin.sym} 420 0 0 0 {name=lMINN_-200 lab=inn}
C {lab_pin.sym} 460 30 0 1 {name=lMINN_2030 lab=tail}
C {lab_pin.sym} 460 0 0 1 {name=lMINN_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MLN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {cross-coupled latch, minimum L for fast regeneration} 685 32 0 0 0.15 0.15 {name=why_MLN1}
C {lab_pin.sym} 680 -30 0 1 {name=lMLN1_20-30 lab=a}
C {lab_pin.sym} 640 0 0 0 {name=lMLN1_-200 lab=b}
C {lab_pin.sym} 680 30 0 1 {name=lMLN1_2030 lab=x}
C {lab_pin.sym} 680 0 0 1 {name=lMLN1_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MLN2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {cross-coupled latch, minimum L for fast regeneration} 905 32 0 0 0.15 0.15 {name=why_MLN2}
C {lab_pin.sym} 900 -30 0 1 {name=lMLN2_20-30 lab=b}
C {lab_pin.sym} 860 0 0 0 {name=lMLN2_-200 lab=a}
C {lab_pin.sym} 900 30 0 1 {name=lMLN2_2030 lab=y}
C {lab_pin.sym} 900 0 0 1 {name=lMLN2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MLP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {cross-coupled latch, minimum L for fast regeneration} 1125 32 0 0 0.15 0.15 {name=why_MLP1}
C {lab_pin.sym} 1120 30 0 1 {name=lMLP1_2030 lab=a}
C {lab_pin.sym} 1080 0 0 0 {name=lMLP1_-200 lab=b}
C {lab_pin.sym} 1120 -30 0 1 {name=lMLP1_20-30 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=lMLP1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MLP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {cross-coupled latch, minimum L for fast regeneration} 1345 32 0 0 0.15 0.15 {name=why_MLP2}
C {lab_pin.sym} 1340 30 0 1 {name=lMLP2_2030 lab=b}
C {lab_pin.sym} 1300 0 0 0 {name=lMLP2_-200 lab=a}
C {lab_pin.sym} 1340 -30 0 1 {name=lMLP2_20-30 lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=lMLP2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=MPRA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {precharge, minimum size} 1565 32 0 0 0.15 0.15 {name=why_MPRA}
C {lab_pin.sym} 1560 30 0 1 {name=lMPRA_2030 lab=a}
C {lab_pin.sym} 1520 0 0 0 {name=lMPRA_-200 lab=clkg}
C {lab_pin.sym} 1560 -30 0 1 {name=lMPRA_20-30 lab=vdd}
C {lab_pin.sym} 1560 0 0 1 {name=lMPRA_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MPRB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {precharge, minimum size} 25 192 0 0 0.15 0.15 {name=why_MPRB}
C {lab_pin.sym} 20 190 0 1 {name=lMPRB_2030 lab=b}
C {lab_pin.sym} -20 160 0 0 {name=lMPRB_-200 lab=clkg}
C {lab_pin.sym} 20 130 0 1 {name=lMPRB_20-30 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=lMPRB_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=MPRX
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {precharge, minimum size} 245 192 0 0 0.15 0.15 {name=why_MPRX}
C {lab_pin.sym} 240 190 0 1 {name=lMPRX_2030 lab=x}
C {lab_pin.sym} 200 160 0 0 {name=lMPRX_-200 lab=clkg}
C {lab_pin.sym} 240 130 0 1 {name=lMPRX_20-30 lab=vdd}
C {lab_pin.sym} 240 160 0 1 {name=lMPRX_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 160 0 0 {name=MPRY
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {precharge, minimum size} 465 192 0 0 0.15 0.15 {name=why_MPRY}
C {lab_pin.sym} 460 190 0 1 {name=lMPRY_2030 lab=y}
C {lab_pin.sym} 420 160 0 0 {name=lMPRY_-200 lab=clkg}
C {lab_pin.sym} 460 130 0 1 {name=lMPRY_20-30 lab=vdd}
C {lab_pin.sym} 460 160 0 1 {name=lMPRY_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 160 0 0 {name=MPBA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {buffer between latch and SR latch, minimum size} 685 192 0 0 0.15 0.15 {name=why_MPBA1}
C {lab_pin.sym} 680 190 0 1 {name=lMPBA1_2030 lab=an}
C {lab_pin.sym} 640 160 0 0 {name=lMPBA1_-200 lab=a}
C {lab_pin.sym} 680 130 0 1 {name=lMPBA1_20-30 lab=vdd}
C {lab_pin.sym} 680 160 0 1 {name=lMPBA1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 160 0 0 {name=MNBA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {buffer between latch and SR latch, minimum size} 905 192 0 0 0.15 0.15 {name=why_MNBA1}
C {lab_pin.sym} 900 130 0 1 {name=lMNBA1_20-30 lab=an}
C {lab_pin.sym} 860 160 0 0 {name=lMNBA1_-200 lab=a}
C {lab_pin.sym} 900 190 0 1 {name=lMNBA1_2030 lab=vss}
C {lab_pin.sym} 900 160 0 1 {name=lMNBA1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=MPBA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {buffer between latch and SR latch, minimum size} 1125 192 0 0 0.15 0.15 {name=why_MPBA2}
C {lab_pin.sym} 1120 190 0 1 {name=lMPBA2_2030 lab=set}
C {lab_pin.sym} 1080 160 0 0 {name=lMPBA2_-200 lab=an}
C {lab_pin.sym} 1120 130 0 1 {name=lMPBA2_20-30 lab=vdd}
C {lab_pin.sym} 1120 160 0 1 {name=lMPBA2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 0 0 {name=MNBA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {buffer between latch and SR latch, minimum size} 1345 192 0 0 0.15 0.15 {name=why_MNBA2}
C {lab_pin.sym} 1340 130 0 1 {name=lMNBA2_20-30 lab=set}
C {lab_pin.sym} 1300 160 0 0 {name=lMNBA2_-200 lab=an}
C {lab_pin.sym} 1340 190 0 1 {name=lMNBA2_2030 lab=vss}
C {lab_pin.sym} 1340 160 0 1 {name=lMNBA2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 160 0 0 {name=MPBB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {buffer between latch and SR latch, minimum size} 1565 192 0 0 0.15 0.15 {name=why_MPBB1}
C {lab_pin.sym} 1560 190 0 1 {name=lMPBB1_2030 lab=bn}
C {lab_pin.sym} 1520 160 0 0 {name=lMPBB1_-200 lab=b}
C {lab_pin.sym} 1560 130 0 1 {name=lMPBB1_20-30 lab=vdd}
C {lab_pin.sym} 1560 160 0 1 {name=lMPBB1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNBB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {buffer between latch and SR latch, minimum size} 25 352 0 0 0.15 0.15 {name=why_MNBB1}
C {lab_pin.sym} 20 290 0 1 {name=lMNBB1_20-30 lab=bn}
C {lab_pin.sym} -20 320 0 0 {name=lMNBB1_-200 lab=b}
C {lab_pin.sym} 20 350 0 1 {name=lMNBB1_2030 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=lMNBB1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 320 0 0 {name=MPBB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {buffer between latch and SR latch, minimum size} 245 352 0 0 0.15 0.15 {name=why_MPBB2}
C {lab_pin.sym} 240 350 0 1 {name=lMPBB2_2030 lab=clr}
C {lab_pin.sym} 200 320 0 0 {name=lMPBB2_-200 lab=bn}
C {lab_pin.sym} 240 290 0 1 {name=lMPBB2_20-30 lab=vdd}
C {lab_pin.sym} 240 320 0 1 {name=lMPBB2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 320 0 0 {name=MNBB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {buffer between latch and SR latch, minimum size} 465 352 0 0 0.15 0.15 {name=why_MNBB2}
C {lab_pin.sym} 460 290 0 1 {name=lMNBB2_20-30 lab=clr}
C {lab_pin.sym} 420 320 0 0 {name=lMNBB2_-200 lab=bn}
C {lab_pin.sym} 460 350 0 1 {name=lMNBB2_2030 lab=vss}
C {lab_pin.sym} 460 320 0 1 {name=lMNBB2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 320 0 0 {name=MPQ0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {NAND SR latch, minimum size} 685 352 0 0 0.15 0.15 {name=why_MPQ0}
C {lab_pin.sym} 680 350 0 1 {name=lMPQ0_2030 lab=q_p}
C {lab_pin.sym} 640 320 0 0 {name=lMPQ0_-200 lab=vss}
C {lab_pin.sym} 680 290 0 1 {name=lMPQ0_20-30 lab=vdd}
C {lab_pin.sym} 680 320 0 1 {name=lMPQ0_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MPQ1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {NAND SR latch, minimum size} 905 352 0 0 0.15 0.15 {name=why_MPQ1}
C {lab_pin.sym} 900 350 0 1 {name=lMPQ1_2030 lab=q}
C {lab_pin.sym} 860 320 0 0 {name=lMPQ1_-200 lab=set}
C {lab_pin.sym} 900 290 0 1 {name=lMPQ1_20-30 lab=q_p}
C {lab_pin.sym} 900 320 0 1 {name=lMPQ1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=MPQ2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {NAND SR latch, minimum size} 1125 352 0 0 0.15 0.15 {name=why_MPQ2}
C {lab_pin.sym} 1120 350 0 1 {name=lMPQ2_2030 lab=q}
C {lab_pin.sym} 1080 320 0 0 {name=lMPQ2_-200 lab=qb}
C {lab_pin.sym} 1120 290 0 1 {name=lMPQ2_20-30 lab=q_p}
C {lab_pin.sym} 1120 320 0 1 {name=lMPQ2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 320 0 0 {name=MNQ0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {NAND SR latch, minimum size} 1345 352 0 0 0.15 0.15 {name=why_MNQ0}
C {lab_pin.sym} 1340 290 0 1 {name=lMNQ0_20-30 lab=q}
C {lab_pin.sym} 1300 320 0 0 {name=lMNQ0_-200 lab=set}
C {lab_pin.sym} 1340 350 0 1 {name=lMNQ0_2030 lab=q_n}
C {lab_pin.sym} 1340 320 0 1 {name=lMNQ0_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 320 0 0 {name=MNQ1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {NAND SR latch, minimum size} 1565 352 0 0 0.15 0.15 {name=why_MNQ1}
C {lab_pin.sym} 1560 290 0 1 {name=lMNQ1_20-30 lab=q_n}
C {lab_pin.sym} 1520 320 0 0 {name=lMNQ1_-200 lab=qb}
C {lab_pin.sym} 1560 350 0 1 {name=lMNQ1_2030 lab=vss}
C {lab_pin.sym} 1560 320 0 1 {name=lMNQ1_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNQ2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {NAND SR latch, minimum size} 25 512 0 0 0.15 0.15 {name=why_MNQ2}
C {lab_pin.sym} 20 450 0 1 {name=lMNQ2_20-30 lab=q}
C {lab_pin.sym} -20 480 0 0 {name=lMNQ2_-200 lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=lMNQ2_2030 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=lMNQ2_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 480 0 0 {name=MPQB0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {NAND SR latch, minimum size} 245 512 0 0 0.15 0.15 {name=why_MPQB0}
C {lab_pin.sym} 240 510 0 1 {name=lMPQB0_2030 lab=qb_p}
C {lab_pin.sym} 200 480 0 0 {name=lMPQB0_-200 lab=rst}
C {lab_pin.sym} 240 450 0 1 {name=lMPQB0_20-30 lab=vdd}
C {lab_pin.sym} 240 480 0 1 {name=lMPQB0_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 480 0 0 {name=MPQB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {NAND SR latch, minimum size} 465 512 0 0 0.15 0.15 {name=why_MPQB1}
C {lab_pin.sym} 460 510 0 1 {name=lMPQB1_2030 lab=qb}
C {lab_pin.sym} 420 480 0 0 {name=lMPQB1_-200 lab=clr}
C {lab_pin.sym} 460 450 0 1 {name=lMPQB1_20-30 lab=qb_p}
C {lab_pin.sym} 460 480 0 1 {name=lMPQB1_200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 480 0 0 {name=MPQB2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {NAND SR latch, minimum size} 685 512 0 0 0.15 0.15 {name=why_MPQB2}
C {lab_pin.sym} 680 510 0 1 {name=lMPQB2_2030 lab=qb}
C {lab_pin.sym} 640 480 0 0 {name=lMPQB2_-200 lab=q}
C {lab_pin.sym} 680 450 0 1 {name=lMPQB2_20-30 lab=qb_p}
C {lab_pin.sym} 680 480 0 1 {name=lMPQB2_200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 480 0 0 {name=MNQB0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {NAND SR latch, minimum size} 905 512 0 0 0.15 0.15 {name=why_MNQB0}
C {lab_pin.sym} 900 450 0 1 {name=lMNQB0_20-30 lab=qb}
C {lab_pin.sym} 860 480 0 0 {name=lMNQB0_-200 lab=clr}
C {lab_pin.sym} 900 510 0 1 {name=lMNQB0_2030 lab=qb_n}
C {lab_pin.sym} 900 480 0 1 {name=lMNQB0_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 480 0 0 {name=MNQB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {NAND SR latch, minimum size} 1125 512 0 0 0.15 0.15 {name=why_MNQB1}
C {lab_pin.sym} 1120 450 0 1 {name=lMNQB1_20-30 lab=qb_n}
C {lab_pin.sym} 1080 480 0 0 {name=lMNQB1_-200 lab=q}
C {lab_pin.sym} 1120 510 0 1 {name=lMNQB1_2030 lab=vss}
C {lab_pin.sym} 1120 480 0 1 {name=lMNQB1_200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 480 0 0 {name=MNQB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {NAND SR latch, minimum size} 1345 512 0 0 0.15 0.15 {name=why_MNQB2}
C {lab_pin.sym} 1340 450 0 1 {name=lMNQB2_20-30 lab=qb}
C {lab_pin.sym} 1300 480 0 0 {name=lMNQB2_-200 lab=rst}
C {lab_pin.sym} 1340 510 0 1 {name=lMNQB2_2030 lab=vss}
C {lab_pin.sym} 1340 480 0 1 {name=lMNQB2_200 lab=vss}
T {clock gated off in reset, so the StrongARM stays precharged while the latch is preset} -40 710 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPCN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {clock inverter for the gate, minimum size} 25 832 0 0 0.15 0.15 {name=why_MPCN}
C {lab_pin.sym} 20 770 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l902 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l903 lab=clkn}
C {lab_pin.sym} 20 800 0 1 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MNCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.15p ad=0.15p ps=1.6u pd=1.6u}
T {clock inverter for the gate, minimum size} 245 832 0 0 0.15 0.15 {name=why_MNCN}
C {lab_pin.sym} 240 770 0 1 {name=l905 lab=clkn}
C {lab_pin.sym} 200 800 0 0 {name=l906 lab=clk}
C {lab_pin.sym} 240 830 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 240 800 0 1 {name=l908 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=MPG0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {clock gate NOR, PMOS stack twice as wide} 465 832 0 0 0.15 0.15 {name=why_MPG0}
C {lab_pin.sym} 460 770 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l910 lab=clkn}
C {lab_pin.sym} 460 830 0 1 {name=l911 lab=clkg_m}
C {lab_pin.sym} 460 800 0 1 {name=l912 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 800 0 0 {name=MPG1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.6p ad=0.6p ps=4.6u pd=4.6u}
T {clock gate NOR, PMOS stack twice as wide} 685 832 0 0 0.15 0.15 {name=why_MPG1}
C {lab_pin.sym} 680 770 0 1 {name=l913 lab=clkg_m}
C {lab_pin.sym} 640 800 0 0 {name=l914 lab=rst}
C {lab_pin.sym} 680 830 0 1 {name=l915 lab=clkg}
C {lab_pin.sym} 680 800 0 1 {name=l916 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=MNG0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {clock gate NOR, minimum size} 905 832 0 0 0.15 0.15 {name=why_MNG0}
C {lab_pin.sym} 900 770 0 1 {name=l917 lab=clkg}
C {lab_pin.sym} 860 800 0 0 {name=l918 lab=clkn}
C {lab_pin.sym} 900 830 0 1 {name=l919 lab=vss}
C {lab_pin.sym} 900 800 0 1 {name=l920 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MNG1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3p ad=0.3p ps=2.6u pd=2.6u}
T {clock gate NOR, minimum size} 1125 832 0 0 0.15 0.15 {name=why_MNG1}
C {lab_pin.sym} 1120 770 0 1 {name=l921 lab=clkg}
C {lab_pin.sym} 1080 800 0 0 {name=l922 lab=rst}
C {lab_pin.sym} 1120 830 0 1 {name=l923 lab=vss}
C {lab_pin.sym} 1120 800 0 1 {name=l924 lab=vss}
