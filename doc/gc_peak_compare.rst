gc_peak_compare
===============

gc_peak_compare is the heart of the Q-meter. One OTA, gc_ota, works as a
negative-peak detector in track and as a comparator in compare. In track the
loop stores on the hold capacitor the trough of the input less the OTA's
offset; in compare the same offset adds back, so the decision is the sign of
the true trough less the selected threshold. ``xschem/gc_peak_compare.sch``
places only the symbols of primitive cells and of gc_ota. Its layout is not
built yet, so the cell row ``gallerycells:cell:gc_peak_compare`` stays in
``signoff/pending``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - purpose
   * - VDD, VSS
     - supply
     - 3.0 V to 5.5 V
   * - IBIAS
     - input
     - 10 uA sunk, the OTA's bias (gc_ota's own pin)
   * - IBR
     - input
     - 5 uA sunk, the reference of the rectifier's cascode bias and of the
       buffer's load; gc_qmeter's bias distribution gives it from IBIAS
   * - VIN
     - input
     - resonator signal, centred on VCM
   * - VTH1, VTH2
     - input
     - thresholds, 0.05 VDD and 0.408 VDD
   * - VPRE
     - input
     - precharge level of HOLD, VDD/2 through at most 20 kohm
   * - PHI, RST, SEL
     - input
     - phases, digital at VDD: PHI = 1 tracks, RST = 1 precharges, SEL = 1
       selects VTH2
   * - HOLD, OTAP
     - inout
     - hold node and OTA non-inverting input, joined outside the cell
   * - CMP
     - output
     - 1 when the stored trough lies above the selected threshold; valid in
       compare, 0 in track

IBR is a pin of the cell that gc_qmeter's pin list does not have: gc_qmeter's
bias distribution derives it from IBIAS. The symbol
``xschem/gc_peak_compare.sym`` has the pins in this order, and
``tests/test_schematics.py`` holds the order to the netlisted ports.

Phases
------

.. list-table::
   :header-rows: 1

   * - phase
     - PHI
     - RST
     - closed
     - what happens
   * - precharge
     - 1
     - 1
     - S_in, track switch, precharge switch, buffer-input reset
     - HOLD is set to VPRE
   * - track
     - 1
     - 0
     - S_in, track switch, buffer-input reset
     - OTA N follows VIN; OUT drives the rectifier mirror, which pulls HOLD
       down to the trough less the offset
   * - compare
     - 0
     - 0
     - S_ref, the select switch of SEL, mirror clamp, buffer switch; for the
       preset delay after PHI falls also both preset switches
     - OTA N takes the threshold; the mirror input is held at VSS, so the
       OTA is open loop and OUT goes to the buffer. During the preset delay
       (about 80 to 150 ns) OUT and the buffer input sit on the trip
       replica, just below the buffer's trip

Circuit and sizes
-----------------

The sizes are the rows of ``blocks/gc_peak_compare/instances.toml``, which
``gallerycells.sizing`` checks (``make sizing``) and
``tests/test_sizing_design.py`` holds to the groups of the sizing.

- Offset switch and threshold select: four ``gc_offset_switch``
  transmission gates (NMOS 2/0.5 um, PMOS 4/0.5 um, half-size dummies on the
  inverse phase). S_in joins VIN to OTA N on PHI and S_ref joins the selected
  threshold on PHI_B. The select gates pass VTH1 on SEL_B and VTH2 on SEL.
