v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CR-RC2 shaper} -320 -620 0 0 0.5 0.5 {}
T {sizes from build/sizing/frontend.json} -320 -580 0 0 0.3 0.3 {}
N -320 0 -250 0 {lab=IN}
N -190 0 -140 0 {lab=S}
N -140 0 -90 0 {lab=S}
N -30 0 0 0 {lab=A1}
N 160 -30 160 0 {lab=O1}
N 160 0 160 30 {lab=O1}
N 160 0 360 0 {lab=O1}
N 0 60 120 60 {lab=A1}
N 0 0 0 60 {lab=A1}
N 0 -200 150 -200 {lab=A1}
N 210 -200 360 -200 {lab=O1}
N 0 -200 0 0 {lab=A1}
N 360 0 360 -200 {lab=O1}
N 360 0 390 0 {lab=O1}
N 450 0 470 0 {lab=#net}
N 530 0 550 0 {lab=#net}
N 610 0 630 0 {lab=#net}
N 690 0 720 0 {lab=A2}
N 880 -30 880 0 {lab=O2}
N 880 0 880 30 {lab=O2}
N 880 0 1080 0 {lab=O2}
N 720 60 840 60 {lab=A2}
N 720 0 720 60 {lab=A2}
N 720 -200 750 -200 {lab=A2}
N 810 -200 830 -200 {lab=#net}
N 890 -200 910 -200 {lab=#net}
N 970 -200 990 -200 {lab=#net}
N 1050 -200 1080 -200 {lab=O2}
N 720 -280 870 -280 {lab=A2}
N 930 -280 1080 -280 {lab=O2}
N 720 -280 720 -200 {lab=A2}
N 720 -200 720 0 {lab=A2}
N 1080 0 1080 -200 {lab=O2}
N 1080 -200 1080 -280 {lab=O2}
N 1080 0 1110 0 {lab=O2}
N 1170 0 1190 0 {lab=#net}
N 1250 0 1270 0 {lab=#net}
N 1330 0 1350 0 {lab=#net}
N 1410 0 1440 0 {lab=A3}
N 1600 -30 1600 0 {lab=OUT}
N 1600 0 1600 30 {lab=OUT}
N 1600 0 1800 0 {lab=OUT}
N 1440 60 1560 60 {lab=A3}
N 1440 0 1440 60 {lab=A3}
N 1440 -200 1470 -200 {lab=A3}
N 1530 -200 1550 -200 {lab=#net}
N 1610 -200 1630 -200 {lab=#net}
N 1690 -200 1710 -200 {lab=#net}
N 1770 -200 1800 -200 {lab=OUT}
N 1440 -280 1590 -280 {lab=A3}
N 1650 -280 1800 -280 {lab=OUT}
N 1440 -280 1440 -200 {lab=A3}
N 1440 -200 1440 0 {lab=A3}
N 1800 0 1800 -200 {lab=OUT}
N 1800 -200 1800 -280 {lab=OUT}
N 1800 0 1920 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 0 1 0 {name=C1 W=w_cc L=l_cc MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -60 0 1 0 {name=R1 L=l_rs model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=M1 L=l_first_in W=w_first_in nf=nf_first_in mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -60 0 0 {name=M2 L=l_first_load W=w_first_load nf=nf_first_load mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -200 3 0 {name=C2 W=w_cfirst L=l_cfirst MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -340 0 0 {name=M3 L=l_pseudo W=w_pseudo nf=nf_pseudo mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -340 0 0 {name=M4 L=l_replica W=w_replica nf=nf_replica mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -460 0 0 {name=M9 L=l_replica_source W=w_replica_source nf=nf_replica_source mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 0 1 0 {name=R2 L=l_rsecond_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 0 1 0 {name=R3 L=l_rsecond_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 0 1 0 {name=R4 L=l_rsecond_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 660 0 1 0 {name=R5 L=l_rsecond_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 860 60 0 0 {name=M5 L=l_second_in W=w_second_in nf=nf_second_in mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -60 0 0 {name=M6 L=l_second_load W=w_second_load nf=nf_second_load mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 780 -200 1 0 {name=R6 L=l_rsecond_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 -200 1 0 {name=R7 L=l_rsecond_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 -200 1 0 {name=R8 L=l_rsecond_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 -200 1 0 {name=R9 L=l_rsecond_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -280 3 0 {name=C3 W=w_csecond L=l_csecond MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 0 1 0 {name=R10 L=l_rthird_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1220 0 1 0 {name=R11 L=l_rthird_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 0 1 0 {name=R12 L=l_rthird_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1380 0 1 0 {name=R13 L=l_rthird_in model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1580 60 0 0 {name=M7 L=l_third_in W=w_third_in nf=nf_third_in mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -60 0 0 {name=M8 L=l_third_load W=w_third_load nf=nf_third_load mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -200 1 0 {name=R14 L=l_rthird_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1580 -200 1 0 {name=R15 L=l_rthird_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1660 -200 1 0 {name=R16 L=l_rthird_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1740 -200 1 0 {name=R17 L=l_rthird_fb model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -280 3 0 {name=C4 W=w_cthird L=l_cthird MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/ipin.sym} -320 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 1920 0 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -320 -120 0 0 {name=p3 lab=VB_SH}
C {devices/ipin.sym} -320 -160 0 0 {name=p7 lab=VB_PR}
C {devices/iopin.sym} -320 -500 2 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -320 200 2 0 {name=p5 lab=GNDA}
C {devices/iopin.sym} -320 240 2 0 {name=p6 lab=VSS}
C {devices/lab_wire.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -60 -20 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 90 0 1 {name=l3 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 160 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -90 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 160 -60 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l7 sig_type=std_logic lab=VB_SH}
C {devices/lab_wire.sym} 0 0 0 0 {name=l8 sig_type=std_logic lab=A1}
C {devices/lab_wire.sym} 360 0 0 0 {name=l14 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 420 -20 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -20 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -20 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 -20 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 90 0 1 {name=l19 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 880 60 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -90 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 -60 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 840 -60 0 0 {name=l23 sig_type=std_logic lab=VB_SH}
C {devices/lab_wire.sym} 720 0 0 0 {name=l24 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 780 -220 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -220 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -220 3 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -220 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1080 0 0 0 {name=l29 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 1140 -20 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -20 3 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -20 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -20 3 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 90 0 1 {name=l34 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 1600 60 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1600 -60 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1560 -60 0 0 {name=l38 sig_type=std_logic lab=VB_SH}
C {devices/lab_wire.sym} 1440 0 0 0 {name=l39 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1500 -220 3 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -220 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -220 3 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1740 -220 3 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -370 0 1 {name=l44 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 100 -310 0 1 {name=l45 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 60 -340 0 0 {name=l46 sig_type=std_logic lab=GPR}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l48 sig_type=std_logic lab=GPR}
C {devices/lab_pin.sym} 260 -340 0 0 {name=l49 sig_type=std_logic lab=GPR}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l50 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 300 -340 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l52 sig_type=std_logic lab=GPR}
C {devices/lab_pin.sym} 260 -460 0 0 {name=l53 sig_type=std_logic lab=VB_PR}
C {devices/lab_pin.sym} 300 -490 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 300 -460 0 1 {name=l55 sig_type=std_logic lab=VDDA}
