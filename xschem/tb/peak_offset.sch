v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak_offset: the residual after offset cancellation, by a search over short transients of one sample} -400 -500 0 0 0.5 0.5 {}
T {one transient of repeated 5.25 us cycles: each precharges, tracks one 200 kHz trough at the threshold's level and compares for 2.5 us against a reference held constant; CMP is read at the latch instant, and the search sets the next cycle's reference} -400 -450 0 0 0.3 0.3 {}
T {VCM and VPRE are driven through 20 kohm with 10 pF; prints residual_v1_mv and residual_v2_mv, the trip level minus the true trough} -400 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} -300 600 0 0 {name=vampl value="\{0.45*vdd\}"}
C {devices/lab_pin.sym} -300 570 0 0 {name=l33 sig_type=std_logic lab=AMPL}
C {devices/gnd.sym} -300 630 0 0 {name=l34 lab=GND}
C {devices/bsource.sym} -150 600 0 0 {name=bvin VAR=V FUNC="V(VCM) - V(AMPL) * sin(2*pi*200e3*(cycle(time) - 0.2u)) * (u(cycle(time) - 0.2u) - u(cycle(time) - 5.2u))"}
C {devices/lab_pin.sym} -150 570 0 0 {name=l39 sig_type=std_logic lab=VIN}
C {devices/gnd.sym} -150 630 0 0 {name=l40 lab=GND}
C {devices/gnd.sym} -190 620 0 0 {name=l42 lab=GND}
C {devices/vsource.sym} 0 200 0 0 {name=vth1 value="\{0.05*vdd\}"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l43 sig_type=std_logic lab=VTH1}
C {devices/gnd.sym} 0 230 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} 100 200 0 0 {name=vth2 value="\{0.408*vdd\}"}
C {devices/lab_pin.sym} 100 170 0 0 {name=l45 sig_type=std_logic lab=VTH2}
C {devices/gnd.sym} 100 230 0 0 {name=l46 lab=GND}
C {devices/vsource.sym} 0 400 0 0 {name=vphi value="pulse(\{vdd\} 0 2.7u 2n 2n 2.546u 5.25u)"}
C {devices/lab_pin.sym} 0 370 0 0 {name=l47 sig_type=std_logic lab=PHI}
C {devices/gnd.sym} 0 430 0 0 {name=l48 lab=GND}
C {devices/vsource.sym} 100 400 0 0 {name=vrst value="pulse(\{vdd\} 0 0.2u 2n 2n 5.046u 5.25u)"}
C {devices/lab_pin.sym} 100 370 0 0 {name=l49 sig_type=std_logic lab=RST}
C {devices/gnd.sym} 100 430 0 0 {name=l50 lab=GND}
C {devices/vsource.sym} 200 400 0 0 {name=vsel value="0"}
C {devices/lab_pin.sym} 200 370 0 0 {name=l51 sig_type=std_logic lab=SEL}
C {devices/gnd.sym} 200 430 0 0 {name=l52 lab=GND}
C {devices/vsource.sym} 900 0 0 0 {name=voff value="\{voff\}"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l53 sig_type=std_logic lab=OTAP}
C {devices/lab_pin.sym} 900 30 0 0 {name=l54 sig_type=std_logic lab=HOLD}
C {devices/code_shown.sym} -400 800 0 0 {name=CONTROL only_toplevel=true
value=".param voff=0
* The bench has no DC path at HOLD once the precharge switch opens; a 1 Tohm shunt on
* every node gives ngspice one
.option method=gear rshunt=1e12
* time within the current cycle
.func cycle(t) \{t - floor(t/5.25u)*5.25u\}
.control
set num_threads=1
save v(VCM) v(xdut.OUT) v(CMP)
let supply = @vdd[dc]
let half = supply / 2

* cycle period, compare start and latch instant, as the sources give them
let period = 5.25u
let compare = 2.7u
let latch = 5.2u
let window = latch - compare

* first guess of the reference against the inverse of CMP's trip time (2.2 mV us at tt)
let slope_guess = 2.2e-9
let cycle = 0
set names = ( v1 v2 )
set sources = ( vth1 vth2 )
set index = 1
foreach fraction 0.05 0.408
  set name = $names[$index]
  set source = $sources[$index]
  let level = $fraction * supply
  let amplitude = supply / 2 - level
  let select = ($index - 1) * supply
  alter vsel dc = $&select
  alter vampl dc = $&amplitude

  * start 4 mV below the trough, where CMP trips early in compare
  let reference = level - 4e-3
  let step = 4e-3
  let crossings = 0
  let have_low = 0
  let have_rate_low = 0
  let weight_high = 1
  let weight_low = 1
  let side = 0
  let count = 0
  let done = 0
  while done = 0
    alter $source dc = $&reference
    let stop_at = cycle * period + latch + 20n
    stop when time = $&stop_at
    if cycle = 0
      tran 10n 106u
    else
      resume
    end
    let start = cycle * period + compare
    let at_latch = cycle * period + latch
    let at_trough = cycle * period + 1.45u
    let cycle = cycle + 1
    let count = count + 1

    * read the true trough (VCM at the sine's trough, less its amplitude), OUT and CMP;
    * a failed measure leaves its sentinel
    let vcm_trough = -1e3
    let out_latch = -1e3
    let cmp_latch = -1e3
    meas tran vcm_trough find v(VCM) at=$&at_trough
    meas tran out_latch find v(xdut.OUT) at=$&at_latch
    meas tran cmp_latch find v(CMP) at=$&at_latch
    if vcm_trough < -100
      let done = 2
    end
    if out_latch < -100
      let done = 2
    end
    if cmp_latch < -100
      let done = 2
    end
    let trough = vcm_trough - amplitude
    let decision = cmp_latch / supply
    echo \\"search $name step $&count: reference $&reference V, OUT $&out_latch V, CMP $&decision of VDD\\"
    if done = 2
      echo \\"search $name: a reading at the latch failed\\"
    end

    * read CMP as the sequencer's latch does, at half VDD; a reading off the rails is garbled
    let reading = -1
    if decision > 0.5
      let reading = 1
    end
    if decision < -0.1
      let reading = 0
    end
    if decision > 1.1
      let reading = 0
    end
    if done = 0
      if reading = 0
        echo \\"search $name: CMP reads $&decision of VDD at the latch, off the rails\\"
        let done = 2
      end
    end

    * keep the two highest references at which CMP tripped, with the inverse of the time it took,
    * and take the trip level from OUT where CMP tripped nearest the trip
    if done = 0
      if reading = 1
        let trip_time = -1
        meas tran trip_time when v(CMP)=$&half rise=1 from=$&start to=$&stop_at
        if trip_time <= start
          echo \\"search $name: CMP's trip time could not be read\\"
          let done = 2
        end
      end
    end
    if done = 0
      if reading = 1
        let rate = 1 / (trip_time - start)
        let into = (trip_time - start) * 1e6
        echo \\"search $name step $&count: CMP trips $&into us into compare\\"
        let nearest = 0
        if crossings = 0
          let nearest = 1
        else
          if reference > high
            let second = high
            let rate_second = rate_high
            let nearest = 1
          else
            let second = reference
            let rate_second = rate
          end
        end
        if nearest = 1
          let high = reference
          let rate_high = rate
          let trip_out = -1e3
          meas tran trip_out find v(xdut.OUT) at=$&trip_time
          let trip_level = trip_out
        end
        let crossings = crossings + 1
      end
    end

    * give the lowest reference at which CMP did not trip the rate at which OUT would reach
    * the trip level, if OUT still rises at the latch
    if done = 0
      if reading = -1
        if have_low = 0
          let low = reference + 1
        end
        if reference < low
          let low = reference
          let have_rate_low = 0
          let before = at_latch - 20n
          let out_before = out_latch
          meas tran out_before find v(xdut.OUT) at=$&before
          let rising = (out_latch - out_before) / 20n
          if crossings > 0
            if rising > 0
              let rate_low = 1 / (window + (trip_level - out_latch) / rising)
              let have_rate_low = 1
            end
          end
        end
        let have_low = 1
      end
    end

    * stop at OUT within 0.2 V of the trip level, or with the bracket narrower than 40 uV
    if done = 0
      if crossings > 0
        if abs(out_latch - trip_level) < 0.2
          let done = 1
        end
      end
    end
    if done = 0
      if have_low = 1
        if crossings > 0
          if low - high < 40e-6
            let reference = (high + low) / 2
            let done = 1
          end
        end
      end
    end

    * step down until CMP trips, then move along the line of reference against rate; once
    * the trip is bracketed and that line leaves the bracket, interpolate between the ends
    * with Illinois weights, or bisect
    if done = 0
      if crossings = 0
        let next = reference - step
        let step = 2 * step
      end
      if crossings = 1
        let next = high + 0.5 * slope_guess * (rate_high - 1 / window)
      end

      * while the nearest trip is early, aim a tenth of the window short, where the line holds
      if crossings > 1
        let aim = 1 / window
        if rate_high > 1.25 / window
          let aim = 1 / (0.9 * window)
        end
        let next = high + (high - second) * (rate_high - aim) / (rate_second - rate_high)
      end
      if have_low = 1
        if crossings > 0
          if reading = 1
            let weight_high = 1
            if side = 1
              let weight_low = weight_low / 2
            end
          end
          if reading = -1
            let weight_low = 1
            if side = -1
              let weight_high = weight_high / 2
            end
          end
          let inside = 0
          if crossings > 1
            if next > high
              if next < low
                let inside = 1
              end
            end
          end
          if inside = 0
            if have_rate_low = 1
              let from_high = (rate_high - 1 / window) * weight_high
              let from_low = (rate_low - 1 / window) * weight_low
              let next = high + (low - high) * from_high / (from_high - from_low)
            end
          end
          if next >= low
            let next = (high + low) / 2
          end
          if next <= high
            let next = (high + low) / 2
          end
        end
      end
      let side = reading
      let reference = next
      if count >= 10
        let done = 3
      end
    end
  end
  if done = 1
    let residual = (reference - trough) * 1000
  else
    let residual = 99
    echo \\"search $name: no trip found in $&count runs\\"
  end
  echo \\"residual_\{$name\}_mv = $&residual\\"
  let index = $index + 1
  set index = \\"$&index\\"
end
.endc
"}
