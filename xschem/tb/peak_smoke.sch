v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak_smoke: one precharge, track and compare cycle of gc_peak_compare on a 200 kHz sine} -400 -500 0 0 0.5 0.5 {}
T {the trough sits 5 mV above, then 5 mV below VTH1; each case again with +100 mV planted between HOLD and OTAP} -400 -450 0 0 0.3 0.3 {}
T {VCM and VPRE are driven through 20 kohm with 10 pF, as in every ring-down bench; VIN is the sine on an ideal copy of VCM, as from the sensor's readout amplifier} -400 -420 0 0 0.3 0.3 {}
C {gc_peak_compare.sym} 600 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 600 130 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l4 sig_type=std_logic lab=IBR}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l6 sig_type=std_logic lab=VTH1}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l7 sig_type=std_logic lab=VTH2}
C {devices/lab_pin.sym} 480 10 0 0 {name=l8 sig_type=std_logic lab=VPRE}
C {devices/lab_pin.sym} 480 30 0 0 {name=l9 sig_type=std_logic lab=PHI}
C {devices/lab_pin.sym} 480 50 0 0 {name=l10 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 480 70 0 0 {name=l11 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l12 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=OTAP}
C {devices/lab_pin.sym} 720 10 0 1 {name=l14 sig_type=std_logic lab=CMP}
C {devices/vsource.sym} -300 0 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -300 30 0 0 {name=l16 lab=GND}
C {devices/isource.sym} -200 0 0 0 {name=ibias value="10u"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/gnd.sym} -200 30 0 0 {name=l18 lab=GND}
C {devices/isource.sym} -100 0 0 0 {name=ibr value="5u"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l19 sig_type=std_logic lab=IBR}
C {devices/gnd.sym} -100 30 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} -300 200 0 0 {name=vcms value="\{vdd/2\}"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l21 sig_type=std_logic lab=VCMS}
C {devices/gnd.sym} -300 230 0 0 {name=l22 lab=GND}
C {devices/res.sym} -200 200 0 0 {name=rcm value="20k"}
C {devices/lab_pin.sym} -200 170 0 0 {name=l23 sig_type=std_logic lab=VCMS}
C {devices/lab_pin.sym} -200 230 0 0 {name=l24 sig_type=std_logic lab=VCM}
C {devices/capa.sym} -100 200 0 0 {name=ccm value=10p}
C {devices/lab_pin.sym} -100 170 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {devices/gnd.sym} -100 230 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} -300 400 0 0 {name=vpres value="\{vdd/2\}"}
C {devices/lab_pin.sym} -300 370 0 0 {name=l27 sig_type=std_logic lab=VPRES}
C {devices/gnd.sym} -300 430 0 0 {name=l28 lab=GND}
C {devices/res.sym} -200 400 0 0 {name=rpre value="20k"}
C {devices/lab_pin.sym} -200 370 0 0 {name=l29 sig_type=std_logic lab=VPRES}
C {devices/lab_pin.sym} -200 430 0 0 {name=l30 sig_type=std_logic lab=VPRE}
C {devices/capa.sym} -100 400 0 0 {name=cpre value=10p}
C {devices/lab_pin.sym} -100 370 0 0 {name=l31 sig_type=std_logic lab=VPRE}
C {devices/gnd.sym} -100 430 0 0 {name=l32 lab=GND}
C {devices/vsource.sym} -300 600 0 0 {name=vsig value="sin(0 \{-amp\} 200k \{t0\} 0 0)"}
C {devices/lab_pin.sym} -300 570 0 0 {name=l33 sig_type=std_logic lab=SIG}
C {devices/gnd.sym} -300 630 0 0 {name=l34 lab=GND}
C {devices/vcvs.sym} -150 800 0 0 {name=ecm value=1}
C {devices/lab_pin.sym} -150 770 0 0 {name=l35 sig_type=std_logic lab=VCMB}
C {devices/gnd.sym} -150 830 0 0 {name=l36 lab=GND}
C {devices/lab_pin.sym} -190 780 0 0 {name=l37 sig_type=std_logic lab=VCM}
C {devices/gnd.sym} -190 820 0 0 {name=l38 lab=GND}
C {devices/vcvs.sym} -150 600 0 0 {name=esig value=1}
C {devices/lab_pin.sym} -150 570 0 0 {name=l39 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -150 630 0 0 {name=l40 sig_type=std_logic lab=VCMB}
C {devices/lab_pin.sym} -190 580 0 0 {name=l41 sig_type=std_logic lab=SIG}
C {devices/gnd.sym} -190 620 0 0 {name=l42 lab=GND}
C {devices/vsource.sym} 0 200 0 0 {name=vth1 value="\{0.05*vdd\}"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l43 sig_type=std_logic lab=VTH1}
C {devices/gnd.sym} 0 230 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} 100 200 0 0 {name=vth2 value="\{0.408*vdd\}"}
C {devices/lab_pin.sym} 100 170 0 0 {name=l45 sig_type=std_logic lab=VTH2}
C {devices/gnd.sym} 100 230 0 0 {name=l46 lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=vphi value="pwl(0 0 \{t0\} 0 \{t0+2n\} \{vdd\} \{t0+2.5u\} \{vdd\} \{t0+2.5u+2n\} 0)"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l47 sig_type=std_logic lab=PHI}
C {devices/gnd.sym} 0 430 0 0 {name=l48 lab=GND}
C {devices/vsource.sym} 100 400 0 0 {name=vrst value="pwl(0 \{vdd\} \{t0+250n\} \{vdd\} \{t0+252n\} 0)"}
C {devices/lab_pin.sym} 100 370 0 0 {name=l49 sig_type=std_logic lab=RST}
C {devices/gnd.sym} 100 430 0 0 {name=l50 lab=GND}
C {devices/vsource.sym} 200 400 0 0 {name=vsel value="0"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l51 sig_type=std_logic lab=SEL}
C {devices/gnd.sym} 200 430 0 0 {name=l52 lab=GND}
C {devices/vsource.sym} 900 0 0 0 {name=voff value="\{voff\}"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l53 sig_type=std_logic lab=OTAP}
C {devices/lab_pin.sym} 900 30 0 0 {name=l54 sig_type=std_logic lab=HOLD}
C {devices/code_shown.sym} -400 800 0 0 {name=CONTROL only_toplevel=true
value=".param t0=1u shift=0 amp=\{0.45*vdd + shift\} voff=0
* The bench has no DC path at HOLD once the precharge switch opens; a 1 Tohm shunt on
* every node gives ngspice one (0.2 uV on HOLD over the compare phase at 0.15 V)
.option method=gear rshunt=1e12
.control
set num_threads=1
set names = ( above below )
set index = 1
foreach shift -0.005 0.005
  set case = $names[$index]
  foreach offset 0 0.1
    alterparam shift = $shift
    alterparam voff = $offset
    reset
    tran 10n 6u
    let supply = vecmax(v(VDD))
    meas tran trough min v(VIN) from=1u to=3.5u
    meas tran hold_tr find v(HOLD) at=2.25u
    meas tran hold_min min v(HOLD) from=2.25u to=3.49u
    meas tran hold_end find v(HOLD) at=3.49u
    meas tran cmp_v find v(CMP) at=5.99u
    let decision = cmp_v / supply
    let fall = (hold_tr - hold_min) * 1000
    let rise = (hold_end - hold_tr) * 1000
    set tag = \\"$case\\"
    if $offset > 0
      set tag = \\"\{$case\}_planted\\"
    end
    echo \\"cmp_\{$tag\} = $&decision\\"
    echo \\"trough_v_\{$tag\} = $&trough\\"
    echo \\"hold_fall_mv_\{$tag\} = $&fall\\"
    echo \\"hold_end_mv_\{$tag\} = $&rise\\"
    if $index = 1
      if $offset = 0
        * one figure for the device-voltage check: |Vds| of the rectifier's output cascode
        let vds_cascode = abs(v(HOLD) - v(xdut.xout))
        meas tran vds_cascode_out max vds_cascode
        echo \\"vds_cascode_out_v = $&vds_cascode_out\\"
        write peak_smoke.raw
      end
    end
  end
  let index = $index + 1
  set index = \\"$&index\\"
end
.endc
"}
