v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 110 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 140 0 0 {name=p3 lab=fd}
C {opin.sym} -160 170 0 0 {name=p4 lab=load}
C {iopin.sym} -160 200 0 0 {name=p5 lab=rngb}
C {iopin.sym} -160 230 0 0 {name=p6 lab=vbnb}
C {sky130_fd_pr/pfet_01v8.sym} 80 80 0 0 {name=MIN L=0.5 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 110 0 0 {name=l_MIN_d sig_type=std_logic lab=xin}
C {lab_pin.sym} 60 80 0 0 {name=l_MIN_g sig_type=std_logic lab=fd}
C {lab_pin.sym} 100 50 0 0 {name=l_MIN_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 0 {name=l_MIN_b sig_type=std_logic lab=vdd}
T {5 units W=8 L=0.5, |Vgs| 1.20 V at 40 uA at ss} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 80 0 0 {name=MCIN L=0.5 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 110 0 0 {name=l_MCIN_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 320 80 0 0 {name=l_MCIN_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 360 50 0 0 {name=l_MCIN_s sig_type=std_logic lab=xin}
C {lab_pin.sym} 360 80 0 0 {name=l_MCIN_b sig_type=std_logic lab=vdd}
T {lvt cascode leaves 0.25 V across the main device at ss} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=MA L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l_MA_d sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 80 0 0 {name=l_MA_g sig_type=std_logic lab=gatea}
C {lab_pin.sym} 620 50 0 0 {name=l_MA_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 80 0 0 {name=l_MA_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 80 0 0 {name=MCA L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 110 0 0 {name=l_MCA_d sig_type=std_logic lab=load}
C {lab_pin.sym} 840 80 0 0 {name=l_MCA_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 880 50 0 0 {name=l_MCA_s sig_type=std_logic lab=xa}
C {lab_pin.sym} 880 80 0 0 {name=l_MCA_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 80 0 0 {name=MB L=0.5 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 110 0 0 {name=l_MB_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 1100 80 0 0 {name=l_MB_g sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1140 50 0 0 {name=l_MB_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 80 0 0 {name=l_MB_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 80 0 0 {name=MCB L=0.5 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 110 0 0 {name=l_MCB_d sig_type=std_logic lab=load}
C {lab_pin.sym} 1360 80 0 0 {name=l_MCB_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1400 50 0 0 {name=l_MCB_s sig_type=std_logic lab=xb}
C {lab_pin.sym} 1400 80 0 0 {name=l_MCB_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 320 0 0 {name=MSAN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 290 0 0 {name=l_MSAN_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 60 320 0 0 {name=l_MSAN_g sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 100 350 0 0 {name=l_MSAN_s sig_type=std_logic lab=gatea}
C {lab_pin.sym} 100 320 0 0 {name=l_MSAN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 320 0 0 {name=MSAP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 350 0 0 {name=l_MSAP_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 320 320 0 0 {name=l_MSAP_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 360 290 0 0 {name=l_MSAP_s sig_type=std_logic lab=gatea}
C {lab_pin.sym} 360 320 0 0 {name=l_MSAP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MPARKA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 350 0 0 {name=l_MPARKA_d sig_type=std_logic lab=gatea}
C {lab_pin.sym} 580 320 0 0 {name=l_MPARKA_g sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 620 290 0 0 {name=l_MPARKA_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 320 0 0 {name=l_MPARKA_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 320 0 0 {name=MSBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 290 0 0 {name=l_MSBN_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 840 320 0 0 {name=l_MSBN_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 880 350 0 0 {name=l_MSBN_s sig_type=std_logic lab=gateb}
C {lab_pin.sym} 880 320 0 0 {name=l_MSBN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1120 320 0 0 {name=MSBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 350 0 0 {name=l_MSBP_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 1100 320 0 0 {name=l_MSBP_g sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 1140 290 0 0 {name=l_MSBP_s sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1140 320 0 0 {name=l_MSBP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 320 0 0 {name=MPARKB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 350 0 0 {name=l_MPARKB_d sig_type=std_logic lab=gateb}
C {lab_pin.sym} 1360 320 0 0 {name=l_MPARKB_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 1400 290 0 0 {name=l_MPARKB_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 320 0 0 {name=l_MPARKB_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 560 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 590 0 0 {name=l_MINVP_d sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 60 560 0 0 {name=l_MINVP_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 100 530 0 0 {name=l_MINVP_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 560 0 0 {name=l_MINVP_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 560 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 530 0 0 {name=l_MINVN_d sig_type=std_logic lab=rngbn}
C {lab_pin.sym} 320 560 0 0 {name=l_MINVN_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 360 590 0 0 {name=l_MINVN_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 560 0 0 {name=l_MINVN_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MCASI0 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l_MCASI0_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 580 560 0 0 {name=l_MCASI0_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 590 0 0 {name=l_MCASI0_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 560 0 0 {name=l_MCASI0_b sig_type=std_logic lab=vss}
T {ten separate bleed units, since one W=20 device sinks 13 to 26 % less} 560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 860 560 0 0 {name=MCASI1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 530 0 0 {name=l_MCASI1_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 840 560 0 0 {name=l_MCASI1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 590 0 0 {name=l_MCASI1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 560 0 0 {name=l_MCASI1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 560 0 0 {name=MCASI2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 530 0 0 {name=l_MCASI2_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1100 560 0 0 {name=l_MCASI2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 590 0 0 {name=l_MCASI2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 560 0 0 {name=l_MCASI2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 560 0 0 {name=MCASI3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 530 0 0 {name=l_MCASI3_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1360 560 0 0 {name=l_MCASI3_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 590 0 0 {name=l_MCASI3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 560 0 0 {name=l_MCASI3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 800 0 0 {name=MCASI4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l_MCASI4_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 60 800 0 0 {name=l_MCASI4_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 100 830 0 0 {name=l_MCASI4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 800 0 0 {name=l_MCASI4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=MCASI5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l_MCASI5_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 800 0 0 {name=l_MCASI5_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 830 0 0 {name=l_MCASI5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 800 0 0 {name=l_MCASI5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MCASI6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l_MCASI6_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 580 800 0 0 {name=l_MCASI6_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 830 0 0 {name=l_MCASI6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l_MCASI6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 800 0 0 {name=MCASI7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l_MCASI7_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 840 800 0 0 {name=l_MCASI7_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 830 0 0 {name=l_MCASI7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l_MCASI7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=MCASI8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l_MCASI8_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1100 800 0 0 {name=l_MCASI8_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 830 0 0 {name=l_MCASI8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l_MCASI8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 800 0 0 {name=MCASI9 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l_MCASI9_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1360 800 0 0 {name=l_MCASI9_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 830 0 0 {name=l_MCASI9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 800 0 0 {name=l_MCASI9_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 1040 0 0 {name=MCASD L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 100 1070 0 0 {name=l_MCASD_d sig_type=std_logic lab=vcas}
C {lab_pin.sym} 60 1040 0 0 {name=l_MCASD_g sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 1010 0 0 {name=l_MCASD_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1040 0 0 {name=l_MCASD_b sig_type=std_logic lab=vdd}
T {W=1 L=2 puts vcas 0.89 V below vdd at tt, 1.03 V at ss} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=MBLEED L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l_MBLEED_d sig_type=std_logic lab=xa}
C {lab_pin.sym} 320 1040 0 0 {name=l_MBLEED_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 1070 0 0 {name=l_MBLEED_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1040 0 0 {name=l_MBLEED_b sig_type=std_logic lab=vss}
T {bleed copies at the cascode sources, where the drain sits near 1.4 V as the bitline bleed sits saturated at 0.2 V; on the load they would sit at the low tap, out of saturation at 100 C} 300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1280 0 0 {name=MBLEED2 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l_MBLEED2_d sig_type=std_logic lab=xa}
C {lab_pin.sym} 580 1280 0 0 {name=l_MBLEED2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1310 0 0 {name=l_MBLEED2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1280 0 0 {name=l_MBLEED2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1280 0 0 {name=MBLEEDB1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1250 0 0 {name=l_MBLEEDB1_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 840 1280 0 0 {name=l_MBLEEDB1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1310 0 0 {name=l_MBLEEDB1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1280 0 0 {name=l_MBLEEDB1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=MBLEEDB2 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 0 {name=l_MBLEEDB2_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 1100 1280 0 0 {name=l_MBLEEDB2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1310 0 0 {name=l_MBLEEDB2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1280 0 0 {name=l_MBLEEDB2_b sig_type=std_logic lab=vss}
T {one and a half units a leg and half a unit on the load match the bitline bleed through 1:5 and 1:1; the half on the load keeps 0.13 uA in the active cascode, so its source node never collapses between reads; the parked leg pulls its own node to vss} 560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1280 0 0 {name=MBLEEDL L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l_MBLEEDL_d sig_type=std_logic lab=load}
C {lab_pin.sym} 1360 1280 0 0 {name=l_MBLEEDL_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1310 0 0 {name=l_MBLEEDL_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1280 0 0 {name=l_MBLEEDL_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1520 0 0 {name=MFSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1490 0 0 {name=l_MFSW_d sig_type=std_logic lab=fd}
C {lab_pin.sym} 60 1520 0 0 {name=l_MFSW_g sig_type=std_logic lab=rngb}
C {lab_pin.sym} 100 1550 0 0 {name=l_MFSW_s sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 100 1520 0 0 {name=l_MFSW_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1520 0 0 {name=MBLEEDF1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1490 0 0 {name=l_MBLEEDF1_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 320 1520 0 0 {name=l_MBLEEDF1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 1550 0 0 {name=l_MBLEEDF1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1520 0 0 {name=l_MBLEEDF1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=MBLEEDF2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1490 0 0 {name=l_MBLEEDF2_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 580 1520 0 0 {name=l_MBLEEDF2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1550 0 0 {name=l_MBLEEDF2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1520 0 0 {name=l_MBLEEDF2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1520 0 0 {name=MBLEEDF3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1490 0 0 {name=l_MBLEEDF3_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 840 1520 0 0 {name=l_MBLEEDF3_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1550 0 0 {name=l_MBLEEDF3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1520 0 0 {name=l_MBLEEDF3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1520 0 0 {name=MBLEEDF4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1490 0 0 {name=l_MBLEEDF4_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 1100 1520 0 0 {name=l_MBLEEDF4_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1550 0 0 {name=l_MBLEEDF4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1520 0 0 {name=l_MBLEEDF4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1520 0 0 {name=MBLEEDF5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1490 0 0 {name=l_MBLEEDF5_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 1360 1520 0 0 {name=l_MBLEEDF5_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1550 0 0 {name=l_MBLEEDF5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1520 0 0 {name=l_MBLEEDF5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1520 0 0 {name=MBLEEDF6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1490 0 0 {name=l_MBLEEDF6_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 1620 1520 0 0 {name=l_MBLEEDF6_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1660 1550 0 0 {name=l_MBLEEDF6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1520 0 0 {name=l_MBLEEDF6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1520 0 0 {name=MBLEEDF7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1490 0 0 {name=l_MBLEEDF7_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 1880 1520 0 0 {name=l_MBLEEDF7_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1920 1550 0 0 {name=l_MBLEEDF7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1520 0 0 {name=l_MBLEEDF7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1520 0 0 {name=MBLEEDF8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1490 0 0 {name=l_MBLEEDF8_d sig_type=std_logic lab=fdsw}
C {lab_pin.sym} 2140 1520 0 0 {name=l_MBLEEDF8_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 2180 1550 0 0 {name=l_MBLEEDF8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1520 0 0 {name=l_MBLEEDF8_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1760 0 0 {name=MBLEEDX1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1730 0 0 {name=l_MBLEEDX1_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 320 1760 0 0 {name=l_MBLEEDX1_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 360 1790 0 0 {name=l_MBLEEDX1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1760 0 0 {name=l_MBLEEDX1_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=MBLEEDX2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l_MBLEEDX2_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 1760 0 0 {name=l_MBLEEDX2_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 620 1790 0 0 {name=l_MBLEEDX2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1760 0 0 {name=l_MBLEEDX2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 1760 0 0 {name=MBLEEDX3 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1730 0 0 {name=l_MBLEEDX3_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 840 1760 0 0 {name=l_MBLEEDX3_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 880 1790 0 0 {name=l_MBLEEDX3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1760 0 0 {name=l_MBLEEDX3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1760 0 0 {name=MBLEEDX4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1730 0 0 {name=l_MBLEEDX4_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 1100 1760 0 0 {name=l_MBLEEDX4_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1140 1790 0 0 {name=l_MBLEEDX4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1760 0 0 {name=l_MBLEEDX4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1760 0 0 {name=MBLEEDX5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1730 0 0 {name=l_MBLEEDX5_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 1360 1760 0 0 {name=l_MBLEEDX5_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1400 1790 0 0 {name=l_MBLEEDX5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1760 0 0 {name=l_MBLEEDX5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1760 0 0 {name=MBLEEDX6 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 1730 0 0 {name=l_MBLEEDX6_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 1760 0 0 {name=l_MBLEEDX6_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1660 1790 0 0 {name=l_MBLEEDX6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1760 0 0 {name=l_MBLEEDX6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1760 0 0 {name=MBLEEDX7 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 1730 0 0 {name=l_MBLEEDX7_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 1880 1760 0 0 {name=l_MBLEEDX7_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 1920 1790 0 0 {name=l_MBLEEDX7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1760 0 0 {name=l_MBLEEDX7_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1760 0 0 {name=MBLEEDX8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 1730 0 0 {name=l_MBLEEDX8_d sig_type=std_logic lab=xb}
C {lab_pin.sym} 2140 1760 0 0 {name=l_MBLEEDX8_g sig_type=std_logic lab=vbnb}
C {lab_pin.sym} 2180 1790 0 0 {name=l_MBLEEDX8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1760 0 0 {name=l_MBLEEDX8_b sig_type=std_logic lab=vss}
T {in range B eight more units draw 2 uA through the input, so the gate moves less between an LRS row and a boundary cell and settles faster; eight more on xb take the same current out of the B leg} 300 1810 0 0 0.2 0.2 {}
