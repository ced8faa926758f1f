* gc_ota transconductance and unity-gain frequency at one point
* The including deck sets the corner with .lib, the cells with .include and the supply with .param vdd.

vdd VDD 0 {vdd}
vth VTH 0 {0.408*vdd}
vinp INP VTH 0 ac 1

* output held at 1 V: its AC current is the transconductance
ibias1 IBIAS1 0 10u
xheld VDD 0 IBIAS1 INP VTH HELD gc_ota
vheld HELD 0 1.0

* open loop into 2 pF, output held at 1 V by DC feedback through a large inductor
ibias2 IBIAS2 0 10u
xopen VDD 0 IBIAS2 INP INN OPEN gc_ota
cload OPEN 0 2p
lfeed OPEN FEED 1e9
vshift FEED INN {1.0 - 0.408*vdd}
cfeed INN 0 1

.control
set num_threads=1
option temp=27
ac dec 10 1e3 1e9
let gm = mag(i(vheld))
let gain = db(v(open))
meas ac gm_1k find gm at=1e3
meas ac ugf when gain=0
echo "gm = $&gm_1k"
echo "ugf = $&ugf"
quit
.endc