- Rectifier: ``gc_rect_mirror``, a wide-swing NMOS cascode mirror 5:1
  (k = 0.2) with its middle nodes as ports (XIN for the level shift's gate).
  Its units are 1.63/1 um, the least width that the cascode
  row's four tracks allow, with cascodes of 1.63/0.5 um; the smaller
  mirror-node capacitance shortens the tail after the trough (row B1
  below). Its cascode gates VC come from ``gc_rect_bias``, a 1/4 um NMOS
  diode at 5 uA, fed from IBR by ``gc_pc_bias_p``.
- Level shift ``gc_pc_shift`` (review row D2): a common-gate PMOS of ten
  10/0.5 um fingers from OUT to the node X, its gate on XIN and its well on
  OUT. It carries a standing 1.25 uA to the sink ``gc_pc_shift_sink`` (a
  5/4 um NMOS mirror 1:1 whose diode ``gc_pc_feed_p`` feeds from IBR), so
  OUT sits a VSG above XIN: 0.68 V at least where the rectifier's current
  is a hundredfold below its least (``make sizing``), out of the OTA's
  low-gain region, and at most 1.67 V at 6.2 uA of rectifier current
  (sf, -40 C, 3.0 V), where a diode in its place would reach 2.26 V. The
  OTA sources the standing current in both phases, because in compare the
  sink still draws it through the shift, so its share of the input offset
  is stored in track and cancelled in compare.
- Track switch ``gc_pc_track`` (NMOS 2/0.5 um) from X to the mirror input
  on PHI, and the clamp ``gc_pc_clamp`` (NMOS 1.66/0.5 um) from the mirror
  input to VSS on PHI_B.
- Precharge switch ``gc_precharge_switch`` (two 2/0.5 um NMOS and two 4/0.5
  um PMOS fingers) from VPRE to HOLD on RST, and the hold capacitor
  ``gc_hold_cap`` (2 pF, nine MiM units and a ring of dummies).
- Output buffer: a fifth ``gc_offset_switch`` joins OUT to the buffer input
  BIN on PHI_B only, so that the buffer is not on the mirror node in track
  (row B2). ``gc_pc_reset`` (NMOS 1.66/4 um, long, so that BIN falls
  slowly) holds BIN at VSS in track. ``gc_pc_buffer`` is a common-source
  stage: an NMOS of 0.83/1 um with a PMOS load of two 2.5/4 um fingers that
  mirrors IBR to 2.5 uA, so it trips at the absolute level where the NMOS
  sinks 2.5 uA (row B3). ``gc_pc_inv`` makes CMP from its output.
- Buffer-input clamp ``gc_pc_bin_clamp``: two 5/1 um PMOS from BIN to VSS
  with their gate on VC. Through the closed buffer switch it holds OUT in
  compare below about VC plus a PMOS threshold, so the OTA does not rail and
  its boosters do not saturate (row V1).
- Preset (review row D3): two ``gc_offset_switch`` in series join the
  buffer input, and through the buffer switch OUT, to the trip replica
  ``gc_pc_replica`` (two of the buffer's 0.83/1 um input device as a diode,
  fed 1.25 uA by ``gc_pc_feed_p``, half the buffer's current, so it sits
  30 to 60 mV below the trip and CMP stays 0). The first switch closes on
  PHI_B, the second opens on D, PHI delayed: a second ``gc_pc_buffer``
  with PHI at its input charges DS, loaded by the MOS capacitor
  ``gc_pc_delay_cap`` (two 5/4 um NMOS, about 116 fF), from its 2.5 uA
  load after PHI falls, and two ``gc_pc_inv`` make D and DB from it. OUT is
  not parked off its rail in late track, where the rectifier would still
  draw from HOLD.
- Inverters ``gc_pc_inv`` (NMOS 1/0.5 um, PMOS 2/0.5 um) make PHI_B, SEL_B,
  RST_B, D and DB.

``gc_pc_buffer`` and ``gc_pc_inv`` are cells of the primitive ``Inverter``
(``src/gallerycells/inverter.py``): an NMOS row and a PMOS row, each in its
own ring with a dummy of full size at each end whose source and drain sit on
the row's source net (SN, SP) and whose gate sits on the body, so LVS
compares its size. With ``load = "bias"`` the PMOS gates take the pin VB. Its
cells at the limits of the parameters are ``gc_limit_inv_least`` and
``gc_limit_inv_bias_long`` (``cells/inverter_limits.toml``), and the fault
``inverter_dummy_width`` (one dummy of each row at 0.9 W) is caught by LVS.

Sizing checks
-------------

``make sizing`` on this commit prints, besides the OTA's checks:

.. list-table::
   :header-rows: 1

   * - check
     - figure at the worst condition
     - limit
   * - S_in at each trough level and the track switch: their pole over the
       loop crossover k gm / C_H (row B2)
     - 53.4 (S_in at 1.224 V, ss, 125 C, 3.0 V: 3.58 kohm into 147 fF)
     - at least 10
   * - OTA N settled by the latch instant through the select switch and
       S_ref, from a step of VDD plus the channel charge of both switches
     - 2380 time constants (tau 1.05 ns)
     - 15.0
   * - precharge of HOLD onto VPRE's 10 pF in 250 ns
     - 72 time constants (tau 3.47 ns at 1.5 V, ss, 125 C, 3.0 V)
     - 5
   * - buffer trip off the level that the plan sets (rectifier input at
       0.12 uA plus 0.3 V, row B3)
     - -0.081 V (trips at 1.031 V against 1.113 V, ff, -40 C, 3.0 V)
     - within 0.15 V
   * - compare-phase load on OUT against the overdrive allowance (R9, B3)
     - 0.0618 pF estimated, 0.071 mV of overdrive
     - 0.3 mV; the load may reach 0.262 pF
   * - rectifier turn-off, a hundredfold below its least track current:
       OUT over the OTA's output floor (rows B1, D2)
     - 0.220 V (OUT at 0.682 V with XIN at 0.229 V against a floor of
       0.461 V, ff, 125 C, 5.5 V); -0.282 V before the level shift
     - at least 0.05 V
   * - OUT at the largest rectifier current (31.1 uA into the mirror) below
       VDD less 1 V, where the OTA's output capacitance rises (row D2)
     - 0.330 V (OUT at 1.670 V against 2.00 V, sf, -40 C, 3.0 V)
     - at least 0 V

The switch resistances come from ``tables/switch_g5v0d10v5.csv``, the
on-conductance of both devices at L = 0.5 um over the channel level at every
condition, which ``make tables`` writes with the device tables.
``tests/test_sizing_peak.py`` compares the offset switch's resistance (1118
ohm simulated against 1096 ohm from the table at 2.04 V, tt, 27 C, 5 V) and
the buffer's trip (1.0176 V simulated against 1.0233 V, the table's Vgs at
2.5 uA) with ngspice runs of the built cells
(``tests/cases/switch_point.spice``), within 5 % and 20 mV.

