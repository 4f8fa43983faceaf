v {xschem version=3.4.7 file_version=1.2
* lp1m symbol testbench
}
G {}
K {}
V {}
S {}
E {}
C {lp1m.sym} 0 0 0 0 {name=X1}
C {lab_pin.sym} 0 -100 1 0 {name=l1 lab=supply}
C {gnd.sym} 0 100 0 0 {name=l2 lab=GND}
C {lab_pin.sym} -100 -40 0 0 {name=l3 lab=in_pos}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=in_neg}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=bias}
C {lab_pin.sym} 100 -20 2 0 {name=l6 lab=out_pos}
C {lab_pin.sym} 100 20 2 0 {name=l7 lab=out_neg}
C {vsource.sym} -500 -200 0 0 {name=VDD value=3.3 savecurrent=false}
C {lab_pin.sym} -500 -230 1 0 {name=l8 lab=supply}
C {gnd.sym} -500 -170 0 0 {name=l9 lab=GND}
C {vsource.sym} -400 -200 0 0 {name=VINP value=1.65 savecurrent=false}
C {lab_pin.sym} -400 -230 1 0 {name=l10 lab=in_pos}
C {gnd.sym} -400 -170 0 0 {name=l11 lab=GND}
C {vsource.sym} -300 -200 0 0 {name=VINN value=1.65 savecurrent=false}
C {lab_pin.sym} -300 -230 1 0 {name=l12 lab=in_neg}
C {gnd.sym} -300 -170 0 0 {name=l13 lab=GND}
C {isource.sym} -200 -200 0 0 {name=IBIAS value=10u}
C {lab_pin.sym} -200 -230 1 0 {name=l14 lab=supply}
C {lab_pin.sym} -200 -170 3 0 {name=l15 lab=bias}
C {capa.sym} 300 -200 0 0 {name=CLP m=1 value=1p}
C {lab_pin.sym} 300 -230 1 0 {name=l16 lab=out_pos}
C {gnd.sym} 300 -170 0 0 {name=l17 lab=GND}
C {capa.sym} 400 -200 0 0 {name=CLN m=1 value=1p}
C {lab_pin.sym} 400 -230 1 0 {name=l18 lab=out_neg}
C {gnd.sym} 400 -170 0 0 {name=l19 lab=GND}
