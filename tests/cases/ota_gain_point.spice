* gc_ota gain from Gm and Gout at one held operating point
* The including deck sets the corner with .lib, the cells with .include and the
* parameters vdd, fraction (of VDD at INP), current (into the rectifier) and step.

vdd VDD 0 {vdd}
vlev VLEV 0 {vdd}
vth VTH 0 {fraction*vdd}

* feedback copy: finds the input and output levels of the point as ota_ac does
ibiasf IBIASF 0 10u
xfeed VDD 0 IBIASF VTH INNF OUTF gc_ota
cloadf OUTF 0 2p
ebuf BUF 0 OUTF 0 1
lfeed BUF FEED 1e15
bshift FEED INNF v = v(LEVEL) - v(VTH)
cfeed INNF 0 1
irect VLEV RIN {current}
icasc VLEV RVC 2.5u
xcasc RVC RVC 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 nf=1 m=1
xrect RIN ROUT RXIN RXOUT RVC 0 0 gc_rect_mirror
vrout ROUT 0 {vdd/2}
vtrip LEVEL RIN {step}

* held copy: both inputs and the output held by sources at the feedback copy's levels
ibiash IBIASH 0 10u
vinp INPH VTH 0 ac 1
vinn INNH 0 0
vout OUTH 0 0 ac 0
xheld VDD 0 IBIASH INPH INNH OUTH gc_ota

.control
set num_threads=1

* copy the levels of the feedback copy onto the held copy
op
let inn_level = v(innf)
let out_level = v(outf)
alter vinn dc = $&inn_level
alter vout dc = $&out_level
set out_level = "$&out_level"

* transconductance: output current for a unit input, output held
ac lin 1 1e-3 1e-3
let gm = mag(i(vout))
set gm = "$&gm"

* output conductance: output current for a unit output step, inputs held
alter vinp ac = 0
alter vout ac = 1
ac lin 1 1e-3 1e-3
let gout = mag(i(vout))
let gain = 20 * log10($gm / gout)
echo "out_level = $out_level"
echo "gm = $gm"
echo "gm_gout_db = $&gain"
quit
.endc
