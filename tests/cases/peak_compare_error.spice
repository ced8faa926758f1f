* gc_peak_compare compare error: the reference at which CMP flips at the latch, against the DC offset
* HOLD and OTAP are held by a source at the threshold's trough level, so the track loop is
* open. In track VIN sits 10 mV above HOLD, so the OTA sinks and OUT rails low, as in late
* track. Compare lasts 2.5 us to the latch at 5.2 us. The DC offset is the reference at which
* the buffer's output crosses VDD/2 with PHI low; the search bisects the reference over 4 mV in nine
* transients (8 uV). It prints x_dc_mv, x_tran_mv and compare_error_mv, the reference less HOLD.
xdut VDD GND IBIAS IBR VIN VREF VREF VPRE PHI GND SEL HOLD HOLD CMP gc_peak_compare
vdd VDD GND {vdd}
ibias IBIAS GND 10u
ibr IBR GND 5u
vhold HOLD GND {lev*vdd}
vin VIN GND {lev*vdd + 0.01}
vref VREF GND {lev*vdd}
vpre VPRE GND {vdd/2}
vphi PHI GND dc 0 pwl(0 {vdd} 2.7u {vdd} 2.702u 0)
vsel SEL GND {sel*vdd}
.param lev=0.408 sel=1
.option method=gear
.control
set num_threads=1
* numbers kept in variables, because each analysis opens a plot of its own
let supply = @vdd[dc]
let level = @vhold[dc]
let start = level - 0.02
let stop = level + 0.02
set level = "$&level"
set half = "$&supply"
dc vref $&start $&stop 0.05m
let half = $half / 2
meas dc vdc when v(xdut.bout)=half cross=1
let xdc = vdc - $level
set xdc = "$&xdc"
let below = xdc - 2m
let above = xdc + 2m
set below = "$&below"
set above = "$&above"
repeat 9
  let mid = ($below + $above) / 2
  set middle = "$&mid"
  let vmid = $level + mid
  alter vref dc = $&vmid
  tran 10n 5.22u
  meas tran cmpl find v(cmp) at=5.2u
  let half = $half / 2
  if cmpl > half
    set below = $middle
  else
    set above = $middle
  end
end
let xdc_mv = $xdc * 1e3
let xtran_mv = ($below + $above) / 2 * 1e3
let err_mv = xtran_mv - xdc_mv
echo "x_dc_mv = $&xdc_mv"
echo "x_tran_mv = $&xtran_mv"
echo "compare_error_mv = $&err_mv"
.endc
.end
