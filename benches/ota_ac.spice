* ota_ac: open-loop gain, unity-gain frequency, supply rejection and supply current of gc_ota

* The output is held at each in-circuit level by DC feedback through a large
* inductor, with a DC source in series that sets the level, while the input
* common mode sits at VTH1 or VTH2. An ideal buffer drives the inductor, so the
* inductor never loads OUT. The inductor and the 1 F capacitor at INN leave a
* loop gain below 0.01 at 1 mHz, where the gain is read, up to 160 dB of gain.

vdd VDD 0 {vdd} ac 0
ibias IBIAS 0 10u
xdut VDD 0 IBIAS INP INN OUT gc_ota
cload OUT 0 2p

* input common mode and the differential stimulus
vth VTH 0 {0.05*vdd}
vinp INP VTH 0 ac 1

* feedback: OUT - INN equals the level minus the common mode
ebuf BUF 0 OUT 0 1
lfeed BUF FEED 1e15
bshift FEED INN v = v(LEVEL) - v(VTH)
cfeed INN 0 1

* levels: the rectifier mirror's input at a given current, and a step from it
* The level network has its own supply, so that i(vdd) is the OTA's current alone.
vlev VLEV 0 {vdd}
irect VLEV RIN 0.6u
icasc VLEV RVC 5u
xcasc RVC RVC 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 m=1
xrect RIN ROUT RXIN RXOUT RVC 0 0 gc_rect_mirror
vrout ROUT 0 {vdd/2}
vtrip LEVEL RIN 0

.control
set num_threads=1

* Keep figures in control variables, because each analysis starts a new plot
let supply_level = @vdd[dc]
set supply = "$&supply_level"
set lowest_gain = 1e9
set lowest_low_gain = 1e9
set lowest_ugf = 1e9
set lowest_pm = 1e9
set lowest_psrr = 1e9
set largest_idd = 0

* sweep both thresholds and four output levels: trough current, steepest slope,
* buffer trip, and 100 mV below the trough level
foreach fraction 0.05 0.408
  let threshold = $fraction * $supply
  set threshold = "$&threshold"
  alter vth dc = $threshold

  * supply current of the OTA at every level
  dc vtrip -0.1 0.3 0.4 irect 0.6u 31.1u 30.5u
  let idd = vecmax(-i(vdd)) * 1e6
  if idd > $largest_idd
    set largest_idd = "$&idd"
  end

  * The low margin (level 4) is read at VTH1, the trough's threshold, alone.
  set levels = ( 1 2 3 )
  if $fraction = 0.05
    set levels = ( 1 2 3 4 )
  end
  foreach level $levels
    set current = 0.6e-6
    set step = 0
    if $level = 2
      set current = 31.1e-6
    end
    if $level = 3
      set step = 0.3
    end
    if $level = 4
      set step = -0.1
    end
    alter irect dc = $current
    alter vtrip dc = $step
    alter vinp ac = 1
    alter vdd ac = 0

    * gain and unity-gain frequency
    ac dec 10 1e-3 1e9
    let gain = db(v(out))
    let phase = 180 / pi * cph(v(out))
    meas ac g0 find gain at=1e-3
    meas ac f0 when gain=0
    meas ac phu find phase when gain=0
    meas ac g100k find gain at=100e3
    let ugf = f0 / 1e6
    let pm = 180 + phu
    echo "threshold $threshold V, rectifier $current A, step $step V: gain $&g0 dB, UGF $&ugf MHz, PM $&pm deg"
    if $level = 4
      if g0 < $lowest_low_gain
        set lowest_low_gain = "$&g0"
      end
    else
      if g0 < $lowest_gain
        set lowest_gain = "$&g0"
      end
      if ugf < $lowest_ugf
        set lowest_ugf = "$&ugf"
      end
      if pm < $lowest_pm
        set lowest_pm = "$&pm"
      end
    end

    * gain from the supply at 100 kHz, at the trough level only
    if $level = 1
      set gain100k = "$&g100k"
      alter vinp ac = 0
      alter vdd ac = 1
      ac lin 1 100e3 100e3
      let psrr = $gain100k - db(mag(v(out)))
      if psrr < $lowest_psrr
        set lowest_psrr = "$&psrr"
      end
    end
  end
end
echo "dc_gain_db = $lowest_gain"
echo "low_gain_db = $lowest_low_gain"
echo "ugf_mhz = $lowest_ugf"
echo "pm_deg = $lowest_pm"
echo "psrr_db = $lowest_psrr"
echo "idd_ua = $largest_idd"
quit
.endc
.end