The estimate of the OTA's output capacitance in the sizing counts its drains
alone (about 40 fF). An AC run on the gc_ota schematic at ss, 125 C, 3.0 V
with OUT held by a source read 218 fF at 0.45 V, 99 fF at 0.55 V, 40 fF
from 0.8 V to 1.0 V and 98 fF at 1.4 V, because the boosters lose their gain
near the ends of the output window. That run was a deck outside the project
and is not committed; the compare-phase figure above is therefore optimistic
at the ends of OUT's move, and ``peak_offset`` (not built yet) is the bench
that judges the compare.

The smoke bench
---------------

``xschem/tb/peak_smoke.sch``, netlisted by ``make benches`` into
``benches/peak_smoke.spice`` (the deck says so on its first line, and
signoff's rebuilt check holds it to the schematic), runs one precharge,
track and compare cycle on a 200 kHz sine: RST high for 250 ns, PHI high for
2.5 us with the trough in its middle, then 2.5 us of compare, and CMP is read
at the end. The trough sits 5 mV above, then 5 mV below VTH1, and each case
runs again with +100 mV planted between HOLD and OTAP. VCM and VPRE are
driven through 20 kohm with 10 pF; VIN is the sine on an ideal copy of VCM,
as from the sensor's readout amplifier. All four cases run in one ngspice
run with alterparam and reset. A 1 Tohm shunt on every node gives ngspice a
DC path at HOLD, which it lost with a time step too small at ss, 125 C,
3.0 V without it.

``tests/test_peak_smoke.py`` runs it at three points at once, one ngspice
run each. Each transient limits its step to 10 ns (``tran 10n 6u``), which
took the test from 339 s to 100 s on two cores; against steps of 2 ns the
fall of HOLD moved by 0.1 mV at most. On commit 214bbbf, with the level
shift and the preset:

.. list-table::
   :header-rows: 1

   * - point
     - CMP above, below
     - same with +100 mV
     - HOLD falls after the trough
   * - tt, 27 C, 5.0 V
     - 1, 0
     - 1, 0
     - 1.61 to 1.77 mV (1.66 to 1.83 mV on commit 2c7b346)
   * - ss, 125 C, 3.0 V
     - 1, 0
     - 1, 0
     - 1.98 to 3.43 mV (1.89 to 3.39 mV)
   * - fs, 125 C, 5.5 V
     - 1, 0
     - 1, 0
     - 2.33 to 2.52 mV (2.28 to 2.48 mV)

CMP reads every case correctly. HOLD falls more than the 0.5 mV that the
issue sets, at every point, and the test of that bound is a listed miss
(``xfail``, strict, so that it fails once it passes) under the pending row
``gallerycells:review:B1``. The level shift hardly changed the fall, which is
mostly the first-order lag of the loop (see the section on row B1); what it
changed is where the stored level ends and how compare reads it, which the
offset rows below show.

The loop bench
--------------

``xschem/tb/peak_loop.sch``, netlisted by ``make benches`` into
``benches/peak_loop.spice`` (generated, as its first line says, and held to
the schematic by signoff's rebuilt check), measures the phase margin of the
track loop for the binding row ``peak_loop_pm`` (at least 50 degrees). PHI is
high and RST low. The loop is broken where the cell's pins HOLD and OTAP meet
outside it: OTAP, a gate of the OTA's pair, is the loop's input, and HOLD, the
hold capacitor with the rectifier's output, its return. A DC current source
into HOLD stands for C_H times the input slope, so that the rectifier sinks
0.12 uA or 6 uA, and VIN sits at each threshold's trough level (0.05 VDD and
0.408 VDD) with SEL on that threshold. Every device that the cell puts on
the mirror node in track is there. The schematic cells carry no junction or
wiring capacitance.

The loop gain comes from Middlebrook's double injection with one probe: a
voltage run (a 0 V source from OTAP to HOLD with ac 1) gives
Tv = -v(HOLD)/v(OTAP); a current run (ac 1 into HOLD) gives Ti = i_y/i_x,
with i_x the current into the OTAP side; and T = (Tv Ti - 1)/(Tv + Ti + 2).
The margin is 180 degrees plus the phase of T where its magnitude is 1. A
loop whose gain at 1 kHz has a phase outside -120 to +30 degrees is not a
negative feedback and prints a margin of 0. All four cases run in one ngspice
run: only sources change between them, so no reset parses the deck again.
Each case prints ``pm_deg_CASE``, ``loop_ugf_mhz_CASE``, the gain and phase at
1 kHz, and at 0.12 uA the -3 dB frequency of v(RIN)/v(OTAP) (the mirror-node
pole) and its cost at the crossover, atan(f_c/f_node). ``pm_deg`` is the
lowest margin of the four cases and ``loop_ugf_mhz`` the crossover of that
case.

``signoff sim signoff/gc_qmeter_release.toml peak_loop --schematic`` on
commit 214bbbf (the level shift and the preset), at all 45 points, meets the
row at every point; the lowest margin is 56.8 degrees, against 50.96 degrees
before the level shift (commit 511eb60). The lowest margin of each corner:

.. list-table::
   :header-rows: 1

   * - corner
     - lowest margin
     - at
     - case
     - crossover
     - mirror-node pole, its cost
   * - tt
     - 59.6 degrees
     - 125 C, 3.0 V
     - VTH2 trough, 0.12 uA
     - 5.21 MHz
     - 12.5 MHz, 22.7 degrees
   * - ss_3v0_hot
     - 61.1 degrees
     - 125 C, 3.0 V
     - VTH2 trough, 0.12 uA
     - 4.55 MHz
     - 11.1 MHz, 22.2 degrees
   * - ff_5v5_cold
     - 56.8 degrees
     - 125 C, 3.0 V
     - VTH2 trough, 0.12 uA
     - 5.96 MHz
     - 13.1 MHz, 24.5 degrees
   * - sf_3v0_cold
     - 60.0 degrees
     - 125 C, 3.0 V
     - VTH2 trough, 0.12 uA
     - 5.23 MHz
     - 12.6 MHz, 22.5 degrees
   * - fs_5v5_hot
     - 63.7 degrees
     - 125 C, 3.0 V
     - VTH2 trough, 0.12 uA
     - 5.44 MHz
     - 18.6 MHz, 16.3 degrees

At every corner the least margin is at 0.12 uA and the VTH2 trough, now at
125 C and 3.0 V. At 6 uA the margin is 86.5 degrees or more everywhere. At
the VTH1 trough with 6 uA, HOLD sits at 0.05 VDD, where the rectifier's
output pair leaves saturation, so the loop gain at 1 kHz is only 11.2 dB
(ss, 125 C, 3.0 V) to 32.9 dB; in a ring-down the rectifier carries 6 uA
only near VCM, not at a trough, so this case is a bound that the bench keeps
because the plan asks for it.

The wiring of the layout adds capacitance to the mirror node, so the
extracted cell will have less margin. With 50 fF added on the mirror node
the margin falls to 49.0 degrees at ff, 125 C, 5.5 V (a deck outside the
project, not committed), under the 55 degrees that review row D4 sets as a
target before the layout; the attempts are in the section on the level
shift below. With the built cells extracted in place of their schematics the
loop fails. It is unstable at 0.12 uA at tt, because of the capacitance
across gc_pc_shift (its drain junction to its well on OUT, and its
drain-to-source wiring). The cell is mended at the layout, never the row.

Second look and the mirror pole (review case C1)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``tests/after_signoff/test_peak_loop_figures.py`` runs after the sign-off
(``make test-after-signoff``). It reads signoff's runs of the bench at tt,
27 C, 5 V and at sf, 125 C, 5.5 V, and runs on the cells of the tt run
``tests/cases/peak_loop_closed.spice``: the
same cell with the loop left closed, an AC run from VIN to HOLD and a step.
With the loop closed, HOLD/VIN = T/(1 + T), so T = H/(1 - H) gives the loop
gain by a second simulation that breaks nothing. In the case of least margin
at tt (VTH2 trough, 0.12 uA) the probe gives 68.03 degrees at 6.84 MHz and
the closed loop 68.77 degrees at 6.89 MHz; the test holds them within
2 degrees and 5 %. The voltage run alone gave 69.8 degrees in a deck
outside the project (not committed), so the current run matters by about
1.7 degrees. A copy of the bench with the probe
wired the wrong way round (``tests/faults/probe_reversed.patch``, a
deliberate test bug that the test applies to a copy) prints 0 degrees there
and fails the same comparison; that copy runs the case of least margin
alone. An earlier form of that patch (not committed) swapped only the probe
source's nodes and left its readings as they were; it gave 71.6 degrees
against the closed loop's 68.8, because the double injection hardly depends
on which way the source points.

The figures above are from before the level shift (commit 511eb60). With
the level shift (commit 214bbbf, the short form's runs copied into the
folders that the tests read) the probe gives 79.0 degrees at tt, 27 C, 5 V
(VTH2 trough, 0.12 uA) and the closed loop 79.8 degrees, 7.35 and 7.46 MHz,
and the reversed probe still prints 0 degrees.

A step of VIN by 0.1 mV in track overshot by 0.58 % before the level shift,
where a second-order loop of 68.0 degrees would overshoot by 2.6 %. With the
level shift it overshoots by 7.3 % at a margin of 79.0 degrees, where a
second-order loop would not overshoot at all. So the rule of thumb does not
hold for this loop, which has more than two poles near its crossover, and
the common-gate shift, whose gate follows XIN, adds a slow pole and zero of
its own that the margin does not show. That comparison is a listed miss of
the test (xfail, strict); the closed-loop run above is the second look that
holds. The offset bench, which runs the real troughs, is what judges the
stored level.

The sizing's mirror-pole check (R3, ``make sizing``) estimates the pole from
the mirror's gm/Id at 0.6 uA and its node capacitance, counting the OTA's
output on the node. Before the level shift, at tt, 27 C, 5 V, it gave
23.4 MHz against the bench's 28.4 MHz (VTH2) and 31.1 MHz (VTH1), and where
the bench's margin was least (sf, 125 C, 5.5 V) 18.5 MHz against the bench's
7.5 MHz, because OUT sat at 0.52 V where the OTA's output capacitance rises.
With the level shift the OTA's output no longer loads the mirror node: at
tt the bench's pole is 48.5 MHz against the sizing's 23.4 MHz (outside the
35 % that the test holds, now the listed miss), and at sf, 125 C, 5.5 V it is
14.7 to 16.2 MHz against 18.5 MHz, with crossovers of 5.42 to 5.68 MHz
against 5.77 MHz, which the test now holds. The sizing's pole check is
conservative where it misses. Its node estimate is to be mended when the
layout's wiring is added to it.

The offset bench
----------------

``xschem/tb/peak_offset.sch``, netlisted by ``make benches`` into
``benches/peak_offset.spice``, measures the residual after offset
cancellation for the rows ``offset_residual_v1`` and ``offset_residual_v2``
(\|mean\| + 3 sigma of the mismatch samples, within 2 mV) and their
systematic rows (without mismatch). For each threshold it searches for the
reference at which CMP flips.

One transient holds the whole search of a sample, both thresholds included,
so the models load and the operating point is solved once and the sample
keeps its mismatch. The transient repeats a cycle of 5.25 us: HOLD is
precharged for 200 ns, one 200 kHz trough is tracked whose level is the
threshold (VIN = VCM less a sine of amplitude VDD/2 less the threshold, from
0.2 us to 5.2 us of the cycle), S_in opens at 2.7 us when VIN is back at VCM,
and the OTA compares for 2.5 us against the threshold source held at the
reference. ngspice pauses 20 ns after each latch instant (``stop when`` and
``resume``), the search reads CMP and OUT at the latch and sets the reference
of the next cycle with ``alter``. VIN comes from a behavioural source of the
cycle's time, PHI and RST from pulse sources. VCM and VPRE are driven through
20 kohm with 10 pF. Four cycles at a fixed reference at tt, 27 C, 5 V stored
the same HOLD within 0.1 uV and read OUT at the latch within 4 mV (about
0.3 uV of reference), so a cycle does not depend on the ones before it.

The search reads CMP at half VDD, as the sequencer's latch does. When CMP
trips, the time t it took after the start of compare is read, and near the
trip the reference is a straight line in 1/t: at tt, 27 C, 5 V the slope was
2.2 mV us from 3 mV below the trip to 0.05 mV below it, and a line through
the points 3 mV and 2 mV below the trip put it within 20 uV. So the search:

1. starts 4 mV below the trough, where CMP trips early, and steps down by
   4, 8 and 16 mV while it does not trip,
2. moves half of the way that a first slope of 2.2 mV us gives,
3. then follows the line through the two highest references at which CMP
   tripped to the reference where t is the 2.5 us of compare (a tenth of the
   window short while the nearest trip came earlier than 2 us, because the
   line bends where OUT leaves its floor late),
4. and, once the trip is bracketed and that line leaves the bracket,
   interpolates between the ends by regula falsi with Illinois weights (the
   lower end's figure is the rate at which OUT would reach the trip level,
   from its slope at the latch) or bisects.

It stops when OUT at the latch lies within 0.2 V of the trip level (OUT where
CMP tripped nearest the trip, about 15 uV of reference) or the bracket is
narrower than 40 uV. The residual is that reference less the true trough
(VCM at the trough less the amplitude), signed, in mV. A search that finds no
flip within ten cycles, a CMP reading off the rails, or a reading at the
latch that fails prints 99 mV, which fails the rows.

On commit 0c4f0c9 a search took 3 to 5 cycles a threshold, 6 to 10 a run,
against 12.5 transients a run of the earlier search, which ran a transient
of its own for each reference. Each cycle after the first costs about as
much as the compare part of one earlier transient and its track part, with
no operating point. The cost of a run is in ``doc/ci_budget.rst``.

``tests/test_peak_offset_search.py`` runs the search on a stand-in of the
cell (``tests/cases/peak_offset_standin.spice``) whose trip is planted. The
stand-in's OUT leaves its floor late and passes the buffer's trip at a time
inversely proportional to the overdrive, as the schematic's does. The search
finds +0.8 and -1.3 mV, the same swapped, -2.05 and +2.05 mV (just past the
row) and +6 mV within 40 uV, prints 99 mV for a comparator that never trips
and for a CMP at twice VDD, and prints 99 mV with ngspice's error when OUT is
missing.

The search against the earlier search
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The earlier search (commit 3436890) and this one were run on the same
schematic at the nine points of tt (``signoff sim
signoff/gc_qmeter_release.toml peak_offset --schematic --samples 0 --corner
tt``) and at the first four mismatch samples of fs, 125 C, 5.5 V. The two
agree within 17 uV at every tt point and within 20 uV in every sample, inside
the 40 uV resolution.

.. list-table:: Residuals in mV, earlier search / this search
   :header-rows: 1

   * - point
     - VTH1
     - VTH2
   * - tt, 27 C, 5.0 V
     - -0.944 / -0.952
     - -1.77 / -1.762
   * - tt, 125 C, 5.5 V
     - -1.233 / -1.244
     - -2.56 / -2.546
   * - tt, -40 C, 3.0 V
     - -0.793 / -0.805
     - -1.24 / -1.251
   * - fs, 125 C, 5.5 V, sample 1
     - -1.339 / -1.334
     - -2.30 / -2.283
   * - fs, 125 C, 5.5 V, sample 3
     - -0.222 / -0.205
     - -2.05 / -2.030

With 100 mV planted
^^^^^^^^^^^^^^^^^^^

``tests/after_signoff/test_peak_offset_figures.py`` runs after the sign-off
(``make test-after-signoff``). It takes signoff's run at tt, 27 C, 5 V, runs
the same deck on the same cells with +100 mV between HOLD and OTAP at VTH1,
and holds the planted residual within the row and within 0.5 mV of signoff's
figure. After the short form on commit 511eb60 it read -0.857 mV with 100 mV
planted against -0.952 mV without, at VTH1. A simulation
outside the project found gc_ota's own input offset at fs, 125 C, 5.5 V to be
-5.1 mV; the residual there is -1.1 mV and -2.2 mV, so compare cancels the
offset, and the VTH2 figure misses the row. Both residuals are negative and
of the size of the fall of HOLD after the trough that the smoke bench
measures (1.66 to 2.48 mV at these points, row B1): the comparator decides
on a stored level that lies below the true trough. The sizing's charge
estimate (R4, 0.22 mV at most) counts only the coupling when the clamp pulls
the mirror gates to VSS, so it does not predict these residuals; that
comparison is a listed miss of the same test. The same fall explains why the
residual grows at the hot and high supply points in the runs below.

The offset rows on the schematic
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff sim signoff/gc_qmeter_release.toml peak_offset --schematic`` on
commit 214bbbf (the level shift and the preset), on eight cores, ran all 245
runs of ``peak_offset`` (40 mismatch samples at each of the five corners, and
the 45 points without mismatch). Every search found its trip, in 4 to 17
cycles a run (9.4 on average, against 8.0 before the level shift).

.. list-table:: Mismatch rows, 40 samples each (limit: \|mean\| + 3 sigma within 2 mV)
   :header-rows: 1

   * - corner
     - VTH1 mean, sigma
     - VTH1 \|mean\| + 3 sigma
     - VTH2 mean, sigma
     - VTH2 \|mean\| + 3 sigma
   * - tt
     - 0.130, 0.313 mV
     - 1.068 mV
     - -0.893, 0.080 mV
     - 1.135 mV
   * - ss_3v0_hot
     - -0.146, 0.339 mV
     - 1.162 mV
     - -1.155, 0.056 mV
     - 1.322 mV
   * - ff_5v5_cold
     - 0.562, 0.403 mV
     - 1.771 mV
     - 0.007, 0.247 mV
     - 0.747 mV
   * - sf_3v0_cold
     - 0.800, 0.462 mV
     - 2.185 mV, missed
     - 0.907, 0.314 mV
     - 1.850 mV
   * - fs_5v5_hot
     - -0.060, 0.355 mV
     - 1.124 mV
     - -1.263, 0.083 mV
     - 1.512 mV

Without mismatch, over the 45 points, the VTH1 residual lies between
-0.763 mV and +1.663 mV (sf, -40 C, 5.0 V) and the VTH2 residual between
-1.537 mV (ff, 125 C, 5.5 V) and +1.088 mV, so both systematic rows are met;
the design target of 1.6 mV that review row D2 sets is missed at three points
at VTH1 (sf at -40 C and 5.0 or 5.5 V, and 27 C at 5.5 V, up to 1.663 mV).
Before the level shift (commit 511eb60) the VTH2 residual reached -3.338 mV
and missed the row at 13 points, and three of the ten mismatch figures
missed.

With the built cells extracted in place of their schematics both systematic
rows fail, mostly from the wiring capacitance inside gc_rect_mirror. The
VTH2 row fails at tt and at fs, 125 C, 5.5 V, and the VTH1 row at fs, 125 C,
5.5 V.

One mismatch row misses: VTH1 at sf_3v0_cold (sf, -40 C, 3.0 V), 2.185 mV.
There the residual is positive and spreads more than elsewhere (sigma
0.46 mV). At -40 C the level shift's VSG is about 1 V, and in compare its
gate XIN falls to VSS with the clamped mirror while OUT sits near the
buffer's trip, about 1 V: the shift then passes less than the sink's
1.25 uA, the sink leaves saturation, and the OTA's load in compare is no
longer the one it stored in track; the PMOS's threshold mismatch sets how
much less. Three attempts, each on copies of this run's decks (outside the
project, not committed):

