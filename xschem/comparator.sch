v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 80 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 110 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 140 0 0 {name=p3 lab=load}
C {ipin.sym} -160 170 0 0 {name=p4 lab=vlo}
C {ipin.sym} -160 200 0 0 {name=p5 lab=vhi}
C {ipin.sym} -160 230 0 0 {name=p6 lab=clk}
C {ipin.sym} -160 260 0 0 {name=p7 lab=vbp}
C {opin.sym} -160 290 0 0 {name=p8 lab=lo}
C {opin.sym} -160 320 0 0 {name=p9 lab=hi}
C {sky130_fd_pr/pfet_01v8.sym} 80 80 0 0 {name=ML1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 110 0 0 {name=l_ML1_d sig_type=std_logic lab=tail_l}
C {lab_pin.sym} 60 80 0 0 {name=l_ML1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 50 0 0 {name=l_ML1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 80 0 0 {name=l_ML1_b sig_type=std_logic lab=vdd}
T {1.5 x iref, 3.8 uA tail} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 80 0 0 {name=ML2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 110 0 0 {name=l_ML2_d sig_type=std_logic lab=cas_n_l}
C {lab_pin.sym} 320 80 0 0 {name=l_ML2_g sig_type=std_logic lab=load}
C {lab_pin.sym} 360 50 0 0 {name=l_ML2_s sig_type=std_logic lab=tail_l}
C {lab_pin.sym} 360 80 0 0 {name=l_ML2_b sig_type=std_logic lab=vdd}
T {16 um2: 2.1 mV pair sigma for the low tap, 40 fF on the load} 300 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=ML3 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l_ML3_d sig_type=std_logic lab=cas_p_l}
C {lab_pin.sym} 580 80 0 0 {name=l_ML3_g sig_type=std_logic lab=vlo}
C {lab_pin.sym} 620 50 0 0 {name=l_ML3_s sig_type=std_logic lab=tail_l}
C {lab_pin.sym} 620 80 0 0 {name=l_ML3_b sig_type=std_logic lab=vdd}
T {body at vdd: a body on the tail puts the n-well on the tail, which a 0.9 V load swing throws off for 10 ns} 560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 80 0 0 {name=RL1 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 50 0 0 {name=l_RL1_p sig_type=std_logic lab=pre_n_l}
C {lab_pin.sym} 860 110 0 0 {name=l_RL1_m sig_type=std_logic lab=load_n1_l}
C {lab_pin.sym} 840 80 0 0 {name=l_RL1_b sig_type=std_logic lab=vss}
T {3 x L=133 puts pre_n near 0.32 V, gain 5.4} 820 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 80 0 0 {name=RL2 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 50 0 0 {name=l_RL2_p sig_type=std_logic lab=load_n1_l}
C {lab_pin.sym} 1120 110 0 0 {name=l_RL2_m sig_type=std_logic lab=load_n2_l}
C {lab_pin.sym} 1100 80 0 0 {name=l_RL2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 80 0 0 {name=RL3 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 50 0 0 {name=l_RL3_p sig_type=std_logic lab=load_n2_l}
C {lab_pin.sym} 1380 110 0 0 {name=l_RL3_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 80 0 0 {name=l_RL3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 320 0 0 {name=RL4 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 290 0 0 {name=l_RL4_p sig_type=std_logic lab=pre_p_l}
C {lab_pin.sym} 80 350 0 0 {name=l_RL4_m sig_type=std_logic lab=load_p1_l}
C {lab_pin.sym} 60 320 0 0 {name=l_RL4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 320 0 0 {name=RL5 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 290 0 0 {name=l_RL5_p sig_type=std_logic lab=load_p1_l}
C {lab_pin.sym} 340 350 0 0 {name=l_RL5_m sig_type=std_logic lab=load_p2_l}
C {lab_pin.sym} 320 320 0 0 {name=l_RL5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 320 0 0 {name=RL6 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 290 0 0 {name=l_RL6_p sig_type=std_logic lab=load_p2_l}
C {lab_pin.sym} 600 350 0 0 {name=l_RL6_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 320 0 0 {name=l_RL6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 320 0 0 {name=ML4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 290 0 0 {name=l_ML4_d sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 840 320 0 0 {name=l_ML4_g sig_type=std_logic lab=pre_n_l}
C {lab_pin.sym} 880 350 0 0 {name=l_ML4_s sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 880 320 0 0 {name=l_ML4_b sig_type=std_logic lab=vss}
T {off device as overlap cap: clkb cancels latch kick on pre_n} 820 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=ML5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 0 {name=l_ML5_d sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 1100 320 0 0 {name=l_ML5_g sig_type=std_logic lab=pre_p_l}
C {lab_pin.sym} 1140 350 0 0 {name=l_ML5_s sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 1140 320 0 0 {name=l_ML5_b sig_type=std_logic lab=vss}
T {same on pre_p} 1080 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=ML6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l_ML6_d sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 1360 320 0 0 {name=l_ML6_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 350 0 0 {name=l_ML6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 320 0 0 {name=l_ML6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 560 0 0 {name=ML7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 590 0 0 {name=l_ML7_d sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 60 560 0 0 {name=l_ML7_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 530 0 0 {name=l_ML7_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 560 0 0 {name=l_ML7_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 560 0 0 {name=ML8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 590 0 0 {name=l_ML8_d sig_type=std_logic lab=latch_tail_l}
C {lab_pin.sym} 320 560 0 0 {name=l_ML8_g sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 360 530 0 0 {name=l_ML8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 560 0 0 {name=l_ML8_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=ML9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l_ML9_d sig_type=std_logic lab=arm_p_l}
C {lab_pin.sym} 580 560 0 0 {name=l_ML9_g sig_type=std_logic lab=pre_n_l}
C {lab_pin.sym} 620 530 0 0 {name=l_ML9_s sig_type=std_logic lab=latch_tail_l}
C {lab_pin.sym} 620 560 0 0 {name=l_ML9_b sig_type=std_logic lab=vdd}
T {1 um2: latch sigma 8.3 mV, 1.9 mV at the input at ff; 4 um2 made the latch too slow at ss for the register clock} 560 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 560 0 0 {name=ML10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 590 0 0 {name=l_ML10_d sig_type=std_logic lab=arm_n_l}
C {lab_pin.sym} 840 560 0 0 {name=l_ML10_g sig_type=std_logic lab=pre_p_l}
C {lab_pin.sym} 880 530 0 0 {name=l_ML10_s sig_type=std_logic lab=latch_tail_l}
C {lab_pin.sym} 880 560 0 0 {name=l_ML10_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 560 0 0 {name=ML11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 590 0 0 {name=l_ML11_d sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 1100 560 0 0 {name=l_ML11_g sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 1140 530 0 0 {name=l_ML11_s sig_type=std_logic lab=arm_p_l}
C {lab_pin.sym} 1140 560 0 0 {name=l_ML11_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 560 0 0 {name=ML12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 590 0 0 {name=l_ML12_d sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 1360 560 0 0 {name=l_ML12_g sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 1400 530 0 0 {name=l_ML12_s sig_type=std_logic lab=arm_n_l}
C {lab_pin.sym} 1400 560 0 0 {name=l_ML12_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 800 0 0 {name=ML13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 770 0 0 {name=l_ML13_d sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 60 800 0 0 {name=l_ML13_g sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 100 830 0 0 {name=l_ML13_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 800 0 0 {name=l_ML13_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 800 0 0 {name=ML14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l_ML14_d sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 320 800 0 0 {name=l_ML14_g sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 360 830 0 0 {name=l_ML14_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 800 0 0 {name=l_ML14_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=ML15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l_ML15_d sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 580 800 0 0 {name=l_ML15_g sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 620 830 0 0 {name=l_ML15_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l_ML15_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 800 0 0 {name=ML16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l_ML16_d sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 840 800 0 0 {name=l_ML16_g sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 880 830 0 0 {name=l_ML16_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 800 0 0 {name=l_ML16_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 800 0 0 {name=ML17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 770 0 0 {name=l_ML17_d sig_type=std_logic lab=arm_p_l}
C {lab_pin.sym} 1100 800 0 0 {name=l_ML17_g sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 1140 830 0 0 {name=l_ML17_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 800 0 0 {name=l_ML17_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 800 0 0 {name=ML18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l_ML18_d sig_type=std_logic lab=arm_n_l}
C {lab_pin.sym} 1360 800 0 0 {name=l_ML18_g sig_type=std_logic lab=clkb_l}
C {lab_pin.sym} 1400 830 0 0 {name=l_ML18_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 800 0 0 {name=l_ML18_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1040 0 0 {name=ML19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1010 0 0 {name=l_ML19_d sig_type=std_logic lab=set_b_l}
C {lab_pin.sym} 60 1040 0 0 {name=l_ML19_g sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 100 1070 0 0 {name=l_ML19_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1040 0 0 {name=l_ML19_b sig_type=std_logic lab=vss}
T {strong pmos: threshold above mid-supply ignores the common-mode rise} 40 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=ML20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l_ML20_d sig_type=std_logic lab=set_b_l}
C {lab_pin.sym} 320 1040 0 0 {name=l_ML20_g sig_type=std_logic lab=lat_p_l}
C {lab_pin.sym} 360 1010 0 0 {name=l_ML20_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1040 0 0 {name=l_ML20_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=ML21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l_ML21_d sig_type=std_logic lab=reset_b_l}
C {lab_pin.sym} 580 1040 0 0 {name=l_ML21_g sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 620 1070 0 0 {name=l_ML21_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l_ML21_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1040 0 0 {name=ML22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1070 0 0 {name=l_ML22_d sig_type=std_logic lab=reset_b_l}
C {lab_pin.sym} 840 1040 0 0 {name=l_ML22_g sig_type=std_logic lab=lat_n_l}
C {lab_pin.sym} 880 1010 0 0 {name=l_ML22_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1040 0 0 {name=l_ML22_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1040 0 0 {name=ML23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 0 {name=l_ML23_d sig_type=std_logic lab=q_l}
C {lab_pin.sym} 1100 1040 0 0 {name=l_ML23_g sig_type=std_logic lab=set_b_l}
C {lab_pin.sym} 1140 1010 0 0 {name=l_ML23_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1040 0 0 {name=l_ML23_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1040 0 0 {name=ML24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l_ML24_d sig_type=std_logic lab=q_l}
C {lab_pin.sym} 1360 1040 0 0 {name=l_ML24_g sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 1400 1010 0 0 {name=l_ML24_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1040 0 0 {name=l_ML24_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 1280 0 0 {name=ML25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1250 0 0 {name=l_ML25_d sig_type=std_logic lab=q_l}
C {lab_pin.sym} 60 1280 0 0 {name=l_ML25_g sig_type=std_logic lab=set_b_l}
C {lab_pin.sym} 100 1310 0 0 {name=l_ML25_s sig_type=std_logic lab=q_stack_l}
C {lab_pin.sym} 100 1280 0 0 {name=l_ML25_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1280 0 0 {name=ML26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1250 0 0 {name=l_ML26_d sig_type=std_logic lab=q_stack_l}
C {lab_pin.sym} 320 1280 0 0 {name=l_ML26_g sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 360 1310 0 0 {name=l_ML26_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1280 0 0 {name=l_ML26_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1280 0 0 {name=ML27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1310 0 0 {name=l_ML27_d sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 580 1280 0 0 {name=l_ML27_g sig_type=std_logic lab=reset_b_l}
C {lab_pin.sym} 620 1250 0 0 {name=l_ML27_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1280 0 0 {name=l_ML27_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 1280 0 0 {name=ML28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1310 0 0 {name=l_ML28_d sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 840 1280 0 0 {name=l_ML28_g sig_type=std_logic lab=q_l}
C {lab_pin.sym} 880 1250 0 0 {name=l_ML28_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1280 0 0 {name=l_ML28_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1280 0 0 {name=ML29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 1250 0 0 {name=l_ML29_d sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 1100 1280 0 0 {name=l_ML29_g sig_type=std_logic lab=reset_b_l}
C {lab_pin.sym} 1140 1310 0 0 {name=l_ML29_s sig_type=std_logic lab=qb_stack_l}
C {lab_pin.sym} 1140 1280 0 0 {name=l_ML29_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1280 0 0 {name=ML30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1250 0 0 {name=l_ML30_d sig_type=std_logic lab=qb_stack_l}
C {lab_pin.sym} 1360 1280 0 0 {name=l_ML30_g sig_type=std_logic lab=q_l}
C {lab_pin.sym} 1400 1310 0 0 {name=l_ML30_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1280 0 0 {name=l_ML30_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 1520 0 0 {name=ML31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 1490 0 0 {name=l_ML31_d sig_type=std_logic lab=lo}
C {lab_pin.sym} 60 1520 0 0 {name=l_ML31_g sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 100 1550 0 0 {name=l_ML31_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1520 0 0 {name=l_ML31_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1520 0 0 {name=ML32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1550 0 0 {name=l_ML32_d sig_type=std_logic lab=lo}
C {lab_pin.sym} 320 1520 0 0 {name=l_ML32_g sig_type=std_logic lab=qb_l}
C {lab_pin.sym} 360 1490 0 0 {name=l_ML32_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1520 0 0 {name=l_ML32_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1520 0 0 {name=ML33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1490 0 0 {name=l_ML33_d sig_type=std_logic lab=lob}
C {lab_pin.sym} 580 1520 0 0 {name=l_ML33_g sig_type=std_logic lab=q_l}
C {lab_pin.sym} 620 1550 0 0 {name=l_ML33_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1520 0 0 {name=l_ML33_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 1520 0 0 {name=ML34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1550 0 0 {name=l_ML34_d sig_type=std_logic lab=lob}
C {lab_pin.sym} 840 1520 0 0 {name=l_ML34_g sig_type=std_logic lab=q_l}
C {lab_pin.sym} 880 1490 0 0 {name=l_ML34_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 1520 0 0 {name=l_ML34_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 80 2080 0 0 {name=MH1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2110 0 0 {name=l_MH1_d sig_type=std_logic lab=tail_h}
C {lab_pin.sym} 60 2080 0 0 {name=l_MH1_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 2050 0 0 {name=l_MH1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2080 0 0 {name=l_MH1_b sig_type=std_logic lab=vdd}
T {1.5 x iref, 3.8 uA tail} 40 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 2080 0 0 {name=MH2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 2110 0 0 {name=l_MH2_d sig_type=std_logic lab=cas_n_h}
C {lab_pin.sym} 320 2080 0 0 {name=l_MH2_g sig_type=std_logic lab=load}
C {lab_pin.sym} 360 2050 0 0 {name=l_MH2_s sig_type=std_logic lab=tail_h}
C {lab_pin.sym} 360 2080 0 0 {name=l_MH2_b sig_type=std_logic lab=vdd}
T {lvt for headroom at the high tap; 4 um2 gives 7.7 mV, 2 % of it, and 7 fF} 300 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2080 0 0 {name=MH3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2110 0 0 {name=l_MH3_d sig_type=std_logic lab=cas_p_h}
C {lab_pin.sym} 580 2080 0 0 {name=l_MH3_g sig_type=std_logic lab=vhi}
C {lab_pin.sym} 620 2050 0 0 {name=l_MH3_s sig_type=std_logic lab=tail_h}
C {lab_pin.sym} 620 2080 0 0 {name=l_MH3_b sig_type=std_logic lab=vdd}
T {body at vdd} 560 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 860 2080 0 0 {name=RH1 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 860 2050 0 0 {name=l_RH1_p sig_type=std_logic lab=pre_n_h}
C {lab_pin.sym} 860 2110 0 0 {name=l_RH1_m sig_type=std_logic lab=load_n1_h}
C {lab_pin.sym} 840 2080 0 0 {name=l_RH1_b sig_type=std_logic lab=vss}
T {3 x L=133 puts pre_n near 0.32 V, gain 5.4} 820 2130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 2080 0 0 {name=RH2 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 2050 0 0 {name=l_RH2_p sig_type=std_logic lab=load_n1_h}
C {lab_pin.sym} 1120 2110 0 0 {name=l_RH2_m sig_type=std_logic lab=load_n2_h}
C {lab_pin.sym} 1100 2080 0 0 {name=l_RH2_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1380 2080 0 0 {name=RH3 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 2050 0 0 {name=l_RH3_p sig_type=std_logic lab=load_n2_h}
C {lab_pin.sym} 1380 2110 0 0 {name=l_RH3_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 2080 0 0 {name=l_RH3_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 2320 0 0 {name=RH4 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 2290 0 0 {name=l_RH4_p sig_type=std_logic lab=pre_p_h}
C {lab_pin.sym} 80 2350 0 0 {name=l_RH4_m sig_type=std_logic lab=load_p1_h}
C {lab_pin.sym} 60 2320 0 0 {name=l_RH4_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 2320 0 0 {name=RH5 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 2290 0 0 {name=l_RH5_p sig_type=std_logic lab=load_p1_h}
C {lab_pin.sym} 340 2350 0 0 {name=l_RH5_m sig_type=std_logic lab=load_p2_h}
C {lab_pin.sym} 320 2320 0 0 {name=l_RH5_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 2320 0 0 {name=RH6 L=133 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2290 0 0 {name=l_RH6_p sig_type=std_logic lab=load_p2_h}
C {lab_pin.sym} 600 2350 0 0 {name=l_RH6_m sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2320 0 0 {name=l_RH6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 2320 0 0 {name=MH4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2290 0 0 {name=l_MH4_d sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 840 2320 0 0 {name=l_MH4_g sig_type=std_logic lab=pre_n_h}
C {lab_pin.sym} 880 2350 0 0 {name=l_MH4_s sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 880 2320 0 0 {name=l_MH4_b sig_type=std_logic lab=vss}
T {off device as overlap cap: clkb cancels latch kick on pre_n} 820 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2320 0 0 {name=MH5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2290 0 0 {name=l_MH5_d sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 1100 2320 0 0 {name=l_MH5_g sig_type=std_logic lab=pre_p_h}
C {lab_pin.sym} 1140 2350 0 0 {name=l_MH5_s sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 1140 2320 0 0 {name=l_MH5_b sig_type=std_logic lab=vss}
T {same on pre_p} 1080 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2320 0 0 {name=MH6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2290 0 0 {name=l_MH6_d sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 1360 2320 0 0 {name=l_MH6_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1400 2350 0 0 {name=l_MH6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2320 0 0 {name=l_MH6_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 80 2560 0 0 {name=MH7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2590 0 0 {name=l_MH7_d sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 60 2560 0 0 {name=l_MH7_g sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 2530 0 0 {name=l_MH7_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2560 0 0 {name=l_MH7_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 2560 0 0 {name=MH8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2590 0 0 {name=l_MH8_d sig_type=std_logic lab=latch_tail_h}
C {lab_pin.sym} 320 2560 0 0 {name=l_MH8_g sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 360 2530 0 0 {name=l_MH8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 2560 0 0 {name=l_MH8_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2560 0 0 {name=MH9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2590 0 0 {name=l_MH9_d sig_type=std_logic lab=arm_p_h}
C {lab_pin.sym} 580 2560 0 0 {name=l_MH9_g sig_type=std_logic lab=pre_n_h}
C {lab_pin.sym} 620 2530 0 0 {name=l_MH9_s sig_type=std_logic lab=latch_tail_h}
C {lab_pin.sym} 620 2560 0 0 {name=l_MH9_b sig_type=std_logic lab=vdd}
T {1 um2 as in the low half} 560 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 2560 0 0 {name=MH10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2590 0 0 {name=l_MH10_d sig_type=std_logic lab=arm_n_h}
C {lab_pin.sym} 840 2560 0 0 {name=l_MH10_g sig_type=std_logic lab=pre_p_h}
C {lab_pin.sym} 880 2530 0 0 {name=l_MH10_s sig_type=std_logic lab=latch_tail_h}
C {lab_pin.sym} 880 2560 0 0 {name=l_MH10_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 2560 0 0 {name=MH11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2590 0 0 {name=l_MH11_d sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 1100 2560 0 0 {name=l_MH11_g sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 1140 2530 0 0 {name=l_MH11_s sig_type=std_logic lab=arm_p_h}
C {lab_pin.sym} 1140 2560 0 0 {name=l_MH11_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2560 0 0 {name=MH12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2590 0 0 {name=l_MH12_d sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 1360 2560 0 0 {name=l_MH12_g sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 1400 2530 0 0 {name=l_MH12_s sig_type=std_logic lab=arm_n_h}
C {lab_pin.sym} 1400 2560 0 0 {name=l_MH12_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 2800 0 0 {name=MH13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 2770 0 0 {name=l_MH13_d sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 60 2800 0 0 {name=l_MH13_g sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 100 2830 0 0 {name=l_MH13_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2800 0 0 {name=l_MH13_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2800 0 0 {name=MH14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 2770 0 0 {name=l_MH14_d sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 320 2800 0 0 {name=l_MH14_g sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 360 2830 0 0 {name=l_MH14_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 2800 0 0 {name=l_MH14_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2800 0 0 {name=MH15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {name=l_MH15_d sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 580 2800 0 0 {name=l_MH15_g sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 620 2830 0 0 {name=l_MH15_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2800 0 0 {name=l_MH15_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 2800 0 0 {name=MH16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 2770 0 0 {name=l_MH16_d sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 840 2800 0 0 {name=l_MH16_g sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 880 2830 0 0 {name=l_MH16_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2800 0 0 {name=l_MH16_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 2800 0 0 {name=MH17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 2770 0 0 {name=l_MH17_d sig_type=std_logic lab=arm_p_h}
C {lab_pin.sym} 1100 2800 0 0 {name=l_MH17_g sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 1140 2830 0 0 {name=l_MH17_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2800 0 0 {name=l_MH17_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2800 0 0 {name=MH18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 2770 0 0 {name=l_MH18_d sig_type=std_logic lab=arm_n_h}
C {lab_pin.sym} 1360 2800 0 0 {name=l_MH18_g sig_type=std_logic lab=clkb_h}
C {lab_pin.sym} 1400 2830 0 0 {name=l_MH18_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2800 0 0 {name=l_MH18_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 3040 0 0 {name=MH19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 3010 0 0 {name=l_MH19_d sig_type=std_logic lab=set_b_h}
C {lab_pin.sym} 60 3040 0 0 {name=l_MH19_g sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 100 3070 0 0 {name=l_MH19_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 3040 0 0 {name=l_MH19_b sig_type=std_logic lab=vss}
T {strong pmos: threshold above mid-supply ignores the common-mode rise} 40 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 3040 0 0 {name=MH20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 3070 0 0 {name=l_MH20_d sig_type=std_logic lab=set_b_h}
C {lab_pin.sym} 320 3040 0 0 {name=l_MH20_g sig_type=std_logic lab=lat_p_h}
C {lab_pin.sym} 360 3010 0 0 {name=l_MH20_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 3040 0 0 {name=l_MH20_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3040 0 0 {name=MH21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3010 0 0 {name=l_MH21_d sig_type=std_logic lab=reset_b_h}
C {lab_pin.sym} 580 3040 0 0 {name=l_MH21_g sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 620 3070 0 0 {name=l_MH21_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3040 0 0 {name=l_MH21_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 3040 0 0 {name=MH22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3070 0 0 {name=l_MH22_d sig_type=std_logic lab=reset_b_h}
C {lab_pin.sym} 840 3040 0 0 {name=l_MH22_g sig_type=std_logic lab=lat_n_h}
C {lab_pin.sym} 880 3010 0 0 {name=l_MH22_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 3040 0 0 {name=l_MH22_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1120 3040 0 0 {name=MH23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3070 0 0 {name=l_MH23_d sig_type=std_logic lab=q_h}
C {lab_pin.sym} 1100 3040 0 0 {name=l_MH23_g sig_type=std_logic lab=set_b_h}
C {lab_pin.sym} 1140 3010 0 0 {name=l_MH23_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 3040 0 0 {name=l_MH23_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3040 0 0 {name=MH24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3070 0 0 {name=l_MH24_d sig_type=std_logic lab=q_h}
C {lab_pin.sym} 1360 3040 0 0 {name=l_MH24_g sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 1400 3010 0 0 {name=l_MH24_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3040 0 0 {name=l_MH24_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 80 3280 0 0 {name=MH25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 3250 0 0 {name=l_MH25_d sig_type=std_logic lab=q_h}
C {lab_pin.sym} 60 3280 0 0 {name=l_MH25_g sig_type=std_logic lab=set_b_h}
C {lab_pin.sym} 100 3310 0 0 {name=l_MH25_s sig_type=std_logic lab=q_stack_h}
C {lab_pin.sym} 100 3280 0 0 {name=l_MH25_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 3280 0 0 {name=MH26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 3250 0 0 {name=l_MH26_d sig_type=std_logic lab=q_stack_h}
C {lab_pin.sym} 320 3280 0 0 {name=l_MH26_g sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 360 3310 0 0 {name=l_MH26_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 3280 0 0 {name=l_MH26_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3280 0 0 {name=MH27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3310 0 0 {name=l_MH27_d sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 580 3280 0 0 {name=l_MH27_g sig_type=std_logic lab=reset_b_h}
C {lab_pin.sym} 620 3250 0 0 {name=l_MH27_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 3280 0 0 {name=l_MH27_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 860 3280 0 0 {name=MH28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3310 0 0 {name=l_MH28_d sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 840 3280 0 0 {name=l_MH28_g sig_type=std_logic lab=q_h}
C {lab_pin.sym} 880 3250 0 0 {name=l_MH28_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 3280 0 0 {name=l_MH28_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 3280 0 0 {name=MH29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 3250 0 0 {name=l_MH29_d sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 1100 3280 0 0 {name=l_MH29_g sig_type=std_logic lab=reset_b_h}
C {lab_pin.sym} 1140 3310 0 0 {name=l_MH29_s sig_type=std_logic lab=qb_stack_h}
C {lab_pin.sym} 1140 3280 0 0 {name=l_MH29_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3280 0 0 {name=MH30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 3250 0 0 {name=l_MH30_d sig_type=std_logic lab=qb_stack_h}
C {lab_pin.sym} 1360 3280 0 0 {name=l_MH30_g sig_type=std_logic lab=q_h}
C {lab_pin.sym} 1400 3310 0 0 {name=l_MH30_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 3280 0 0 {name=l_MH30_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 3520 0 0 {name=MH31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 3490 0 0 {name=l_MH31_d sig_type=std_logic lab=hi}
C {lab_pin.sym} 60 3520 0 0 {name=l_MH31_g sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 100 3550 0 0 {name=l_MH31_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 3520 0 0 {name=l_MH31_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 3520 0 0 {name=MH32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 3550 0 0 {name=l_MH32_d sig_type=std_logic lab=hi}
C {lab_pin.sym} 320 3520 0 0 {name=l_MH32_g sig_type=std_logic lab=qb_h}
C {lab_pin.sym} 360 3490 0 0 {name=l_MH32_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 3520 0 0 {name=l_MH32_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3520 0 0 {name=MH33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3490 0 0 {name=l_MH33_d sig_type=std_logic lab=hib}
C {lab_pin.sym} 580 3520 0 0 {name=l_MH33_g sig_type=std_logic lab=q_h}
C {lab_pin.sym} 620 3550 0 0 {name=l_MH33_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 3520 0 0 {name=l_MH33_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 3520 0 0 {name=MH34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 3550 0 0 {name=l_MH34_d sig_type=std_logic lab=hib}
C {lab_pin.sym} 840 3520 0 0 {name=l_MH34_g sig_type=std_logic lab=q_h}
C {lab_pin.sym} 880 3490 0 0 {name=l_MH34_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 3520 0 0 {name=l_MH34_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 80 0 0 {name=MLC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 110 0 0 {name=l_MLC2_d sig_type=std_logic lab=pre_n_l}
C {lab_pin.sym} 1740 80 0 0 {name=l_MLC2_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 50 0 0 {name=l_MLC2_s sig_type=std_logic lab=cas_n_l}
C {lab_pin.sym} 1780 80 0 0 {name=l_MLC2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 80 0 0 {name=MLC3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 110 0 0 {name=l_MLC3_d sig_type=std_logic lab=pre_p_l}
C {lab_pin.sym} 2000 80 0 0 {name=l_MLC3_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 50 0 0 {name=l_MLC3_s sig_type=std_logic lab=cas_p_l}
C {lab_pin.sym} 2040 80 0 0 {name=l_MLC3_b sig_type=std_logic lab=vdd}
T {cascodes with grounded gates: no Miller on the load, and latch kick stays off the input pair} 1720 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 2080 0 0 {name=MHC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1780 2110 0 0 {name=l_MHC2_d sig_type=std_logic lab=pre_n_h}
C {lab_pin.sym} 1740 2080 0 0 {name=l_MHC2_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 2050 0 0 {name=l_MHC2_s sig_type=std_logic lab=cas_n_h}
C {lab_pin.sym} 1780 2080 0 0 {name=l_MHC2_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 2080 0 0 {name=MHC3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 2110 0 0 {name=l_MHC3_d sig_type=std_logic lab=pre_p_h}
C {lab_pin.sym} 2000 2080 0 0 {name=l_MHC3_g sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 2050 0 0 {name=l_MHC3_s sig_type=std_logic lab=cas_p_h}
C {lab_pin.sym} 2040 2080 0 0 {name=l_MHC3_b sig_type=std_logic lab=vdd}
T {cascodes with grounded gates: no Miller on the load, and latch kick stays off the input pair} 1720 2130 0 0 0.2 0.2 {}
