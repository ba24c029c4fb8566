v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter cell testbench: one event from the floor, rejected, and one right after its reset, passed} -640 -240 0 0 0.4 0.4 {}
C {filter_cell.sym} 0 0 0 0 {name=Xcell}
C {lab_pin.sym} 0 -160 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} 0 160 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -100 -120 0 0 {name=p3 lab=vrs}
C {lab_pin.sym} -100 -100 0 0 {name=p4 lab=vth}
C {lab_pin.sym} -100 -80 0 0 {name=p5 lab=ssn}
C {lab_pin.sym} -100 -60 0 0 {name=p6 lab=iref}
C {lab_pin.sym} -100 -40 0 0 {name=p7 lab=vbp}
C {lab_pin.sym} -100 -20 0 0 {name=p8 lab=vbn}
C {lab_pin.sym} -100 20 0 0 {name=p9 lab=div0}
C {lab_pin.sym} -100 40 0 0 {name=p10 lab=div1}
C {lab_pin.sym} -100 60 0 0 {name=p11 lab=xsel}
C {lab_pin.sym} -100 80 0 0 {name=p12 lab=ysel}
C {lab_pin.sym} -100 100 0 0 {name=p13 lab=ack}
C {lab_pin.sym} -100 120 0 0 {name=p14 lab=passen}
C {lab_pin.sym} 100 0 0 1 {name=p15 lab=pass}
C {vsource.sym} -640 350 0 0 {name=Vvdd value=2.7}
C {lab_pin.sym} -640 320 0 0 {name=p16 lab=vdd}
C {gnd.sym} -640 380 0 0 {name=l1 lab=0}
C {vsource.sym} -560 350 0 0 {name=Vvss value=0}
C {lab_pin.sym} -560 320 0 0 {name=p17 lab=vss}
C {gnd.sym} -560 380 0 0 {name=l2 lab=0}
C {vsource.sym} -480 350 0 0 {name=Vssn value=0.3}
C {lab_pin.sym} -480 320 0 0 {name=p18 lab=ssn}
C {gnd.sym} -480 380 0 0 {name=l3 lab=0}
C {vsource.sym} -400 350 0 0 {name=Vvrs value=1.11}
C {lab_pin.sym} -400 320 0 0 {name=p19 lab=vrs}
C {gnd.sym} -400 380 0 0 {name=l4 lab=0}
C {vsource.sym} -320 350 0 0 {name=Vvth value=0.5}
C {lab_pin.sym} -320 320 0 0 {name=p20 lab=vth}
C {gnd.sym} -320 380 0 0 {name=l5 lab=0}
C {isource.sym} -240 350 2 0 {name=Iiref value=800p}
C {lab_pin.sym} -240 320 0 0 {name=p21 lab=iref}
C {gnd.sym} -240 380 0 0 {name=l6 lab=0}
C {vsource.sym} -160 350 0 0 {name=Vdiv0 value=2.7}
C {lab_pin.sym} -160 320 0 0 {name=p22 lab=div0}
C {gnd.sym} -160 380 0 0 {name=l7 lab=0}
C {vsource.sym} -80 350 0 0 {name=Vdiv1 value=2.7}
C {lab_pin.sym} -80 320 0 0 {name=p23 lab=div1}
C {gnd.sym} -80 380 0 0 {name=l8 lab=0}
C {vsource.sym} 0 350 0 0 {name=Vxsel value="pwl(0 0 200n 0 201n 2.7 330n 2.7 331n 0 700n 0 701n 2.7 830n 2.7 831n 0)"}
C {lab_pin.sym} 0 320 0 0 {name=p24 lab=xsel}
C {gnd.sym} 0 380 0 0 {name=l9 lab=0}
C {vsource.sym} 80 350 0 0 {name=Vysel value="pwl(0 0 200n 0 201n 2.7 330n 2.7 331n 0 700n 0 701n 2.7 830n 2.7 831n 0)"}
C {lab_pin.sym} 80 320 0 0 {name=p25 lab=ysel}
C {gnd.sym} 80 380 0 0 {name=l10 lab=0}
C {vsource.sym} 160 350 0 0 {name=Vack value="pwl(0 0 240n 0 241n 2.7 340n 2.7 341n 0 740n 0 741n 2.7 840n 2.7 841n 0)"}
C {lab_pin.sym} 160 320 0 0 {name=p26 lab=ack}
C {gnd.sym} 160 380 0 0 {name=l11 lab=0}
C {vsource.sym} 240 350 0 0 {name=Vpassen value="pwl(0 0 230n 0 231n 2.7 331n 2.7 332n 0 730n 0 731n 2.7 831n 2.7 832n 0)"}
C {lab_pin.sym} 240 320 0 0 {name=p27 lab=passen}
C {gnd.sym} 240 380 0 0 {name=l12 lab=0}
C {isource.sym} -640 550 0 0 {name=Ibp value=10u}
C {lab_pin.sym} -640 520 0 0 {name=p28 lab=vbp}
C {gnd.sym} -640 580 0 0 {name=l13 lab=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -520 550 0 0 {name=Mbp W=4 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -540 550 0 0 {name=p29 lab=vbp}
C {lab_pin.sym} -500 580 0 1 {name=p30 lab=vbp}
C {lab_pin.sym} -500 520 0 1 {name=p31 lab=vdd}
C {lab_pin.sym} -500 550 0 1 {name=p32 lab=vdd}
C {isource.sym} -400 550 0 0 {name=Ibn value=5u}
C {lab_pin.sym} -400 520 0 0 {name=p33 lab=vdd}
C {lab_pin.sym} -400 580 0 0 {name=p34 lab=vbn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -280 550 0 0 {name=Mbn W=2 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -300 550 0 0 {name=p35 lab=vbn}
C {lab_pin.sym} -260 520 0 1 {name=p36 lab=vbn}
C {lab_pin.sym} -260 580 0 1 {name=p37 lab=vss}
C {lab_pin.sym} -260 550 0 1 {name=p38 lab=vss}
C {capa.sym} 240 100 0 0 {name=Cpass value=100f}
C {lab_pin.sym} 240 70 0 0 {name=p39 lab=pass}
C {lab_pin.sym} 240 130 0 0 {name=p40 lab=vss}
C {res.sym} 320 100 0 0 {name=Rpass value=10Meg}
C {lab_pin.sym} 320 70 0 0 {name=p41 lab=pass}
C {lab_pin.sym} 320 130 0 0 {name=p42 lab=vss}