1. The PMOS diode shift that came before (gate on its drain, well on OUT):
   the four offset rows met in the release form (VTH1 at sf_3v0_cold
   1.393 mV), but ``peak_loop_pm`` missed at four points at 3.0 V
   (47.5 degrees at ff, -40 C, 3.0 V), because OUT sat at 1.72 V there at
   0.12 uA and the OTA lost its output headroom. Not taken: the loop is the
   binding row that the layout will eat into.
2. The sink switched to OUT in compare (two ``gc_pc_track`` switches, so the
   same device draws 1.25 uA from X in track and from OUT in compare): six
   samples at sf_3v0_cold at -0.33 to -0.90 mV at VTH1, but every point
   moved 0.7 to 1 mV negative, and VTH2 reached -2.22 mV at ff, 125 C,
   5.5 V. Not taken.
3. A shift of 300 um (three times as wide, so that it passes the sink's
   current in compare at -40 C): six samples at -0.42 to +0.71 mV at VTH1,
   but the loop fell to 28.2 degrees at ff, -40 C, 3.0 V (VTH2, 0.12 uA).
   Not taken.

The row stays listed in ``signoff/pending`` with 2.185 mV as its best figure
in the release form. CI's short form runs its 10 samples at sf_3v0_cold and
ff_5v5_cold and misses the row at sf_3v0_cold too (2.614 mV, commit fdc0912),
so the row is listed under the short form's key as well.

