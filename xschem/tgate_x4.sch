v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p_a lab=a}
C {iopin.sym} -400 -320 0 0 {name=p_b lab=b}
C {ipin.sym} -400 -280 0 0 {name=p_en lab=en}
C {ipin.sym} -400 -240 0 0 {name=p_enb lab=enb}
C {iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.3u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.5p ad=1.5p ps=11.5u pd=11.5u}
T {4 fingers of the unit switch, one device for 4 units of Cs1} 25 32 0 0 0.15 0.15 {name=why_MN1}
C {lab_pin.sym} 20 -30 0 1 {name=lMN1_20-30 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=lMN1_-200 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=lMN1_2030 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=lMN1_200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MP1
l=0.3u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3p ad=3p ps=21.5u pd=21.5u}
T {twice the NMOS width to balance on-resistance} 245 32 0 0 0.15 0.15 {name=why_MP1}
C {lab_pin.sym} 240 30 0 1 {name=lMP1_2030 lab=a}
C {lab_pin.sym} 200 0 0 0 {name=lMP1_-200 lab=enb}
C {lab_pin.sym} 240 -30 0 1 {name=lMP1_20-30 lab=b}
C {lab_pin.sym} 240 0 0 1 {name=lMP1_200 lab=vdd}
