v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gc_peak_compare: offset-cancelling negative-peak detector and comparator around gc_ota} -300 -300 0 0 0.6 0.6 {}
T {track (PHI = 1): S_in gives OTA N the input, the rectifier pulls HOLD down to the trough less the offset} -300 -240 0 0 0.3 0.3 {}
T {compare (PHI = 0): S_ref gives OTA N VTH1 (SEL = 0) or VTH2 (SEL = 1); the track switch opens, the clamp holds the mirror off, the buffer reads OUT} -300 -210 0 0 0.3 0.3 {}
T {precharge (RST = 1): HOLD to VPRE. HOLD and OTAP are joined outside the cell} -300 -180 0 0 0.3 0.3 {}
T {level shift: OUT drives the track switch through a common-gate PMOS, gate on the mirror input's middle node XIN, carrying 1.25 uA to a sink, so OUT sits a VSG above XIN} -300 -150 0 0 0.3 0.3 {}
T {preset: for a delay after PHI falls, OUT and the buffer input are joined to a replica just below the buffer's trip} -300 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 90 0 0 {name=p4 lab=IBR}
C {ipin.sym} -400 120 0 0 {name=p5 lab=VIN}
C {ipin.sym} -400 150 0 0 {name=p6 lab=VTH1}
C {ipin.sym} -400 180 0 0 {name=p7 lab=VTH2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=VPRE}
C {ipin.sym} -400 240 0 0 {name=p9 lab=PHI}
C {ipin.sym} -400 270 0 0 {name=p10 lab=RST}
C {ipin.sym} -400 300 0 0 {name=p11 lab=SEL}
C {iopin.sym} -400 330 0 0 {name=p12 lab=HOLD}
C {iopin.sym} -400 360 0 0 {name=p13 lab=OTAP}
C {opin.sym} -400 390 0 0 {name=p14 lab=CMP}
C {gc_pc_inv.sym} 0 0 0 0 {name=xinv_phi}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 80 -40 0 1 {name=l2 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 80 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 20 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {gc_pc_inv.sym} 0 200 0 0 {name=xinv_sel}
C {lab_pin.sym} -80 160 0 0 {name=l7 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 80 160 0 1 {name=l8 sig_type=std_logic lab=SEL_B}
C {lab_pin.sym} 80 180 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 200 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 220 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {gc_pc_inv.sym} 0 400 0 0 {name=xinv_rst}
C {lab_pin.sym} -80 360 0 0 {name=l13 sig_type=std_logic lab=RST}
C {lab_pin.sym} 80 360 0 1 {name=l14 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 80 380 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 420 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 440 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 400 0 0 0 {name=xsel1}
C {lab_pin.sym} 480 -30 0 1 {name=l19 sig_type=std_logic lab=VTH1}
C {lab_pin.sym} 480 -10 0 1 {name=l20 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 -30 0 0 {name=l21 sig_type=std_logic lab=SEL_B}
C {lab_pin.sym} 320 -10 0 0 {name=l22 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 480 10 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 30 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 400 200 0 0 {name=xsel2}
C {lab_pin.sym} 480 170 0 1 {name=l25 sig_type=std_logic lab=VTH2}
C {lab_pin.sym} 480 190 0 1 {name=l26 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 170 0 0 {name=l27 sig_type=std_logic lab=SEL}
C {lab_pin.sym} 320 190 0 0 {name=l28 sig_type=std_logic lab=SEL_B}
C {lab_pin.sym} 480 210 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 400 400 0 0 {name=xs_ref}
C {lab_pin.sym} 480 370 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 390 0 1 {name=l32 sig_type=std_logic lab=N}
C {lab_pin.sym} 320 370 0 0 {name=l33 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 320 390 0 0 {name=l34 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 480 410 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 430 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 400 600 0 0 {name=xs_in}
C {lab_pin.sym} 480 570 0 1 {name=l37 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 480 590 0 1 {name=l38 sig_type=std_logic lab=N}
C {lab_pin.sym} 320 570 0 0 {name=l39 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 320 590 0 0 {name=l40 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 480 610 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 630 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {gc_ota.sym} 800 300 0 0 {name=xota}
C {lab_pin.sym} 800 220 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 380 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 380 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 260 0 0 {name=l46 sig_type=std_logic lab=OTAP}
C {lab_pin.sym} 720 340 0 0 {name=l47 sig_type=std_logic lab=N}
C {lab_pin.sym} 900 300 0 1 {name=l48 sig_type=std_logic lab=OUT}
C {gc_pc_track.sym} 1200 0 0 0 {name=xtrack}
C {lab_pin.sym} 1280 -20 0 1 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 1280 0 0 1 {name=l50 sig_type=std_logic lab=RIN}
C {lab_pin.sym} 1120 -20 0 0 {name=l51 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 1120 0 0 0 {name=l52 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 1280 20 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {gc_pc_clamp.sym} 1200 200 0 0 {name=xclamp}
C {lab_pin.sym} 1280 180 0 1 {name=l54 sig_type=std_logic lab=RIN}
C {lab_pin.sym} 1280 200 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 180 0 0 {name=l56 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 1120 200 0 0 {name=l57 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 1280 220 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {gc_rect_bias.sym} 1600 200 0 0 {name=xvc}
C {lab_pin.sym} 1680 180 0 1 {name=l64 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1680 200 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 220 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {gc_pc_bias_p.sym} 1600 400 0 0 {name=xbias}
C {lab_pin.sym} 1520 380 0 0 {name=l67 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 1680 380 0 1 {name=l68 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1680 400 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 420 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {gc_precharge_switch.sym} 2000 0 0 0 {name=xpre}
C {lab_pin.sym} 2080 -30 0 1 {name=l71 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 2080 -10 0 1 {name=l72 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1920 -30 0 0 {name=l73 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1920 -10 0 0 {name=l74 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 2080 10 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 30 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {gc_hold_cap.sym} 2000 200 0 0 {name=xhold}
C {lab_pin.sym} 1920 190 0 0 {name=l77 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2080 190 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 210 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 1200 500 0 0 {name=xbsw}
C {lab_pin.sym} 1280 470 0 1 {name=l80 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 490 0 1 {name=l81 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1120 470 0 0 {name=l82 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 1120 490 0 0 {name=l83 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 1280 510 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 530 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {gc_pc_reset.sym} 1200 700 0 0 {name=xbrst}
C {lab_pin.sym} 1280 680 0 1 {name=l86 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1280 700 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 680 0 0 {name=l88 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 1120 700 0 0 {name=l89 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 1280 720 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {gc_pc_bin_clamp.sym} 1200 900 0 0 {name=xbclamp}
C {lab_pin.sym} 1280 880 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 880 0 0 {name=l92 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1280 900 0 1 {name=l93 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1280 920 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {gc_pc_buffer.sym} 1600 650 0 0 {name=xbuf}
C {lab_pin.sym} 1520 610 0 0 {name=l95 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 1520 630 0 0 {name=l96 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 1680 610 0 1 {name=l97 sig_type=std_logic lab=BOUT}
C {lab_pin.sym} 1680 630 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 650 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 670 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 690 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {gc_pc_inv.sym} 2000 650 0 0 {name=xinv_cmp}
C {lab_pin.sym} 1920 610 0 0 {name=l102 sig_type=std_logic lab=BOUT}
C {lab_pin.sym} 2080 610 0 1 {name=l103 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 2080 630 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 650 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 670 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 690 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {gc_pc_shift_sink.sym} 3200 300 0 0 {name=xsink}
C {lab_pin.sym} 3120 280 0 0 {name=l111 sig_type=std_logic lab=NR}
C {lab_pin.sym} 3280 280 0 1 {name=l112 sig_type=std_logic lab=X}
C {lab_pin.sym} 3280 300 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 320 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {gc_pc_feed_p.sym} 3200 600 0 0 {name=xfeed}
C {lab_pin.sym} 3280 570 0 1 {name=l115 sig_type=std_logic lab=NR}
C {lab_pin.sym} 3280 590 0 1 {name=l116 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 3120 570 0 0 {name=l117 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 3280 610 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 630 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {gc_pc_replica.sym} 3200 900 0 0 {name=xrep}
C {lab_pin.sym} 3280 880 0 1 {name=l120 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 3280 900 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 920 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {gc_pc_buffer.sym} 3600 0 0 0 {name=xdly1}
C {lab_pin.sym} 3520 -40 0 0 {name=l123 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 3520 -20 0 0 {name=l124 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 3680 -40 0 1 {name=l125 sig_type=std_logic lab=DS}
C {lab_pin.sym} 3680 -20 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 0 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 20 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 40 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {gc_pc_inv.sym} 3600 300 0 0 {name=xdly2}
C {lab_pin.sym} 3520 260 0 0 {name=l130 sig_type=std_logic lab=DS}
C {lab_pin.sym} 3680 260 0 1 {name=l131 sig_type=std_logic lab=D}
C {lab_pin.sym} 3680 280 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 300 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 320 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 340 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {gc_pc_inv.sym} 3600 600 0 0 {name=xdly3}
C {lab_pin.sym} 3520 560 0 0 {name=l136 sig_type=std_logic lab=D}
C {lab_pin.sym} 3680 560 0 1 {name=l137 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3680 580 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 600 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 620 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 640 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 3600 900 0 0 {name=xpre_a}
C {lab_pin.sym} 3680 870 0 1 {name=l142 sig_type=std_logic lab=BIN}
C {lab_pin.sym} 3680 890 0 1 {name=l143 sig_type=std_logic lab=PM}
C {lab_pin.sym} 3520 870 0 0 {name=l144 sig_type=std_logic lab=PHI_B}
C {lab_pin.sym} 3520 890 0 0 {name=l145 sig_type=std_logic lab=PHI}
C {lab_pin.sym} 3680 910 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 930 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {gc_offset_switch.sym} 3600 1200 0 0 {name=xpre_b}
C {lab_pin.sym} 3680 1170 0 1 {name=l148 sig_type=std_logic lab=PM}
C {lab_pin.sym} 3680 1190 0 1 {name=l149 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 3520 1170 0 0 {name=l150 sig_type=std_logic lab=D}
C {lab_pin.sym} 3520 1190 0 0 {name=l151 sig_type=std_logic lab=DB}
C {lab_pin.sym} 3680 1210 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3680 1230 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {gc_pc_delay_cap.sym} 4000 0 0 0 {name=xdcap}
C {lab_pin.sym} 4080 -20 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 -20 0 0 {name=l155 sig_type=std_logic lab=DS}
C {lab_pin.sym} 4080 0 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4080 20 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {gc_rect_mirror.sym} 4400 0 0 0 {name=xrect}
C {lab_pin.sym} 4320 -40 0 0 {name=l158 sig_type=std_logic lab=RIN}
C {lab_pin.sym} 4480 -40 0 1 {name=l159 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 4480 -20 0 1 {name=l160 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 4480 0 0 1 {name=l161 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 4320 -20 0 0 {name=l162 sig_type=std_logic lab=VC}
C {lab_pin.sym} 4480 20 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4480 40 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {gc_pc_shift.sym} 4400 400 0 0 {name=xshift}
C {lab_pin.sym} 4480 380 0 1 {name=l165 sig_type=std_logic lab=X}
C {lab_pin.sym} 4320 380 0 0 {name=l166 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 4480 400 0 1 {name=l167 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4480 420 0 1 {name=l168 sig_type=std_logic lab=OUT}
