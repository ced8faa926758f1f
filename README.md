# gallerycells

gallerycells is a Python 3.11 library of SKY130 layout primitives for
thick-oxide (5 V) analog design. Each primitive is a class whose parameters are
device sizes and counts. For one set of parameters it writes three views of a
named cell: a Magic Tcl script that places the kit's own generated devices
(`magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5`, `pfet_g5v0d10v5` and
`cap_mim_m3_1`) and wires and labels them, a SPICE subcircuit with flat
devices (dummies included), and an xschem symbol whose pins follow the
subcircuit. The library is proved by one block built only from these
primitives, an on-chip quality-factor meter for MEMS resonators (gc_qmeter),
signed off after layout and extraction.

Six primitives exist today (DiffPair, CascodeMirror, Switch, MimArray,
Inverter and GuardRing), and thirty-three block cells and fifteen size-limit
cells are built from them. The rest of the Q-meter is listed as open in
`signoff/pending`.

## Set-up

On a fresh machine with the tools below, these commands are all you need:

```
make signoff    # build every cell and the device tables into build/ and run the short form of the sign-off
make test-after-signoff  # compare the figures of the last sign-off with second methods (runs it first on a fresh clone)
make release-signoff     # the release form of the sign-off: every row at every point
make schematics # netlist the block schematics in xschem/ into build/spice
make block      # compose each block's layout from its built cells into build/gds
make test       # run the tests
make sizing     # print every budget of the plan and check the first sizes
make wiring     # extract the last build and print the wiring capacitance of each port
make rings      # check that each device of the last build lies inside a closed tap ring
make units      # check that each MiM unit and each transistor unit of the last build has its array's or row's size
make netlists   # write every cell's subcircuit and symbol into build/, without Magic
make benches    # netlist the testbenches of xschem/tb into build/benches
```

`make test` writes the netlists and the schematics that its tests read, so it
works on a fresh clone. A fault in an instance table stops the build with one
line that names the table file, the instance and the reason, for example:

```
build: FAILED blocks/gc_ota/instances.toml: instance pair_in: DiffPair: w = -1.0 um is below 0.42 um (kit rule diff/tap.2, least transistor width)
```

Each creates a Python venv in `.venv` on first use and installs the package
into it with KLayout, numpy, sympy and pytest from PyPI.

The project needs these tools on PATH, and `PDK_ROOT` pointing at a folder
that holds `sky130A`:

| tool | used for |
| --- | --- |
| `signoff` | the sign-off: DRC, LVS, extraction, testbenches, faults and the lock of the specification |
| Magic | running the generated Tcl with the kit's magicrc, GDS output |
| netgen, KLayout | called by `signoff` for LVS and DRC |
| ngspice | testbenches and the tests in `tests/cases` |
| xschem | symbols and schematics |
| Python 3.11 | the library (the build itself needs only the standard library) |

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. Today
the run ends in SIGNOFF OPEN, which means that everything that failed is
listed in `signoff/pending`. The sign-off has two forms with the same rows and
limits (see Verification): CI runs the short form, `signoff run
signoff/gc_qmeter.toml`, and a release is cut only when the release form,
`make release-signoff RELEASE=--release`, ends in SIGNOFF PASS.

## Built cells

The cells are declared in the instance tables of the blocks that use them
(`blocks/NAME/instances.toml`) and in `cells/*.toml`. `make` reads every
table and builds each instance that names a cell.