Why HOLD falls after the trough (row B1)
----------------------------------------

The track loop is an integrator of time constant tau = C_H / (k gm), 28 ns
at ss, 125 C, 3.0 V. A first-order loop that follows the trough of a sine,
VIN = A w^2 t^2 / 2 near it, lags the trough by A w^2 tau^2 and goes on
falling by A w^2 tau^2 / 2 after it, to settle that far above the true
trough. That is 0.17 mV at the V2 trough and 0.83 mV at the V1 trough
(A = 1.35 V) at ss, 125 C, 3.0 V. A deck with an ideal one-way rectifier
(0.2 times the OTA's sourced current into HOLD, OUT held at 0.85 V) on the
gc_ota schematic gave 0.17 mV at V2 and 0.81 mV at V1 there, and 0.18 and
0.26 mV at V2 at tt, 5 V and fs, 125 C, 5.5 V. So at the V1 trough of the
smoke bench no rectifier meets 0.5 mV with the plan's loop; what B1 asks is
the excess over this, which the mirror's poles at low current and the
output cascode's source make.

Four attempts, each a deck outside the project on the gc_ota schematic and
the rectifier at the V2 trough, ss, 125 C, 3.0 V, HOLD precharged to VCM,
charge drawn by the rectifier after the trough over C_H (decks not
committed; 1.61 mV with the rectifier of the plan):

1. A constant 0.3 uA to 2 uA sink at the mirror input: no change
   (1.61 mV), and the stored level rose by the sink over gm (2.8 mV at
   1 uA), an offset that compare does not cancel. Rejected.
2. The mirror gates from an NMOS source follower on OUT (a level shift of
   about 0.8 V, follower 4/1 um at 1 uA, or 10/1 um at 0.5 uA): 1.40 and
   1.29 mV, but OUT then sits at 1.3 V to 2.1 V, where the OTA's output
   capacitance rises again at 3.0 V, and at the V1 trough it was worse than
   the plain mirror (2.48 against 1.97 mV at 125 C, 1.77 against 1.20 mV at
   -40 C). Rejected.
3. An ideal level shift of 0.2 V to 0.45 V between OUT and the mirror gates:
   1.17 to 1.28 mV. The window of the OTA is not the main cause.
4. Smaller units: 1.63/1 um with cascodes of 1.63/0.5 um gave 1.26 mV and a
   fall of 0.83 mV (against 1.02 mV); 0.84/1 um gave 1.05 mV but the
   cascode row's four tracks need 1.63 um. Longer units were worse (1/4 um:
   2.08 mV). Taken: the rectifier now has 1.63 um units.

