* one thick NMOS at one bias point, small-signal gm and gate capacitance
* The including deck sets the corner with .lib and the gate bias with .param vgs.

xm1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vd d 0 2.5
vg g 0 {vgs} ac 1

.control
set num_threads=1
option temp=27
op
let id = -i(vd)
ac lin 1 1e3 1e3
let gm = real(i(vd))
ac lin 1 1e6 1e6
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
echo "id = $&op1.id"
echo "gm = $&ac1.gm"
echo "cgg = $&ac2.cgg"
quit
.endc