| cell | block | primitive | type | finger or unit W/L (um) | fingers or units per side | body |
| --- | --- | --- | --- | --- | --- | --- |
| gc_ota_pair | gc_ota (input pair) | DiffPair | PMOS | 5 / 1 | 14 | VDD (N-well ring) |
| gc_clock_pair | gc_clock_comparator (input pair) | DiffPair | NMOS | 2 / 1 | 2 | VSS (P-tap ring) |
| gc_hold_cap | gc_peak_compare (hold capacitor, 2 pF) | MimArray | MiM | 10.35 / 10.35 | 3 | VSS (P-tap ring) |
| gc_rect_mirror | gc_peak_compare (rectifier, k = 0.2) | CascodeMirror, wide | NMOS | 1.63 / 1, cascodes 1.63 / 0.5 | 5 : 1 | VSS (P-tap ring) |
| gc_rect_bias | gc_peak_compare (diode of the rectifier's cascode gates VC) | CascodeMirror, simple | NMOS | 1 / 4 | 1 | VSS (P-tap ring) |
| gc_pc_bias_p | gc_peak_compare (IBR diode and the feed of VC) | CascodeMirror, simple | PMOS | 2.5 / 4 | 4 : 4 | VDD (N-well ring) |
| gc_pc_track | gc_peak_compare (OUT to the mirror input in track) | Switch, n | NMOS | 2 / 0.5 | 1 | VSS (P-tap ring) |
| gc_pc_clamp | gc_peak_compare (mirror input to VSS in compare) | Switch, n | NMOS | 1.66 / 0.5 | 1 | VSS (P-tap ring) |
| gc_pc_reset | gc_peak_compare (buffer input to VSS in track) | Switch, n | NMOS | 1.66 / 4 | 1 | VSS (P-tap ring) |
| gc_pc_bin_clamp | gc_peak_compare (clamp of the buffer input, gate on VC) | CascodeMirror, simple bank | PMOS | 5 / 1 | 2 | VDD (N-well ring) |
| gc_pc_buffer | gc_peak_compare (buffer input stage, current-source load) | Inverter, bias | NMOS and PMOS | 0.83 / 1 and 2.5 / 4 | 1 and 2 | both rings |
| gc_pc_inv | gc_peak_compare (PHI_B, SEL_B, RST_B and CMP) | Inverter | NMOS and PMOS | 1 / 0.5 and 2 / 0.5 | 1 | both rings |
| gc_ota_load | gc_ota (output mirror) | CascodeMirror, boosted | PMOS | 5 / 1 | 14 : 14, cascodes 7 : 7 | VDD (N-well ring) |
| gc_ota_shield | gc_ota (shield cascode under the output) | CascodeMirror, simple bank | PMOS | 5 / 1 | 7 | VDD (N-well ring) |
| gc_ota_vsh | gc_ota (one of three VSH diodes) | CascodeMirror, simple | PMOS | 2.5 / 1 | 1 | its own N-well ring, joined to its source in gc_ota |
| gc_ota_tail | gc_ota (tail source) | CascodeMirror, simple bank | PMOS | 5 / 4 | 28 | VDD (N-well ring) |
| gc_ota_bias_p | gc_ota (IBIAS diode and two feeds) | CascodeMirror, simple | PMOS | 5 / 4 | 4 : 4 : 4 | VDD (N-well ring) |
| gc_ota_feed | gc_ota (diode in series with the feed of the NMOS reference) | CascodeMirror, simple | PMOS | 5 / 1 | 4 | VDD (N-well ring) |
| gc_ota_vcn | gc_ota (VCN diode) | CascodeMirror, simple | NMOS | 2 / 2 | 1 | VSS (P-tap ring) |
| gc_ota_vcp | gc_ota (VCP diode) | CascodeMirror, simple | PMOS | 1.5 / 2 | 1 | VDD (N-well ring) |
| gc_ota_bias_n | gc_ota (NMOS reference) | CascodeMirror, wide with taps | NMOS | 5 / 2, cascodes 5 / 1 | 2 : 1 : 1 : 2 : 1 : 2 | VSS (P-tap ring) |
| gc_ota_bias_pc | gc_ota (PMOS reference) | CascodeMirror, wide with taps | PMOS | 5 / 2, cascodes 5 / 1 | 2 : 1 : 1 | VDD (N-well ring) |
| gc_ota_fold | gc_ota (folding sinks) | CascodeMirror, boosted bank | NMOS | 5 / 2, cascodes 5 / 1 | 14 : 14, cascodes 8 : 8 | VSS (P-tap ring) |
| gc_boost_n_pair | gc_ota (NMOS-cascode booster, input pair) | DiffPair | PMOS | 2.5 / 1 | 2 | VDD (N-well ring) |
| gc_boost_n_fold | gc_ota (NMOS-cascode booster, folding sinks) | CascodeMirror, wide bank with taps | NMOS | 2.5 / 2, cascodes 2.5 / 1 | 2 : 2, cascodes 1 : 1 | VSS (P-tap ring) |
| gc_boost_n_load | gc_ota (NMOS-cascode booster, PMOS mirror) | CascodeMirror, wide | PMOS | 2.5 / 2, cascodes 2.5 / 1 | 1 : 1 | VDD (N-well ring) |
| gc_boost_p_pair | gc_ota (PMOS-cascode booster, input pair) | DiffPair | NMOS | 2.5 / 1 | 2 | VSS (P-tap ring) |
| gc_boost_p_fold | gc_ota (PMOS-cascode booster, folding sources) | CascodeMirror, wide bank with taps | PMOS | 2.5 / 2, cascodes 2.5 / 1 | 2 : 2, cascodes 1 : 1 | VDD (N-well ring) |
| gc_boost_p_load | gc_ota (PMOS-cascode booster, NMOS mirror) | CascodeMirror, wide | NMOS | 2.5 / 2, cascodes 2.5 / 1 | 1 : 1 | VSS (P-tap ring) |
| gc_boost_p_comp | gc_ota (MOS capacitor on a PMOS-cascode booster's output, placed twice) | CascodeMirror, simple bank | PMOS | 4 / 4 | 2 | VDD (N-well ring) |
| gc_offset_switch | gc_peak_compare (S_in, S_ref, the two threshold selects and the buffer switch) | Switch, tg | NMOS and PMOS | 2 / 0.5 and 4 / 0.5 | 1 | both rings |
| gc_precharge_switch | gc_peak_compare (HOLD to VPRE) | Switch, tg | NMOS and PMOS | 2 / 0.5 and 4 / 0.5 | 2 | both rings |

The sizes of gc_hold_cap and of every cell of gc_ota and gc_peak_compare
come from the sizing code (see below), and a test holds each cell to the sized
device groups that it draws. The size of gc_clock_pair is still a first
estimate, because the clock comparator is not sized yet
(`gallerycells:part:sizing_clock`). The offset switch is one cell, placed five
times in gc_peak_compare.

Fifteen more cells in `cells/` are built and signed off to show that the
limits of the parameters are clean in DRC and LVS. `cells/size_limits.toml` holds
four pairs: both kinds at the least legal W, L, spacing and clearance, a large
NMOS pair (W/L = 10/4, 8 fingers per side) and a PMOS pair of uneven sizes.
`cells/mirror_limits.toml` holds a standard PMOS mirror at the least legal
sizes, an NMOS mirror of three uneven branches with uneven cascodes, a simple
NMOS bank of one finger at the least legal sizes and a wide PMOS bank of three
uneven branches with taps and uneven cascodes, and
`cells/switch_limits.toml` an NMOS switch at the least legal sizes and a PMOS
switch of three long fingers, `cells/inverter_limits.toml` an inverter at the
least legal sizes and a stage with a current-source load of long, uneven rows,
and `cells/mim_limits.toml` three MiM arrays:
2 x 2 units of the least size at the least spacing, one unit of 2 x 30 um and
one of 30 x 30 um.

Each build writes these files:

| file | contents |
| --- | --- |
| `build/tcl/CELL.tcl` | the Magic script |
| `build/gds/CELL.gds` | the layout, written by Magic |
| `build/spice/CELL.spice` | the subcircuit that LVS compares with the layout |
| `build/xschem/CELL.sym` | the symbol, also committed in `xschem/primitives/` |
| `build/run/CELL/` | the Magic run folder of the cell, with its log |

Cells are built in parallel (`make layout JOBS=N`), one run folder each.

## DiffPair

A DiffPair is a common-centroid pair of two sides, A and B, placed in one row
as D A B B A D. Each side is split into two units of `fingers/2` fingers, and
the dummy (D) at each end is a single finger of the same W and L.

| parameter | meaning | legal values |
| --- | --- | --- |
| `kind` | `"n"` or `"p"` | |
| `w` | finger width, um | at least 1.23 (0.42 is the kit minimum, diff/tap.2) |
| `l` | gate length, um | at least 0.5 (poly.13) |
| `fingers` | fingers on each side | even, at least 2 |
| `spacing` | diffusion gap between units, um | at least 0.30 (diff/tap.15a), default 0.5 |
| `clearance` | gap from the devices to the ring, um | at least 0.37 (diff/tap.15b), default 0.5 |
| `kit` | process kit | `"sky130"` |

W, L, spacing and clearance must lie on a 0.01 um grid, because the kit
generator centres each device and its half-sizes must stay on the 0.005 um
manufacturing grid. The least finger width of 1.23 um comes from the routing:
the drains of A and B and the common source run on three metal2 tracks across
the fingers, and each track lands on the contact stripes with a via1.

| port | layer | connects |
| --- | --- | --- |
| DA, DB | metal2 | drains of side A and side B |
| GA, GB | metal1 | gates of side A (strip along the top) and side B (along the bottom) |
| S | metal2 | common source, and the source and drain of both dummies |
| VSS or VDD | metal1 | the guard ring, the body and the gates of both dummies |

Each dummy has its source and drain on S and its gate on the body rail. Its
source and drain are one net, so it carries no current, and its gate sits at
the rail that turns it off. Because not every terminal is on one net, LVS
keeps the dummies and compares their W and L with the subcircuit. netgen merges
the two dummies of a pair into one device before it compares sizes within 1 %,
so note two limits of this check: one dummy must be more than about 2 % off to
be caught, and equal and opposite errors in the two dummies cancel.

The drain tracks DA and DB run over the same length, from the first drain of
the row to the last, and the gate strips GA (along the top) and GB (along the
bottom) also span the same length, so that both sides see the same wiring. An
n-type pair sits inside a closed P-tap ring (VSS). A p-type pair sits in one
N-well with a closed N-tap ring (VDD).

### Wiring of the built pairs

`make wiring` extracts the last build with `signoff extract` and prints the
wiring capacitance of each port, summed over every extracted capacitor that
touches the port's net (a capacitor between two ports counts on both).
It fails when DA and DB, or GA and GB, are more than 5 % apart. The figures
below are from `make wiring` on commit cc301c6, and the older ones from the
same command on commit a528d02, before the tracks were balanced.

| cell | DA / DB (fF) | GA / GB (fF) | apart | a528d02 DA / DB, GA / GB (fF) |
| --- | --- | --- | --- | --- |
| gc_ota_pair | 15.83 / 15.86 | 18.77 / 18.78 | 0.2 %, 0.1 % | 15.29 / 13.10, 18.12 / 15.84 |
| gc_clock_pair | 2.26 / 2.29 | 2.28 / 2.27 | 1.6 %, 0.4 % | 2.09 / 1.57, 2.23 / 1.62 |
| gc_limit_pair_n_least | 1.89 / 1.92 | 1.43 / 1.40 | 1.7 %, 1.9 % | |
| gc_limit_pair_p_least | 1.89 / 1.91 | 1.42 / 1.39 | 1.5 %, 2.1 % | |
| gc_limit_pair_n_large | 16.09 / 16.10 | 35.23 / 35.80 | 0.1 %, 1.6 % | |
| gc_limit_pair_p_uneven | 4.58 / 4.61 | 4.59 / 4.55 | 0.6 %, 0.8 % | |

Tying the dummies to S adds capacitance to S. `python -m gallerycells.wiring
NETLIST --measure S --bias ...` simulates the whole capacitance on one port
in ngspice (AC at 1 MHz, tt, 27 C, every other port held at its bias,
devices and wiring included). On the netlists extracted from commits a528d02
and cc301c6 it gives:

| cell | bias (V) | S before | S with the dummies on it |
| --- | --- | --- | --- |
| gc_ota_pair | VDD 3.0, S 1.63, GA and GB 0.15, DA and DB 0.5 (36.5 uA a side) | 195.3 fF | 207.9 fF |
| gc_clock_pair | VSS 0, S 0.5, GA and GB 1.5, DA and DB 2.0 (1.05 uA a side) | 18.1 fF | 23.9 fF |

Of the 12.6 fF added on gc_ota_pair, 3.9 fF is wiring and the rest is the
dummies' junctions and gate overlaps. This is harmless for both circuits.
A differential input moves the two sides in opposite directions, so S stays
still and its capacitance takes no part in the differential gain or the UGF.
It sets only the pole of the common-mode path at about 2 gm / (2 pi C_S). With
the OTA pair's 357 uS a side (the sizing's figure at ss, 125 C, 3.0 V) this
pole moves from about 580 MHz to 550 MHz, far above the 20 MHz least UGF. In
the clock comparator the extra 5.8 fF only slows the tail's answer to a
common-mode step, and the comparator is still to be sized with it
(`gallerycells:part:sizing_clock`).

Each generator refuses an illegal size with a `SizeError` that names the
parameter, the limit and the kit rule, for example:

```
>>> from gallerycells import DiffPair
>>> DiffPair(kind="n", w=2.0, l=0.45)
SizeError: DiffPair: l = 0.45 um is below 0.5 um (kit rule poly.13, least gate length of a 5 V transistor)
```

A kit other than sky130 is refused with a `KitError`.

## CascodeMirror

A CascodeMirror is a mirror row with a cascode row stacked on it. Each row is
a line of single-finger units of one W, the mirror row at length `l` and the
cascode row at `cascode_l`, with a dummy at each end. The branches are
interleaved about the centre of each row: half of each branch's fingers on
the left, mirrored on the right, and the odd finger of a branch in the middle
(5 : 1 gives A A A B A A). The mirror row's middle nodes run up to the
cascode sources on vertical metal1 straps beyond the right-hand dummies, and
the gate straps sit next to them. Both rows sit in one ring.

| parameter | meaning | legal values |
| --- | --- | --- |
| `kind` | `"n"` or `"p"` | |
| `w` | finger width of both rows, um | see below |
| `l`, `cascode_l` | gate length of the mirror and the cascode row, um | at least 0.5 (poly.13), and `cascode_l` is left out only in a simple mirror |
| `branches` | fingers of each branch in the mirror row, the input first | at least two branches (one in a bank or a simple mirror, which is then a diode) of at least one finger |
| `cascode_fingers` | fingers of each branch in the cascode row | as many counts as branches, default `branches` |
| `variant` | how the gates are tied, see below | `"standard"`, `"wide"`, `"boosted"` or `"simple"` |
| `bank` | mirror gates on the pin VB, every branch an output | `false` (default) or `true`, not with `"standard"` |
| `taps` | middle nodes as ports | `false` (default) or `true`, not with `"simple"` |
| `spacing`, `clearance` | as in DiffPair | at least 0.30 and 0.37 |

The least W comes from the taller row, where each net needs a metal2 track
across the fingers. The cascode row holds the source and the drain of each
branch, which gives 1.63 um for two branches, 0.8 um more for each further
branch and 0.83 um for a bank of one. A simple mirror has S and one drain for each branch, which gives
0.83 um for one branch and 0.4 um more for each further branch.

| variant | mirror gates | cascode gates | gate ports |
| --- | --- | --- | --- |
| `standard` | middle node of the input branch (XIN) | IN | none |
| `wide` | IN | one bias pin | VC |
| `boosted` (two branches) | IN | a pin for each branch, the first branch's strip above the cascode row and the second's below | VC and the drain name (VCIN and VCOUT), and the middle nodes for the boosters to sense |
| `simple` | IN | none, as there is no cascode row | none |

A simple mirror is the mirror row alone. Its fingers drain straight onto IN
and the outputs, and the gate strap runs to the IN track of the mirror row.

A bank has no input branch. Every branch is an output (OUT for one branch, and
OUT1, OUT2 and so on for more), and the mirror gates take their level from the
pin VB, which is labelled on the metal1 gate strip below the mirror row. A bank
can have a single branch. The middle nodes are named after the drains (XOUT1),
and so are the cascode gate pins of a boosted bank (VCOUT1 and VCOUT2). A
standard mirror cannot be a bank, because its cascode gates sit on IN.

With `taps`, the middle nodes are ports, labelled on the mirror row's tracks
(a boosted mirror always has them). The ports follow the order of this table:

| port | layer | connects |
| --- | --- | --- |
| IN | metal2 | drain of the input branch (not in a bank) |
| OUT, or OUT1, OUT2 and so on | metal2 | drain of each output branch |
| XIN, XOUT and so on | metal2 | middle node of each branch (with taps, and always when boosted), on the mirror row's tracks |
| VC, or VC and the drain name | metal1 | cascode gates, as the variant gives |
| VB | metal1 | mirror gates (bank only) |
| S | metal2 | sources of the mirror row and both of its dummies |
| VSS or VDD | metal1 | the ring, the body and the gates of all dummies |

The dummies of the mirror row have source and drain on S, and those of the
cascode row on the middle node of the first branch (XIN, or XOUT1 in a bank of
several branches), each with its gate on the body rail, so LVS compares their
size as in DiffPair. The block joins S to the rail. The same limits of the LVS
check hold here: netgen merges the two dummies of a row before it compares
sizes within 1 %.

## Switch

A Switch connects A and B through an NMOS, a PMOS or a transmission gate
(`kind` = `"n"`, `"p"` or `"tg"`). Each transistor kind is one row of
`fingers` single-finger units with a dummy of half the width at each end, in a
ring of its own. A dummy has source and drain on A or on B, and its gate on
the inverse phase. When the switch opens, each dummy turns on and draws the
channel charge of half the switch, which is what the switch releases on that
side if its charge splits evenly between A and B. In a transmission gate the PMOS
row sits to the right of the NMOS row, with its switch gates below and its
dummies on top, and metal2 joins PHI and PHIB between the two rings.

| parameter | meaning | legal values |
| --- | --- | --- |
| `kind` | `"n"`, `"p"` or `"tg"` | |
| `w` | finger width, um (the NMOS width of a transmission gate) | half of it at least 0.83 and on the 0.01 um grid |
| `p_w` | PMOS finger width of a transmission gate, um | as `w`; only for `"tg"` |
| `l` | gate length, um | at least 0.5 (poly.13) |
| `fingers` | switch fingers of each kind | at least 1 |
| `spacing`, `clearance` | as in DiffPair | at least 0.30 and 0.37 |

| port | layer | connects |
| --- | --- | --- |
| A, B | metal2 | the two ends of the switch and the dummy on each end |
| PHI | metal1 | NMOS switch gates and PMOS dummy gates |
| PHIB | metal1 | PMOS switch gates and NMOS dummy gates |
| VDD, VSS | metal1 | the rings, one port for each kind that the switch holds |

A transmission gate conducts while PHI is high. The dummies are never all on
one net, so LVS compares every dummy of a switch one by one.

## Inverter

An Inverter drives OUT from IN with an NMOS row and a PMOS row side by side,
each in its own ring with a dummy of full size at each end. The NMOS sources
sit on SN and the PMOS sources on SP, so that a block ties them to the rails.
Each dummy has its source and drain on its row's source net and its gate on
the body, so it stays off and LVS compares its size. With `load = "bias"` the
PMOS gates take the pin VB instead of IN: the PMOS row is then a current-source
load, and the stage trips where its NMOS row sinks the load current, a level
that does not follow VDD.

| parameter | meaning | legal values |
| --- | --- | --- |
| `w_n`, `w_p` | finger width of each row, um | at least 0.83, on the 0.01 um grid |
| `l_n`, `l_p` | gate length of each row, um | at least 0.5 (poly.13) |
| `fingers_n`, `fingers_p` | fingers of each row | at least 1 |
| `load` | `"inverter"` or `"bias"` | |
| `spacing`, `clearance` | as in DiffPair | at least 0.30 and 0.37 |

| port | layer | connects |
| --- | --- | --- |
| IN | metal1 | NMOS gates, and the PMOS gates of an inverter, joined on metal2 across the rings |
| VB | metal1 | PMOS gates of a `"bias"` stage |
| OUT | metal2 | the drains of both rows, on one track across both rings |
| SN, SP | metal2 | the sources of each row and its dummies |
| VDD, VSS | metal1 | the rings |

## MimArray

A MimArray is a square array of MiM capacitor units
(`sky130_fd_pr__cap_mim_m3_1`) of one size, each drawn by the kit generator
with nx and ny of 1. The active units sit inside one ring of dummy units of
the same size, so `units` = 3 gives 3 x 3 active units in a 5 x 5 array. The
array sits inside a P-tap ring (VSS).

| parameter | meaning | legal values |
| --- | --- | --- |
| `w`, `l` | plate width and length of one unit, um | 2 to 30 (the generator's wmin, lmin, wmax and lmax) |
| `units` | active units on a side | a whole count of at least 1 |
| `spacing` | gap between the bottom plates of neighbouring units, um | at least 1.2 (capm.2b), default 1.2 |
| `kit` | process kit | `"sky130"` |

W, L and spacing must lie on a 0.01 um grid, for the same reason as in
DiffPair. The capacitance between TOP and BOT is units^2 x (2.00 fF/um^2 x
W L + 0.19 fF/um x 2 (W + L)), with the area and perimeter figures of the
kit generator (carea and cperi). `MimArray.capacitance` returns it in fF.

| port | layer | connects |
| --- | --- | --- |
| TOP | metal4 | top plates of the active units |
| BOT | metal3 | bottom plates of every unit, dummies included |
| VSS | metal1 | the guard ring and the top plates of the dummies |

The gaps between the bottom plates are filled with metal3, which joins every
bottom plate into one sheet. A metal4 strap runs over each column of top
plates. In the active columns the strap joins the active units, and a metal4
bus in each gap between two active rows joins the columns. The bus passes
between the generator's bottom-plate contacts (metal4 on via3 beside each
unit) at the 0.4 um spacing of wide metal4 (m4.5ab). The dummies' straps run
out to the ring, where a via stack (`gallerycells.vias.stack`) takes each of
them down to the ring's metal1. The ring is held far enough from the array
that the metal3 of these stacks stays 1.34 um from every MiM cap (capm.11 in
Magic's full rules, which is stricter than the KLayout deck).

Each dummy has its top plate on VSS and its bottom plate on BOT. Its plates
are on different nets, so LVS keeps every dummy and compares its size with the
subcircuit. A dummy with both plates on one net would be dropped by LVS and
never checked. The block that uses the array joins BOT to VSS. The
subcircuit lists the top plate first, as signoff's LVS requires, with one line
per unit:

```
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10.35 L=10.35
XCD1 VSS BOT sky130_fd_pr__cap_mim_m3_1 W=10.35 L=10.35
```

Note a limit of the LVS check. netgen merges the units that share both nets
and compares their summed plate area within 1 %. One unit of N in parallel is
caught only when its area is more than about N % off, which is 9 % for an
active unit of gc_hold_cap and 16 % for a dummy. The unit check stands in for
this: `make units` reads every built MiM array of the instance tables with
KLayout and fails when a capm shape is not a rectangle of the array's W and L
(within 0.0025 um) or when the array does not hold (units + 2)^2 of them.

```
gc_hold_cap.gds: 25 MiM units of 10.35 x 10.35 um: pass
unitcheck: FAILED gc_hold_cap.gds: MiM unit at (4.855, 5.375) is 9.310 x 10.350 um, drawn for 10.35 x 10.35 um
```

A missing or unreadable GDS fails too. The LVS limit stays open in
`signoff/pending` as a `tool:` row.

### Capacitance of gc_hold_cap

| figure | TOP to BOT (fF) |
| --- | --- |
| formula above | 1999.0 |
| ngspice, the subcircuit with the kit models (tt) | 1984.5 |
| ngspice, the netlist of `signoff extract` | 2094.9 |

The kit model uses 2.00 fF/um^2 over (W + 0.15 um) x (L + 0.15 um) and no
perimeter term, so it lies 0.7 % below the formula. `tests/test_mimarray.py`
holds the two within 2 %. The extracted figure comes from `python -m
gallerycells.wiring build/extracted/gc_hold_cap.spice --measure TOP --bias
TOP=0,BOT=0,VSS=0`, which gives 2097.6 fF on TOP, less the 2.7 fF from TOP to
VSS. It is the model's 1984.5 fF plus 110.4 fF of wiring capacitance from TOP
to BOT. Of that, about 91 fF is
Magic's overlap of the generator's own metal4 top plate with the metal3
bottom plate under it (10.1 fF for one unit extracted alone). The MiM plate
between them is not counted as a shield, because the tech file orders its
plane after metal5, so read the extracted figure as an upper bound. The cell
covers 4315.5 um^2.

## GuardRing

GuardRing draws a closed ring whose inner edge lies on a given box: a P-tap ring
(`"ptap"`, net VSS) or an N-tap ring in an N-well that covers the ring and
everything inside it (`"nwell"`, net VDD). The tap is 0.41 um wide by default
and may not be narrower (a 0.17 um contact with 0.12 um of tap on each side,
licon.1 and licon.7). The ring carries local interconnect and metal1 all
round.

## Ring check

Extraction cannot see a missing guard ring, so the ring check looks for it in
the layout. It reads a GDS file with KLayout, flattens the top cell and finds
each transistor gate (poly over diff) and each MiM capacitor (a capm shape).
Each device must lie wholly inside a closed tap ring of its kind:

| device | found as | ring |
| --- | --- | --- |
| NMOS | gate outside the N-well | P-tap (tap with psdm) |
| PMOS | gate inside the N-well | N-tap (tap with nsdm, inside the N-well) |
| MiM capacitor | capm shape | P-tap |

A ring is closed when its merged tap shapes form a polygon with a hole, and
the device must lie inside that hole. A device may touch the inner edge of the
ring but may not cross it. A ring with a gap of one 0.005 um grid step has no
hole, and neither has a ring whose sides meet only at their corners. All the
devices that such a ring was meant to hold fail.

To check the last build, run `make rings`, or name the files yourself:

```
python -m gallerycells.ringcheck build/gds/*.gds
```

The command prints one line per file with the devices of each kind, the
closed rings of each kind and the verdict, and then each failure on stderr.
A failure names the file and the centre of the device in um:

```
gc_ota_pair.gds: 30 devices (NMOS 0, PMOS 30, MiM 0), closed rings (P-tap 0, N-tap 1): pass
ringcheck: FAILED build/gds/gc_clock_pair.gds: NMOS gate at (0.79, 1) is not inside a closed P-tap ring
```

It exits with 1 when any file fails. A file is refused, and counts as failed,
when it is missing, when it is not a readable binary GDS, when it has no top
cell or more than one, or when it holds no transistor and no MiM capacitor. A
gate that lies partly in N-well also fails. Note that the check looks only at
the shape of the rings. Their width, contacts and net are left to DRC and LVS.

## Unit check

LVS has the same limit on transistor rows as on MiM arrays (see MimArray):
netgen merges the parallel fingers of a branch, so one finger of the 14 of a
gc_ota_fold branch drawn at 0.9 W moves the branch by 0.71 % and passes LVS,
and so would a finger of gc_ota_load (14 a side) or gc_ota_tail (28). Beside
the MiM arrays, `make units` reads every built cell of DiffPair,
CascodeMirror, Switch and Inverter rows in the instance tables. It measures
each kit device instance that the primitive placed from the layout itself:
every gate (poly over diffusion) gives W along the poly and L between the
source and drain on its two sides, and the gates inside one instance's
diffusion are its fingers. Each instance, by the name that Magic wrote for
it, must have the W, L and finger count of its row within 0.0025 um. Each
primitive's `unit_rows()` writes those from the instance table's sizes, not
from the generator's parameters (a switch's dummies at half width). A unit
with unequal gates, a gate in no unit, a missing unit or one in no row fails
too.

```
gc_ota_fold.gds: 48 transistor units (rows: mirror 30, cascode 18): pass
unitcheck: FAILED gc_ota_fold.gds: unit M1 of the mirror row at (4.37, 2.25) is W 4.500 L 2.000 um, 1 finger, drawn for W 5 L 2 um, 1 finger
```

The second line is the fault `bank_finger_width` (section Verification); on its patched copy
`signoff run --only lvs` passed all 49 cells. The LVS limit stays open as
the `tool:` row `gallerycells:tool:transistor_unit_size`.

Run it on the last build with `make units`, or name the folder yourself with
`python -m gallerycells.unitcheck --gds build/gds`. It prints one line per
cell and each failure on stderr, and exits with 1 when any cell fails; a
missing or unreadable GDS counts as failed.

## Sizing

`gallerycells.sizing` recomputes every budget of the plan, from the
comparator gain floor to the compare speed, and gives the first sizes of the
OTA, the rectifier, the switches and the output buffer. It reads its device
data from three tables in `tables/` (both devices, and the on-conductance of
both at L = 0.5 um for the switches), which `make tables` sweeps again in
ngspice (one thread per run, ten runs in parallel). `make sizing` prints the budgets, the sizes and the
checks of the design review's fixes (output swing, mirror pole, charge on
HOLD and compare speed), and fails when a check is not met. The sizes are
copied into the instance tables, and a test holds the tables to the code.
`doc/sizing.rst` is the user guide, with every figure and the command that
made it.