The sizing's turn-off check stays not met (0.19 V against the floor of
0.47 V, sf, 125 C, 5.5 V). A DC sweep of the OTA's gain on the schematic (ss,
125 C, 3.0 V) read at least 100 dB down to 0.4 V, 74 dB at 0.35 V and 22 dB
at 0.3 V, so the floor of 0.47 V is conservative by about 0.08 V, which does
not close the gap. What stays open is listed in ``signoff/pending``; the
offset rows above show what the fall costs.

The level shift and the preset (review rows D2 to D4)
------------------------------------------------------

A study at review split the residual before the level shift into a
first-order lag (+0.1 to +2.0 mV), the slow turn-off near the trough (-0.6 to
-2.5 mV, worst at sf, 125 C, 5.5 V, where OUT fell to 0.27 V at 4 nA and the
OTA's gain collapsed), coupling and the phase step (-0.6 to +0.3 mV), and a
compare error (-0.4 to -1.0 mV at every point: OUT started compare from the
rail). The cell now has two changes.

The level shift (row D2). OUT drives the track switch through a common-gate
PMOS whose gate sits on the mirror input's middle node XIN, and a sink draws
a standing 1.25 uA through it from the node X. OUT sits a VSG above XIN, out
of the OTA's low-gain region at every current: at 1 nA of rectifier current
OUT was 0.84 V at sf, 125 C, 5.5 V (an operating point of this run's decks,
outside the project) against 0.16 V before. XIN falls as the input cascode
takes more current, so OUT hardly rises with the rectifier's current: at
6 uA it was 1.35 to 1.52 V at the four points looked at, where a PMOS diode
in its place put it at 1.74 to 2.14 V. The OTA sources the standing current
in both phases, so its part of the input offset is stored in track and
cancelled in compare. The shifts tried before it, each in decks outside the
project (not committed): an NMOS diode (0.6 to 0.9 V of shift, most of it
body effect); a sink gated from VC (in triode, up to 4.9 mV of residual);
a PMOS diode with its well on OUT (the offset rows met, the loop missed at
3.0 V, attempt 1 above); a common-gate PMOS with its gate on VSS (45.1
degrees at ff, 125 C, 5.5 V, OUT too low when hot).

The preset (row D3). For 80 to 150 ns after PHI falls, two switches in
series join the buffer input, and through the buffer switch OUT, to a replica
30 to 60 mV below the buffer's trip, so compare starts where the OTA's gain is
high and CMP stays 0. ``tests/cases/peak_compare_error.spice`` measures what
is left: HOLD and OTAP are held by a source at the trough level, OUT rails
low in late track as in the offset bench, and the deck finds the reference at
which the buffer's output crosses VDD/2 by a DC sweep with PHI low (the DC
offset) and the reference at which CMP flips at the latch by bisecting it
over nine transients (8 uV). ``tests/test_peak_compare_error.py`` holds them
within 0.2 mV at tt, 27 C, 5 V at the VTH2 trough. The same deck at five
points and both thresholds on commit 214bbbf (run by hand, not in CI):

