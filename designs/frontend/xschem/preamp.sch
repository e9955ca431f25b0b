v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Buffered-cascode charge preamplifier} -120 -420 0 0 0.5 0.5 {}
T {sizes from build/sizing/frontend.json} -120 -380 0 0 0.3 0.3 {}
N 20 -210 20 -180 {lab=Y}
N 20 -180 20 -150 {lab=Y}
N 20 -180 260 -180 {lab=Y}
N 260 -240 260 -180 {lab=Y}
N 260 -240 280 -240 {lab=Y}
N 20 -90 20 -60 {lab=X}
N 20 -60 20 -30 {lab=X}
N 20 -60 160 -60 {lab=X}
N 160 -90 160 -60 {lab=X}
N -120 0 -20 0 {lab=IN}
N 320 -210 320 -180 {lab=OUT}
N 320 -180 320 -150 {lab=OUT}
N 320 -180 440 -180 {lab=OUT}
N 440 -180 560 -180 {lab=OUT}
N 560 -180 560 -130 {lab=OUT}
N 440 -180 440 -130 {lab=OUT}
N 560 -70 560 -40 {lab=R1}
N 560 20 560 50 {lab=R2}
N 560 110 560 140 {lab=R3}
N 560 200 560 230 {lab=FB}
N 440 230 560 230 {lab=FB}
N 440 -70 440 230 {lab=FB}
N 440 230 440 260 {lab=FB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M4 L=l_load W=w_load nf=nf_load mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M2 L=l_casc W=w_casc nf=nf_casc mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=l_in W=w_in nf=nf_in mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -120 0 0 {name=M3 L=l_bleed W=w_bleed nf=nf_bleed mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=M5 L=l_sf W=w_sf nf=nf_sf mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M6 L=l_sink W=w_sink nf=nf_sink mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -100 2 0 {name=C1 W=w_cf L=l_cf MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 -100 0 0 {name=R1 L=l_rf model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 -10 0 0 {name=R2 L=l_rf model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 80 0 0 {name=R3 L=l_rf model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 170 0 0 {name=R4 L=l_rf model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 440 260 1 0 {name=p2 lab=FB}
C {devices/opin.sym} 440 -180 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -120 -160 0 0 {name=p4 lab=VB_BLEED}
C {devices/ipin.sym} -120 -200 0 0 {name=p5 lab=VB_LOAD}
C {devices/ipin.sym} -120 -120 0 0 {name=p6 lab=VB_CASC}
C {devices/ipin.sym} -120 -80 0 0 {name=p7 lab=VB_SF}
C {devices/iopin.sym} -120 -340 2 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -120 100 2 0 {name=p9 lab=GNDA}
C {devices/iopin.sym} -120 140 2 0 {name=p10 lab=VSS}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l1 sig_type=std_logic lab=VB_LOAD}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=VB_CASC}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l3 sig_type=std_logic lab=VB_BLEED}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 sig_type=std_logic lab=VB_SF}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 160 -150 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 160 -120 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l14 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l15 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -10 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 80 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 170 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 260 -180 0 0 {name=l20 sig_type=std_logic lab=Y}
C {devices/lab_wire.sym} 160 -60 0 0 {name=l21 sig_type=std_logic lab=X}