A row of an instance table that names a part is a sizing row. It carries
sizes only, the build reads it but does not draw it, and the build refuses it
if it also names a cell.

## gc_ota

gc_ota, the gain-boosted folded-cascode OTA, is drawn in xschem from the
primitive symbols (`xschem/gc_ota.sch`). `make schematics` netlists it into
`build/spice/gc_ota.spice` with the committed symbols of `xschem/primitives/`,
and `make block` composes its layout (see Blocks). The binding rows
`ota_dc_gain` and `ota_ugf` are measured by the `ota_ac` testbench
(`benches/ota_ac.spice`) on the extracted layout. In the release form of
the sign-off on commit 511eb60 the layout meets both rows at all 45 points of
the corners and the `at` grid: 110.5 dB and 27.3 MHz at the worst points.
The bench also prints the gain 100 mV below the lowest track level and the
supply current, and `ota_booster` the lowest booster loop margin, which three
rows of the project's own hold (93.25 dB, 226.5 uA to 246.6 uA and 56.9
degrees in the same run). `doc/gc_ota.rst` describes the circuit, the
testbench and every figure.

## gc_peak_compare

gc_peak_compare, the offset-cancelling peak detector and comparator around
gc_ota, is drawn in xschem from primitive symbols and gc_ota
(`xschem/gc_peak_compare.sch`); its layout is not built yet. Its smoke bench
is an xschem testbench, `xschem/tb/peak_smoke.sch`, which `make benches`
netlists into `build/benches/peak_smoke.spice`; the committed copy
`benches/peak_smoke.spice` says on its first line that it is generated, and
signoff's rebuilt check holds it to the schematic (`make bench-decks`
refreshes it). `tests/test_peak_smoke.py` runs it at three points and runs the
device-voltage check on its transient:

```
python -m gallerycells.voltages RAW DECK CELL.spice...  # largest |Vds|, |Vgs|, |Vgb| of every thick-oxide device
```

The binding row `peak_loop_pm` (the track loop's phase margin, at least 50
degrees) is measured by the `peak_loop` testbench, also an xschem testbench
(`xschem/tb/peak_loop.sch`, netlisted into `benches/peak_loop.spice`). It
breaks the loop between the pins OTAP and HOLD with a Middlebrook probe, at
both threshold troughs and at 0.12 uA and 6 uA of rectifier current, and
prints `pm_deg`, the lowest margin of the four cases. While the cell has no
layout it runs on the schematic, with its cells' schematics. With the built
cells extracted, the loop is unstable and the offset rows fail. To run it on
the schematic:

```
signoff sim signoff/gc_qmeter.toml peak_loop --schematic    # all corners and points
```

The four offset rows (the residual after offset cancellation at each
threshold, with and without mismatch) are measured by the `peak_offset`
testbench (`xschem/tb/peak_offset.sch`, netlisted into
`benches/peak_offset.spice`). It runs one transient of repeated precharge,
track and compare cycles of one sample, pauses at each latch instant, and
sets the reference of the next cycle from what CMP did, until it finds the
reference at which CMP flips. It prints the trip level less the true trough
at each threshold. While the cell has no layout it runs on the schematic,
with its cells' schematics. With the built cells extracted, the loop is
unstable and the offset rows fail. To run it on the schematic:

```
signoff sim signoff/gc_qmeter.toml peak_offset --schematic    # the short form: 10 points, 10 samples at two corners
```

At the start of compare OUT is preset for a short delay to a replica just
below the buffer's trip, so that the reference at which CMP flips lies at
the OTA's DC offset. `tests/test_peak_compare_error.py` holds that: it runs
`tests/cases/peak_compare_error.spice` (HOLD held by a source, OUT railed low
in late track), finds the DC offset by a DC sweep and the reference at the
latch by bisecting it over transients, and fails when they differ by
0.2 mV or more.

`doc/gc_peak_compare.rst` gives the ports, phases and sizes, the smoke, loop
and offset results and what stays open.

## Blocks

A block's layout is composed from its built cells by `gallerycells.block`
(`make block`). The composer reads three things:

| input | what it gives |
| --- | --- |
| `blocks/NAME/floorplan.toml` | rows of instances from the bottom up, placed left to right a `gap` apart (um), the nets left `open` (taps that the schematic leaves unconnected), and the `pairs` of nets that must carry the same wiring capacitance |
| `build/spice/NAME.spice` | the block's connectivity, netlisted by xschem from `xschem/NAME.sch` |
| `build/run/CELL/layout/` | each built cell's Magic layout, its port labels and its metal |