.. list-table:: Reference at the latch less the DC offset, mV
   :header-rows: 1

   * - point
     - VTH1
     - VTH2
   * - tt, 27 C, 5.0 V
     - -0.051
     - -0.059
   * - sf, 125 C, 5.5 V
     - -0.035
     - -0.043
   * - fs, 125 C, 5.5 V
     - -0.168
     - -0.160
   * - ss, 125 C, 3.0 V
     - -0.121
     - -0.129
   * - ff, -40 C, 5.5 V
     - -0.027
     - -0.066

The compare error is within the 0.2 mV of row D3 at every point, against
-0.4 to -1.0 mV before. The split of the residual into its four parts was not
run again here.

The loop margin with 50 fF (row D4). Row D4 sets a target of 55 degrees on
the schematic with 50 fF added on the mirror node, so that the layout leaves
room under the row. It is missed. Four attempts, each with 50 fF on the
mirror node in decks outside the project (not committed):

1. The PMOS diode shift with the 5:1 mirror: 52.1 degrees at least over the
   seven points of the short form (ff, 125 C, 5.5 V).
2. The same with a 6:1 mirror, a crossover a sixth lower: 59.2 degrees, but
   the VTH1 residual rose with the loop's time constant (2.07 mV in 10
   samples at fs, 125 C, 5.5 V; 2.23 mV without mismatch at sf, 27 C, 5.0 V).
   Not taken.
