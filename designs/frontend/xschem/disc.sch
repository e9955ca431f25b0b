v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {discriminator} -1200 -680 0 0 0.5 0.5 {}
T {sizes from build/sizing/frontend.json} -1200 -640 0 0 0.3 0.3 {}
T {PR and REP sit in a deep n-well pocket whose p-well is tied to VBL,
so their body terminal is VBL and not VSS.} -1100 400 0 0 0.25 0.25 {}
N -1000 0 -930 0 {lab=IN}
N -870 0 -760 0 {lab=DIN}
N -760 0 -600 0 {lab=DIN}
N -600 0 -340 0 {lab=DIN}
N -760 0 -760 70 {lab=DIN}
N -600 0 -600 70 {lab=DIN}
N -600 -70 -600 0 {lab=DIN}
N -1020 230 -1020 260 {lab=GPR}
N -1020 260 -1020 290 {lab=GPR}
N -1060 260 -1020 260 {lab=GPR}
N -1060 260 -1060 320 {lab=GPR}
N -1020 260 -800 260 {lab=GPR}
N -800 100 -800 260 {lab=GPR}
N -900 -280 -900 -230 {lab=RST}
N -900 -230 -900 -180 {lab=RST}
N -940 -230 -900 -230 {lab=RST}
N -860 -250 -860 -230 {lab=RSTB}
N -860 -230 -860 -210 {lab=RSTB}
N -860 -230 -700 -230 {lab=RSTB}
N -700 -230 -700 -100 {lab=RSTB}
N -700 -100 -640 -100 {lab=RSTB}
N -100 0 -60 0 {lab=VTH}
N -300 30 -300 60 {lab=TAIL}
N -300 60 -220 60 {lab=TAIL}
N -220 60 -140 60 {lab=TAIL}
N -140 30 -140 60 {lab=TAIL}
N -220 60 -220 90 {lab=TAIL}
N -260 -120 -220 -120 {lab=D1}
N -220 -120 -180 -120 {lab=D1}
N -220 -120 -220 -60 {lab=D1}
N -300 -90 -300 -60 {lab=D1}
N -300 -60 -300 -30 {lab=D1}
N -300 -60 -220 -60 {lab=D1}
N -140 -90 -140 -60 {lab=O1}
N -140 -60 -140 -30 {lab=O1}
N -140 -60 0 -60 {lab=O1}
N 40 -30 40 0 {lab=O2}
N 40 0 40 30 {lab=O2}
N 40 0 160 0 {lab=O2}
N 160 -60 160 0 {lab=O2}
N 160 0 160 60 {lab=O2}
N 200 -30 200 0 {lab=OUT}
N 200 0 200 30 {lab=OUT}
N 200 0 300 0 {lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} -900 0 1 0 {name=CC W=w_disc_cc L=l_disc_cc MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1040 200 0 0 {name=PRS L=l_disc_prs W=w_disc_prs nf=nf_disc_prs mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1040 320 0 0 {name=REP L=l_disc_rep W=w_disc_rep nf=nf_disc_rep mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 100 0 0 {name=PR L=l_disc_pr W=w_disc_pr nf=nf_disc_pr mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 100 0 0 {name=RN L=l_disc_rstn W=w_disc_rstn nf=nf_disc_rstn mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -620 -100 0 0 {name=RP L=l_disc_rstp W=w_disc_rstp nf=nf_disc_rstp mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -880 -180 0 0 {name=RIN L=l_disc_rinvn W=w_disc_rinvn nf=nf_disc_rinvn mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -880 -280 0 0 {name=RIP L=l_disc_rinvp W=w_disc_rinvp nf=nf_disc_rinvp mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=M1 L=l_disc_in W=w_disc_in nf=nf_disc_in mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 0 0 1 {name=M2 L=l_disc_in W=w_disc_in nf=nf_disc_in mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -280 -120 0 1 {name=M3 L=l_disc_load W=w_disc_load nf=nf_disc_load mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 -120 0 0 {name=M4 L=l_disc_load W=w_disc_load nf=nf_disc_load mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 120 0 0 {name=M5 L=l_disc_tail W=w_disc_tail nf=nf_disc_tail mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -60 0 0 {name=M6 L=l_disc_gain W=w_disc_gain nf=nf_disc_gain mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 60 0 0 {name=M7 L=l_disc_sink W=w_disc_sink nf=nf_disc_sink mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=M8 L=l_disc_outn W=w_disc_outn nf=nf_disc_outn mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=M9 L=l_disc_outp W=w_disc_outp nf=nf_disc_outp mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/ipin.sym} -1000 0 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -1200 -440 0 0 {name=p2 lab=VTH}
C {devices/ipin.sym} -1200 -400 0 0 {name=p3 lab=VBL}
C {devices/ipin.sym} -1200 -360 0 0 {name=p4 lab=RST}
C {devices/ipin.sym} -1200 -320 0 0 {name=p5 lab=VB_DISC}
C {devices/ipin.sym} -1200 -280 0 0 {name=p6 lab=VB_PR}
C {devices/opin.sym} 300 0 0 0 {name=p7 lab=OUT}
C {devices/iopin.sym} -1200 -560 2 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -1200 -520 2 0 {name=p9 lab=VDDD}
C {devices/iopin.sym} -1200 520 2 0 {name=p10 lab=GNDA}
C {devices/iopin.sym} -1200 560 2 0 {name=p11 lab=VSS}
C {devices/lab_wire.sym} -760 0 0 0 {name=l1 sig_type=std_logic lab=DIN}
C {devices/lab_wire.sym} -800 260 0 0 {name=l2 sig_type=std_logic lab=GPR}
C {devices/lab_wire.sym} -700 -230 0 0 {name=l3 sig_type=std_logic lab=RSTB}
C {devices/lab_wire.sym} -220 60 0 0 {name=l4 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} -220 -60 0 0 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_wire.sym} -140 -60 0 0 {name=l6 sig_type=std_logic lab=O1}
C {devices/lab_wire.sym} 40 0 0 0 {name=l7 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} -1020 170 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1020 200 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -1060 200 0 0 {name=l10 sig_type=std_logic lab=VB_PR}
C {devices/lab_pin.sym} -1020 320 0 1 {name=l11 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -1020 350 0 1 {name=l12 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -760 100 0 1 {name=l13 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -760 130 0 1 {name=l14 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -640 100 0 0 {name=l15 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -600 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -600 130 0 1 {name=l17 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -600 -130 0 1 {name=l18 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} -600 -100 0 1 {name=l19 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -940 -230 0 0 {name=l20 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -860 -310 0 1 {name=l21 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -860 -280 0 1 {name=l22 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -860 -180 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -860 -150 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 0 0 1 {name=l27 sig_type=std_logic lab=VTH}
C {devices/lab_pin.sym} -300 -150 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -300 -120 0 0 {name=l29 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -140 -150 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -140 -120 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -260 120 0 0 {name=l32 sig_type=std_logic lab=VB_DISC}
C {devices/lab_pin.sym} -220 120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 150 0 1 {name=l34 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 40 -90 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 40 -60 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 60 0 0 {name=l37 sig_type=std_logic lab=VB_DISC}
C {devices/lab_pin.sym} 40 60 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 90 0 1 {name=l39 sig_type=std_logic lab=GNDA}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l40 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l41 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 200 60 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 90 0 1 {name=l43 sig_type=std_logic lab=VSS}