Each cell is placed unrotated as a Magic subcell. Every pin leaves its cell on
a metal4 column, from a via stack that lands on the pin's metal1 strip or
metal2 track where the stack clears the cell's other metal, up or down to the
routing channel next to its row. In the channel a net runs on a horizontal
metal3 track. Tracks are assigned by the left edge of each net's span, so no
two nets share a track where their spans overlap, and the channel grows with
its tracks. A net that reaches two channels is joined by a metal4 spine beside
the rows, on the side where its pins lie. The block's ports leave on metal3 at
its left edge, where they are labelled and made ports, and every other routed
net carries a label of its name. A net that cannot be routed, a pin that the
cell does not have, a net with one pin that the floorplan does not leave open,
an instance that the floorplan misses or places twice, and a missing or
garbled floorplan each stop the build with a line that names them.

After routing, the composer extracts the block with C only, flattened as
signoff extracts it, and lengthens the track of the lighter net of each pair
by its deficit, up to six times, until every pair lies within 2 %. It prints
each attempt, and then each net's routed length and via stacks. `make wiring`
holds every pair within 5 % on signoff's own extraction.

gc_ota is the first block. On commit 2aaf9a1 (see `doc/gc_ota.rst`,
Layout), `make block` composes it in four attempts to 245.4 x 131.2 um, with
43 nets on 67 tracks in seven channels, and the balancing adds about 80 um to
the width. The picture below was written by `python -m gallerycells.picture
build/gds/gc_ota.gds doc/pictures/gc_ota.png`, which names itself inside the
file.