3. The diode shift at 2.5 uA: 52.5 degrees (ss, 125 C, 3.0 V).
4. The common-gate shift that the cell now has: 49.0 degrees at ff, 125 C,
   5.5 V, over nine points of the release form.

Device voltages
---------------

``gallerycells.voltages`` (``python -m gallerycells.voltages RAW NETLIST...``)
flattens the deck and its subcircuits to every thick-oxide transistor, reads
ngspice's binary raw file of the transient and prints the largest \|Vds\|,
\|Vgs\| and \|Vgb\| with the device and the time, against 10.5 V and 5.5 V (the
kit's 10.5 V and 5 V, "XSCHEM Device symbols for the Google-Skywater SKY130
Process Design Kit (PDK)", section Device list, with the plan's 10 % on the
gate). The smoke bench writes the raw file of its first case, and
``tests/test_peak_smoke.py`` runs the check on it at each point. It also
compares the \|Vds\| of the rectifier's output cascode that the check reports
with the deck's own ``meas`` of \|V(HOLD) - V(xdut.xout)\| (2.46 V at
fs, 125 C, 5.5 V; equal within 1 mV at tt).

The first run of the check found the buffer's drain kicked to -0.65 V when
BIN was reset (the channel charge of a 5/4 um input NMOS), the OTA railed at
VDD in compare, and its PMOS booster output kicked to -0.80 V when track
began (6.3 V across the booster's MOS capacitor at 5.5 V). The small input
NMOS, the long reset and the buffer-input clamp (through a transmission-gate
buffer switch) mended these: at tt, 5 V and at ss, 125 C, 3.0 V every device
is within its ratings. At fs, 125 C, 5.5 V the edges of PHI still take a few
nodes 60 mV to 0.28 V past the rails (BIN to -0.28 V when the buffer switch
closes). Before the level shift and the preset 55 device voltages exceeded
5.5 V there, the largest 5.77 V on the clamp's dummies; on commit 0bb3527
76 do, the largest 5.80 V (\|Vgs\| of the buffer-input clamp's dummy, at the
PHI edge), counted with ``gallerycells.voltages`` on the smoke bench's
transient by a script outside the project. That case is a listed miss under
``gallerycells:review:V1``.

Open items
----------

- The layout of gc_peak_compare (``gallerycells:cell:gc_peak_compare``).
- B1: HOLD still falls 1.61 to 3.43 mV after the trough in the smoke bench,
  against 0.5 mV; a first-order loop of the plan's crossover alone falls
  0.8 mV after a V1 trough.
- V1: device voltages past 5.5 V at the PHI edges at 5.5 V.
- The VTH1 mismatch row at sf_3v0_cold: 2.185 mV in the release form, after
  three attempts (above), and 2.614 mV in the short form.
- The design targets of rows D2 and D4: the systematic VTH1 residual within
  1.6 mV (1.663 mV at three points) and 55 degrees with 50 fF on the mirror
  node (49.0 degrees).
- The loop with the built cells extracted in place of their schematics. It
  is unstable at 0.12 uA at tt, because of the capacitance across
  gc_pc_shift.
- Both systematic offset rows with the built cells extracted in place of
  their schematics. They fail, mostly from the wiring capacitance inside
  gc_rect_mirror.
- peak_loop and peak_offset on the extracted cell, once the layout exists.
- The sizing's mirror-node capacitance, which leaves out the OTA's output
  capacitance at low OUT levels (a factor of 2.5 in the pole at sf, 125 C,
  5.5 V before the level shift; not compared again since).
