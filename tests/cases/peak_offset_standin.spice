* stand-in of gc_peak_compare for the tests of the peak_offset search
* The including deck sets .param res1 and res2 (the planted trip level less the trough,
* in V, at VTH1 and VTH2), stuck (1: OUT never leaves its floor) and garble (1: CMP sits at
* twice VDD). In each 5.25 us cycle of the bench, compare starts at 2.7 us. OUT then leaves
* its floor late and passes the buffer's trip (1.1 V) at K / (overdrive), with K = 2.2 mV us,
* as the schematic's OUT does at tt, 27 C, 5 V; at the planted trip level it passes 1.1 V
* at the latch instant, 2.5 us into compare, and there moves about 14 V for each mV.

.subckt gc_peak_compare VDD VSS IBIAS IBR VIN VTH1 VTH2 VPRE PHI RST SEL HOLD OTAP CMP
.param k_standin=2.2e-9
.func in_compare(t) {max(t - floor(t/5.25u)*5.25u - 2.7u, 0)}
bref REF VSS v = V(SEL) > V(VDD)/2 ? V(VTH2) : V(VTH1)
btrip TRIP VSS v = V(SEL) > V(VDD)/2 ? 0.408*V(VDD) + {res2} : 0.05*V(VDD) + {res1}
bdrive DRIVE VSS v = max(in_compare(time) * (V(TRIP) + k_standin/2.5u - V(REF)) / k_standin, 0)
bout OUT VSS v = (V(PHI) > V(VDD)/2) || ({stuck} > 0.5) ? 0.25 : min(0.25 + 0.85*pow(min(V(DRIVE), 1.2), 15), 3.0)
bbuffer BOUT VSS v = V(VDD) * 0.5 * (1 - tanh((V(OUT) - 1.1)/0.01))
bcmp CMP VSS v = {garble} > 0.5 ? 2*V(VDD) : V(VDD) - V(BOUT)
rjoin HOLD OTAP 1
rhold HOLD VSS 1e9
.ends