![gc_ota layout](doc/pictures/gc_ota.png)

## Verification

The sign-off has two forms. Both hold the same rows with the same limits and
judge the same design, and they differ only in the points at which each row
runs:

| configuration | includes | points | run by |
| --- | --- | --- | --- |
| `signoff/gc_qmeter.toml` | `signoff/gc_qmeter.limits.toml` (short form) | each row at ten points: tt; ss at 125 C, 3.0 V; sf at 125 C, 3.0 V and 5.5 V; sf at -40 C, 3.0 V and 5.0 V; ff at 125 C, 3.0 V and 5.5 V; fs at 125 C, 5.5 V; ff at -40 C, 5.5 V; 10 mismatch samples at sf, -40 C, 3.0 V and at ff, -40 C, 5.5 V | CI, `make signoff` |
| `signoff/gc_qmeter_release.toml` | `signoff/gc_qmeter_release.limits.toml` (release form) | every row at five corners over the whole supply and temperature range (45 points), 40 mismatch samples at each corner | `make release-signoff`, before a release and when a block changes |

The two limits files are copies of the locked specification, which `signoff`
compares with the lock. Both configurations also include
`signoff/gc_qmeter_design.toml`, which lists the built cells (with
`parasitics = "rc"`), the testbenches, the rebuilt views and the faults, so
these are written once. The rows of the project's own on gc_ota
(`ota_booster_pm`, `ota_low_gain` and `ota_supply`) stand in each
configuration, at the short form's points in one and over the whole range in
the other. On commit 511eb60 the release form took 34 minutes on eight
cores: 19 for the testbench rows (245 runs of `peak_offset`, 45 each of
`ota_ac`, `ota_booster` and `peak_loop`) and 15 for the faults, most of
which is `tail_quarter` running `ota_ugf` at its 45 points one after the
other. It was not run on two cores, where the testbench rows, which run in
parallel, would take about four times as long. A release needs `make
release-signoff RELEASE=--release` to end in SIGNOFF PASS.

