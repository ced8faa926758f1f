* precharge of HOLD from VCM against a separate VPRE pin, 3.0 V
* Each reference is a 20 kohm Thevenin divider with 10 pF. HOLD (2 pF) starts
* at VTH1 (0.15 V) and is switched to its precharge source as VIN crosses VCM.

.param vdd=3.0 rsource=20k csource=10p chold=2p vhold=0.15 slope=1.7e6 tcross=1u

* resonator signal falling through VCM at 1.7 V/us
vin vin 0 pwl(0 {vdd/2 + slope*tcross} 2u {vdd/2 - slope*(2u - tcross)})

* RST closes the precharge switch at the crossing for 0.5 us
vrst rst 0 pwl(0 0 {tcross} 0 {tcross + 1n} {vdd} {tcross + 0.5u} {vdd} {tcross + 0.5u + 1n} 0)
.model precharge sw vt={vdd/2} vh=0.1 ron=200 roff=1e12

* shared: HOLD precharged from VCM, which is also the comparator reference
vdiv_a div_a 0 {vdd/2}
rsrc_a div_a vcm_a {rsource}
csrc_a vcm_a 0 {csource}
chold_a hold_a 0 {chold}
s_a hold_a vcm_a rst 0 precharge

* separate: HOLD precharged from VPRE, VCM only loaded by the comparator
vdiv_b div_b 0 {vdd/2}
rsrc_b div_b vcm_b {rsource}
csrc_b vcm_b 0 {csource}
vdiv_p div_p 0 {vdd/2}
rsrc_p div_p vpre_b {rsource}
csrc_p vpre_b 0 {csource}
chold_b hold_b 0 {chold}
s_b hold_b vpre_b rst 0 precharge

.ic v(hold_a)={vhold} v(hold_b)={vhold} v(vcm_a)={vdd/2} v(vcm_b)={vdd/2} v(vpre_b)={vdd/2}

.control
set num_threads=1
tran 0.5n 2u uic
wrdata precharge_vcm_dip.txt v(vin) v(vcm_a) v(vcm_b) v(vpre_b)
quit
.endc
.end
