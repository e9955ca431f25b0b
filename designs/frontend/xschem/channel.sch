v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pixel channel: preamplifier and shaper} -440 -380 0 0 0.5 0.5 {}
T {sizes from build/sizing/frontend.json} -440 -340 0 0 0.3 0.3 {}
N -440 -60 -340 -60 {lab=IN}
N -340 -60 -240 -60 {lab=IN}
N -240 -60 -100 -60 {lab=IN}
N -240 60 -240 -60 {lab=IN}
N -100 60 -240 60 {lab=IN}
N -340 -100 -340 -60 {lab=IN}
N -340 -200 -340 -160 {lab=CAL}
N -440 -200 -340 -200 {lab=CAL}
N 100 -60 300 -60 {lab=POUT}
N 500 -60 600 -60 {lab=SHOUT}
C {designs/frontend/xschem/preamp.sym} 0 0 0 0 {name=xpreamp}
C {designs/frontend/xschem/shaper.sym} 400 0 0 0 {name=xshaper}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 -130 2 0 {name=C1 W=w_cal L=l_cal MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/ipin.sym} -440 -60 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -440 -200 0 0 {name=p2 lab=CAL}
C {devices/opin.sym} 600 -60 0 0 {name=p3 lab=SHOUT}
C {devices/ipin.sym} -440 160 0 0 {name=p4 lab=VB_BLEED}
C {devices/ipin.sym} -440 200 0 0 {name=p5 lab=VB_LOAD}
C {devices/ipin.sym} -440 240 0 0 {name=p6 lab=VB_CASC}
C {devices/ipin.sym} -440 280 0 0 {name=p7 lab=VB_SF}
C {devices/ipin.sym} -440 320 0 0 {name=p8 lab=VB_SH}
C {devices/ipin.sym} -440 350 0 0 {name=p12 lab=VB_PR}
C {devices/iopin.sym} -440 -280 2 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -440 380 2 0 {name=p10 lab=GNDA}
C {devices/iopin.sym} -440 420 2 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=VB_BLEED}
C {devices/lab_pin.sym} -100 0 0 0 {name=l2 sig_type=std_logic lab=VB_LOAD}
C {devices/lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=VB_CASC}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=VB_SF}
C {devices/lab_pin.sym} 300 40 0 0 {name=l5 sig_type=std_logic lab=VB_SH}
C {devices/lab_pin.sym} 300 60 0 0 {name=l13 sig_type=std_logic lab=VB_PR}
C {devices/lab_pin.sym} -20 -120 3 0 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 -120 3 0 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 120 1 0 {name=l8 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 120 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 120 1 0 {name=l10 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 420 120 1 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 -60 0 0 {name=l12 sig_type=std_logic lab=POUT}