The rebuilt check holds the committed
symbols in `xschem/primitives/` to the ones just built, the committed
device tables in `tables/` to the ones that `make tables` just swept, and the
committed testbench decks in `benches/` to the ones that `make benches` just
netlisted. After a
change to a primitive, run `make symbols`, and after a change to the sweep,
run `make device-tables`, then commit the result.

Ten planted faults are run on every build, each a patch in `tests/faults/`
that a copy of the project takes before it is built again:

| fault | what the patch does | caught by |
| --- | --- | --- |
| `pair_spacing` | places the units of every row a quarter of the drawn spacing apart | DRC |
| `dummy_width` | draws the left dummy of every pair at 0.9 W | LVS |
| `mirror_dummy_width` | draws the left dummy of both rows of every mirror at 0.9 W | LVS |
| `switch_dummy_width` | draws the A-side dummy of every switch at 0.9 of its half width | LVS |
| `inverter_dummy_width` | draws the left dummy of both rows of every inverter at 0.9 W | LVS |
| `ring_deleted` | leaves out the guard ring of gc_clock_pair | the ring check (`make rings`) |
| `mim_dummy_width` | draws the corner dummy of every MiM array at 0.9 W | the unit check (`make units`) |
| `bank_finger_width` | draws one finger of gc_ota_fold's XOUT1 branch at 0.9 W | the unit check (`make units`) |
| `tail_quarter` | draws the tail of gc_ota at a quarter of its width in the instance table | the `ota_ugf` row |
| `booster_short` | makes the composer route booster A's output pin on FA instead of GCA | LVS |

`.ci/run` installs what it uses and checks that the tools are present. It
then runs `make test` on the clean tree before anything else is built, builds
the cells, netlists the schematics and the testbenches, composes the blocks, runs `make wiring`,
`make rings` and `make units`, builds the device tables, and runs `make sizing` and `signoff run
signoff/gc_qmeter.toml` whole. After the sign-off, `make test-after-signoff`
runs the tests of `tests/after_signoff/`, which compare the figures of
signoff's runs at tt and at sf, 125 C, 5.5 V with second methods on the same
netlists (the gain of gc_ota against Gm/Gout, its booster margins against a
closed-loop method, the track loop's margin against the closed loop and a
reversed probe, the mirror pole and the charge on HOLD against the sizing, and
the residual with 100 mV planted between HOLD and OTAP). CI then prints the open
items and the wall time of each step. The step times are kept in
`doc/ci_budget.rst`, and the findings of the design review of the plan with
the test or run that covers each are in `doc/design_review.rst`.

## Repository

| path | contents |
| --- | --- |
| `src/gallerycells/` | primitives, the shared rows, tracks and via stacks, the cell builder, the Magic reader, the wiring sums and the ring check |
| `src/gallerycells/sizing/` | budgets, device tables and first sizes |
| `tables/` | device tables of nfet_g5v0d10v5 and pfet_g5v0d10v5, generated by `make tables` |
| `blocks/NAME/instances.toml` | instance table of each block |
| `cells/` | instance tables of cells that no block uses, such as the size limits |
| `xschem/` | block schematics (`gc_ota.sch`) |
| `xschem/primitives/` | generated symbols of the built cells |
| `benches/` | ngspice testbenches that signoff runs (`ota_ac.spice`) |
| `signoff/` | the two sign-off configurations, the design file that both include, the copies of the locked specification and `pending` |
| `tests/` | pytest tests, `after_signoff/` (tests that read signoff's runs), `cases/` (inputs the project writes), `faults/` (planted bugs) |
| `doc/` | sizing guide, the gc_ota guide, CI budget and the design review table |
