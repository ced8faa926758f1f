gc_ota
======

gc_ota is the OTA of the Q-meter's peak detector and comparator. It is a
folded cascode with a PMOS input pair, a PMOS output mirror that gives a
single-ended output, and four gain boosters that hold the sources of the four
cascodes. Every device group is a cell drawn by a primitive of the library,
``xschem/gc_ota.sch`` places their symbols, and ``gallerycells.block``
composes the layout from the built cells.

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
     - 10 uA sunk by the chip's reference; the PMOS diode that takes it sets
       every current of the OTA
   * - INP, INN
     - input
     - non-inverting and inverting input (OTA P and OTA N of the plan)
   * - OUT
     - output
     - drives the rectifier mirror in track and the output buffer in compare

The symbol ``xschem/gc_ota.sym`` has these pins in this order, and
``tests/test_schematics.py`` holds its order to the ports that xschem
netlists from the schematic.

Circuit
-------

The input pair (``gc_ota_pair``, 14 fingers of 5/1 um a side) takes 70 uA
from the tail (``gc_ota_tail``, 28 fingers of 5/4 um). Its drains fold into
the NMOS sinks of ``gc_ota_fold`` (70 uA each), whose boosted cascodes (eight
fingers of 5/1 um a side) carry 35 uA up to the boosted PMOS mirror
``gc_ota_load``. Below the load's output cascode sits a
shield cascode (``gc_ota_shield``) with its gate on VSH, and its drain is OUT.

The four boosters are small folded cascodes. Each NMOS cascode's booster has a
PMOS input pair (``gc_boost_n_pair``), NMOS folding sinks with their cascodes
(``gc_boost_n_fold``) and a PMOS mirror (``gc_boost_n_load``). It compares
the cascode's source (FA or FB) with REFN and drives the cascode's gate. The
PMOS cascodes' boosters are the same circuit turned over (``gc_boost_p_*``),
comparing PA or PB with REFP. The boosters' tails are branches of the two
references, at 5 uA each. The output of each PMOS-cascode booster (GPA, GPB)
carries a MOS capacitor to VDD (``gc_boost_p_comp``, two fingers of 4/4 um,
about 70 fF in inversion), which sets that booster's loop crossover near
30 to 60 MHz.

The bias network runs from IBIAS in one chain, so that no reference depends on
its own output and the network needs no start-up circuit. Only one stage of
it is an uncascoded PMOS feed, and every other current is copied through a
cascoded branch of the NMOS reference:

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - gives
   * - ``gc_ota_bias_p``
     - IBIAS, 10 uA
     - the gate level of the tail, 10 uA into the VCN diode and 10 uA into
       the NMOS reference
   * - ``gc_ota_feed``
     - 10 uA
     - a PMOS diode in series with the feed of the NMOS reference, which takes
       a VSG of the feed's drop
   * - ``gc_ota_vcn``
     - 10 uA
     - VCN, the gate of every NMOS cascode that has a fixed bias
   * - ``gc_ota_bias_n``
     - 10 uA
     - VBN, REFN (the middle node of its input branch, 0.20 V cold to 0.34 V
       hot), the tails of the PMOS-cascode boosters, 10 uA out of the PMOS
       reference, 10 uA out of the VCP diode and 5 uA for the VSH stack
   * - ``gc_ota_vcp``
     - 10 uA
     - VCP, the gate of every PMOS cascode that has a fixed bias
   * - ``gc_ota_bias_pc``
     - 10 uA
     - VBP, REFP (about VDD - 0.5 V) and the tails of the NMOS-cascode
       boosters
   * - ``gc_ota_vsh``, three in series
     - 5 uA
     - VSH, three PMOS diode drops below VDD, each diode in its own well
       with its body on its source

Because REFN is the middle node of a wide-swing mirror whose input branch
carries the same current density as the sinks, the boosters hold the folding
nodes at the drain voltage of the reference. The sinks then copy VBN with the
same VDS as the reference device.

The PMOS devices of ``gc_ota_bias_p`` and the tail are 4 um long. At 2 um the
thick PMOS model shows a substrate current of 1 to 3.5 uA a finger at 4 V or
more across it (ff corner), which adds to the current that a feed delivers.
The feeds see up to 4.5 V at 5.5 V, while the IBIAS diode sees its own VSG,
so their channel-length modulation is the remaining error. The series diode
of ``gc_ota_feed`` halves the drop across the feed of the NMOS reference, and
every current of the OTA follows that feed. Operating points of the schematic
at 20 points (five corners, -40 C and 125 C, 3.0 V and 5.5 V) put every feed,
sink, cascode and booster tail within -4.3 % and +6.6 % of its size. The
exception is the VSH feed at 3.0 V, which the three-diode stack starves by
design. These points were read once outside CI, from a deck written for the
purpose on commit d2ee35c; ``ota_ac`` holds the supply current at every
point.

The sizes of every group are computed by ``gallerycells.sizing`` and held to
``blocks/gc_ota/instances.toml`` by the tests. ``doc/sizing.rst`` gives the
reasons for each size.

The shield cascode
^^^^^^^^^^^^^^^^^^

The output sits between 0.55 V and 1.2 V at every level that the benches
hold, so at 5.5 V the PMOS side carries more than 4 V. In the kit's models
the thick PMOS shows strong impact ionisation, which adds a drain-to-body
current that no booster can cancel. The first schematic had only the boosted
cascode there, and ``ota_ac`` on the schematic (``signoff sim ... --schematic
--corner ss_3v0_hot``) gave these lowest gains at 5.5 V:

.. list-table::
   :header-rows: 1

   * - output cascode
     - lowest gain at ss, 5.5 V
     - substrate current of one cascode finger at ss, 27 C
   * - 5/2 um, boosted
     - 36.6 dB
     - 1.09 uA of 7.1 uA at VDS = 3.6 V
   * - 5/1 um, boosted
     - 66.9 dB
     - 3 nA at VDS = 4 V (23 pA at 3 V)
   * - 5/4 um, boosted
     - 71.3 dB
     - 2.8 nA at VDS = 4 V
   * - 5/1 um, boosted, with the shield on VSH
     - 106.0 dB
     - the shield takes 2.2 V to 3.0 V of the drop, the boosted cascode
       the rest

The L = 2 um PMOS is the worst, because its model bin has a large substrate
current already at 2 V. The output path therefore has no 2 um PMOS with more
than a few hundred millivolts on its drain. The tail and the PMOS feeds in
``gc_ota_bias_p`` and ``gc_ota_vcp`` are 2 um long and do see 2 V to 4.5 V.
Their substrate current adds to the current that they deliver (0.37 uA to
3.4 uA for one 5/2 um device at ss, 27 C and 3 V), which moves the pair
current and the bias levels a little and no output resistance. The substrate currents were read with
ngspice from a deck that signoff wrote, with its start-up options: the 5/2 um
figure from the cascode inside the OTA at 5.0 V, the others from one device
with 3.5 to 4 uA.

VSH is VDD less three diode drops. At 3.0 V the stack runs out of headroom,
VSH falls towards VSS, and the shield works in triode as a small series
resistor, which costs no gain. At 5.5 V VSH is 1.56 V at tt and 27 C, and
1.11 V (ss, -40 C) to 2.05 V (ff, 125 C) at the corners, so the shield takes
2.2 V to 3.0 V and the boosted cascode 1.3 V to 1.9 V. These levels are the
operating points of the ``ota_ac`` decks that signoff wrote on commit 5250cd6,
at the lowest output level, before the bias repairs below. The VSH feed now
carries 2 % to 3 % more than 5 uA at 5.5 V, against 20 % to 30 % then, so
VSH now sits a little higher, and the levels were not read again.

Testbench
---------

``benches/ota_ac.spice`` measures the open-loop gain, the unity-gain
frequency, the supply rejection and the supply current with 2 pF on OUT. The
output is held at its in-circuit level by DC feedback from OUT to INN through
a 1e15 H inductor, with a DC source in series that sets the level, and INN is
held at AC ground by 1 F. An ideal buffer drives the inductor, so it never
loads OUT, and the gain is read at 1 mHz, where the loop through the inductor
is open for gains up to 160 dB. The input common mode is VTH1 (0.05 VDD) or
VTH2 (0.408 VDD). The levels come from ``gc_rect_mirror`` itself, fed from a
current source that has its own supply, so that the current of VDD is the
OTA's alone:

* the rectifier input at 0.6 uA, which gives 0.12 uA on HOLD just before the
  trough (track),
* the rectifier input at 31.1 uA, the steepest slope at 5.5 V (track),
* 0.3 V above the first level, where the output buffer trips (compare),
* 100 mV below the first level, at VTH1 only, as margin below the lowest
  track level.

After each run, ``benches/ota_booster.py`` (the bench's post script) breaks
each of the four booster loops in turn at the booster pair's sense input (the
gate GB, on FA, FB, PA or PB) in a copy of the run's netlist. A 1e12 H
inductor keeps the DC path and 1 F injects the AC test signal, with the input
at VTH1 and OUT at the first level. It reads the loop gain from 1 Hz to 10 GHz
and the phase margin at every unity crossing. The loop through FB crosses
twice, because OUT floats at the lowest frequencies and the loop has little
gain there. The post works on the netlist that signoff gives the run, so it
will judge the extracted layout in the same way.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``dc_gain_db``
     - lowest gain at 1 mHz over the first three levels and both thresholds
   * - ``low_gain_db``
     - gain 100 mV below the lowest track level, at VTH1
   * - ``ugf_mhz``
     - lowest frequency where the gain crosses 0 dB, first three levels
   * - ``psrr_db``
     - lowest ratio of differential gain to supply gain at 100 kHz, at the
       first level
   * - ``idd_ua``
     - largest current from VDD (IBIAS included) over the four levels and
       both thresholds, from a DC sweep
   * - ``booster_pm_deg``
     - lowest phase margin of the four booster loops
   * - ``booster_fc_mhz``
     - lowest unity-gain crossover of the four booster loops

Each form of the sign-off holds three rows of the project's own beside the
specification's two: ``ota_booster_pm`` (at least 45 degrees),
``ota_low_gain`` (at least 80 dB) and ``ota_supply`` (211.5 uA to 258.5 uA,
within 10 % of the sized 235 uA). ``signoff/gc_qmeter.toml`` runs them at
the short form's ten points, ``signoff/gc_qmeter_release.toml`` at every
corner and point.

Second methods
^^^^^^^^^^^^^^

``tests/after_signoff/test_ota_ac_figures.py`` runs after the sign-off
(``make test-after-signoff``). It reads signoff's runs of the bench and of
``ota_booster`` at tt, 27 C and 5.0 V, on the extracted gc_ota, and compares
three figures with a second method on the same netlist:

* The gain, with Gm/Gout from a copy of the OTA whose inputs and output are
  held by sources at the levels that a feedback copy finds
  (``tests/cases/ota_gain_point.spice``), at two points: 139.41 dB against
  139.42 dB (VTH2, 31.1 uA) and 132.35 dB against 132.35 dB (VTH1, 100 mV
  below the first level). The test allows 1 dB.
* The supply current, 241.4 uA against the sizing's 235 uA, within 10 %.
* The booster margins, with a closed-loop method: REFN or REFP is driven at
  AC, the bias nodes are held still, and L = H/(1 - H) follows from the
  response H of the sensed node. The PMOS-cascode loops read 61.5 and 59.6
  degrees against 64.3 and 59.2 degrees by the break (the test allows 3
  degrees). REFN feeds both NMOS-cascode boosters, so this method drives
  their two loops together and reads their common mode, 53.6 and 52.5
  degrees against 63.0 and 64.7 degrees by the break. The test holds these
  to the row's 45 degrees only, and note that the common mode of the two
  NMOS-cascode loops has the smaller margin.

These figures were printed by ``pytest -s tests/after_signoff`` after
``signoff run signoff/gc_qmeter.toml`` on commit 511eb60. On commit d2ee35c,
when the same comparisons ran on the schematic before anything was built,
the gains agreed to 0.01 dB and the PMOS-cascode loops read 69.7 and 69.7
degrees against 70.8 and 70.4 degrees by the break.

Results on the schematic
------------------------

The table was printed by ``signoff sim signoff/gc_qmeter.toml ota_ac
--schematic`` on commit d2ee35c. Each process corner runs at every supply
(3.0, 5.0 and 5.5 V) and temperature (-40, 27 and 125 C) of the ``at`` grid,
and the table gives the worst figure of the nine points with the point where
it occurs.

.. list-table::
   :header-rows: 1

   * - process corner
     - lowest DC gain (row: 80 dB)
     - lowest gain 100 mV low (row: 80 dB)
     - lowest UGF (row: 20 MHz)
     - lowest booster margin (row: 45 deg)
     - supply current (row: 211.5 to 258.5 uA)
   * - tt
     - 114.4 dB at 125 C, 5.5 V
     - 105.1 dB at 125 C, 5.5 V
     - 28.9 MHz at 125 C, 3.0 V
     - 60.7 deg at 125 C, 5.5 V
     - 227.8 to 245.3 uA
   * - ss_3v0_hot
     - 118.6 dB at 125 C, 5.5 V
     - 110.5 dB at 125 C, 5.5 V
     - 28.8 MHz at 125 C, 3.0 V
     - 60.4 deg at 125 C, 5.5 V
     - 226.5 to 244.0 uA
   * - ff_5v5_cold
     - 110.1 dB at 125 C, 5.5 V
     - 99.1 dB at 125 C, 5.5 V
     - 29.0 MHz at 125 C, 3.0 V
     - 61.0 deg at 125 C, 5.5 V
     - 229.2 to 246.6 uA
   * - sf_3v0_cold
     - 108.9 dB at 125 C, 5.5 V
     - 90.8 dB at 125 C, 5.5 V
     - 27.7 MHz at 125 C, 3.0 V
     - 61.1 deg at 125 C, 5.5 V
     - 228.0 to 244.8 uA
   * - fs_5v5_hot
     - 113.0 dB at 125 C, 5.5 V
     - 107.7 dB at 125 C, 5.5 V
     - 29.8 MHz at 125 C, 3.0 V
     - 60.3 deg at 125 C, 5.5 V
     - 227.8 to 246.0 uA

All five rows are met at all 45 points. The lowest gains are at 5.5 V and
125 C, and the lowest UGF at 3.0 V and 125 C, where gm/Id of the pair is
lowest. The booster loops cross over at 31.5 MHz (fs, 5.5 V, 125 C) to
57.8 MHz (ff, 5.5 V, -40 C) at the corners' own points. Supply rejection at
100 kHz, a stretch row with no limit, lies between 40.3 dB (fs, 5.5 V, 125 C)
and 83.7 dB.

Before the repairs of the section below, the same command on commit 5250cd6
gave 92.6 dB and 26.8 MHz at the worst points, and read every gain above
about 125 dB too low (row A4 of the design review table).

Repairs before layout
^^^^^^^^^^^^^^^^^^^^^

A second look at the schematic found four faults that the first bench could
not show. The design review table gives each with its run.

* The PMOS-cascode booster loops kept 15 to 20 degrees at ff, 5.5 V, -40 C
  (14.8 and 16.0 degrees at 263 MHz by a break of each loop in the first
  bench's arrangement, 1 GH in series and 1 F injection, run once outside CI
  on the netlist of commit 5250cd6, and 18.1 and 20.1 degrees in the review). The MOS capacitors on GPA and GPB lower their crossover to
  30 to 60 MHz. The NMOS-cascode loops had 44 degrees in the same run and now
  have about 60.
* The bias currents grew by up to 70 % at 5.5 V (see the bias network
  above).
* With REFN at 0.40 V hot, the gain fell to 28 dB at OUT = 0.40 V (sf, 5.5 V,
  125 C). The VCN diode is now 2/2 um instead of 1.5/2 um, which lowers REFN
  by about 70 mV, and the output cascodes have eight fingers instead of four.
  ``ota_ac`` now reads 90.8 dB there with OUT 100 mV below its lowest track
  level (the run above).
* The gain was read at 1 Hz through a choke that loaded OUT.

Layout
------

``make block`` composes gc_ota from its 26 cell instances in six rows
(``blocks/gc_ota/floorplan.toml``): the tail, the bias stage with the input
pair, the folding sinks with the NMOS reference, the NMOS-cascode boosters
around the PMOS reference, the output mirror with the shield and the VSH
diodes, and the PMOS-cascode boosters with their capacitors. The boosters of
side A sit left of those of side B. The README describes the composer.

.. image:: pictures/gc_ota.png
   :alt: gc_ota layout, written by python -m gallerycells.picture

The block measures 245.4 x 131.2 um. Its 43 nets run on 67 metal3 tracks in
seven channels. Without balancing it measured 165.6 x 132.5 um, so the
lengthened tracks of the lighter nets of the pairs cost about 80 um of width.
The routing is not compact: every net that reaches two channels has a spine
beside the rows, and the supplies run as ordinary nets.

signoff extracts gc_ota with C only (``parasitics = "c"``). With R too, every
operating point of ``ota_ac`` needed gmin stepping on about 10000 nodes and
took 10 s to 35 s, so one run took minutes (``doc/ci_budget.rst``). The cells
themselves keep R and C.

``make wiring`` reads signoff's extraction and holds each pair within 5 %:

.. list-table:: Wiring capacitance of the pairs, ``make wiring`` on commit 2aaf9a1
   :header-rows: 1

   * - pair
     - side A (fF)
     - side B (fF)
     - apart
   * - FA / FB, folding nodes
     - 108.52
     - 108.46
     - 0.1 %
   * - GCA / GCB, NMOS-cascode booster outputs
     - 45.98
     - 46.54
     - 1.2 %
   * - PA / PB, load's middle nodes
     - 86.57
     - 86.59
     - 0.0 %
   * - GPA / GPB, PMOS-cascode booster outputs
     - 47.01
     - 46.95
     - 0.1 %

The same run gives 60.1 fF of wiring on OUT, which adds to the 2 pF load.
Before balancing, the first attempt of the composer read FA/FB 6.1 % and
PA/PB 8.3 % apart.

Results on the extracted layout
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The release form of the sign-off (``make release-signoff``, ``signoff run
signoff/gc_qmeter_release.toml``) on commit 511eb60 ran ``ota_ac`` and
``ota_booster`` at all 45 points on the layout, extracted with C only. The
table gives the worst figure of each corner's nine points:

.. list-table::
   :header-rows: 1

   * - process corner
     - lowest DC gain
     - lowest gain 100 mV low
     - lowest UGF
     - lowest booster margin
     - supply current
   * - tt
     - 115.3 dB at 125 C, 5.5 V
     - 106.7 dB at 125 C, 5.5 V
     - 29.0 MHz at 125 C, 3.0 V
     - 57.5 deg at -40 C, 5.5 V
     - 227.8 to 245.3 uA
   * - ss_3v0_hot
     - 119.6 dB at 125 C, 5.5 V
     - 112.0 dB at 125 C, 5.5 V
     - 29.0 MHz at 125 C, 3.0 V
     - 56.9 deg at -40 C, 5.5 V
     - 226.5 to 244.0 uA
   * - ff_5v5_cold
     - 111.0 dB at 125 C, 5.5 V
     - 100.9 dB at 125 C, 5.5 V
     - 28.8 MHz at 125 C, 3.0 V
     - 58.1 deg at -40 C, 5.5 V
     - 229.2 to 246.6 uA
   * - sf_3v0_cold
     - 110.5 dB at 125 C, 5.5 V
     - 93.25 dB at 125 C, 5.5 V
     - 27.3 MHz at 125 C, 3.0 V
     - 57.1 deg at -40 C, 5.5 V
     - 228.0 to 244.8 uA
   * - fs_5v5_hot
     - 113.9 dB at 125 C, 5.5 V
     - 108.6 dB at 125 C, 5.5 V
     - 30.1 MHz at 125 C, 3.0 V
     - 57.8 deg at -40 C, 5.5 V
     - 227.8 to 246.0 uA

All five rows are met at all 45 points after extraction. The UGF reaches
43.1 MHz at most. In the same run the PMOS-cascode booster loops (on PA and
PB) cross over at 20.1 MHz (fs, 125 C, 3.0 V) to 39.7 MHz (ff, -40 C,
5.5 V), and the NMOS-cascode loops (on FA and FB) at 17.9 MHz (sf, 125 C,
3.0 V) to 32.1 MHz (ff, -40 C, 5.5 V), from the loop lines of
``ota_booster``'s log at each point. On the layout of commit 2aaf9a1 the
lowest gain 100 mV low read 90.8 dB at sf, 125 C, 5.5 V. Extraction cannot
change the DC gain, because capacitance does not enter it.

Schematic against extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``ota_ac`` also prints ``pm_deg``, the phase margin of the open loop from INP
into 2 pF at the UGF, the lowest of the first three levels and both
thresholds. It has no row. The table gives the worst point of each corner,
from ``signoff sim signoff/gc_qmeter.toml ota_ac --schematic`` and ``signoff
sim signoff/gc_qmeter.toml ota_ac`` on commit c858c5a, the layout of commit
2aaf9a1 extracted with C only.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain, schematic / extracted
     - UGF, schematic / extracted
     - phase margin, schematic / extracted
   * - tt
     - 114.36 / 114.36 dB (125 C, 5.5 V)
     - 28.94 / 28.80 MHz (125 C, 3.0 V)
     - 74.0 deg (-40 C, 5.5 V) / 62.0 deg (125 C, 5.5 V)
   * - ss_3v0_hot
     - 118.62 / 118.62 dB
     - 28.82 / 28.87 MHz
     - 74.0 / 61.6 deg
   * - ff_5v5_cold
     - 110.11 / 110.11 dB
     - 28.98 / 28.65 MHz
     - 74.0 / 62.4 deg
   * - sf_3v0_cold
     - 108.90 / 108.90 dB
     - 27.67 / 27.08 MHz
     - 74.7 / 63.9 deg
   * - fs_5v5_hot
     - 113.05 / 113.05 dB
     - 29.81 / 29.98 MHz
     - 73.1 / 59.3 deg

The wiring leaves the DC gain as it was and moves the UGF by at most 0.6 MHz,
because 60 fF of wiring on OUT is small beside the 2 pF load. It costs the
phase margin from INP 11 to 14 degrees: that path runs through the load's
mirror (LIN, 281 um of route) and its non-dominant pole, which the wiring
lowers. The loop of the peak detector closes through INP, so ``peak_loop`` will
see this on the extracted cells; on the schematic it has 1 degree over its
row (``doc/gc_peak_compare.rst``). From INN the path skips the mirror, and a break of a follower
loop at INN gives 64.6 to 65.3 degrees on the extracted layout (75.7 degrees
on the schematic at tt).

The extracted wiring on the OTA's nodes, against the devices' own capacitance
that the sizing estimates from the tables at tt, 27 C, 5.0 V:

.. list-table::
   :header-rows: 1

   * - node
     - wiring, ``make wiring`` (fF)
     - devices, sizing estimate (fF)
   * - OUT
     - 60.1
     - 39.6 (drains of the NMOS cascode and the shield)
   * - FA, FB
     - 108.5, 108.5
     - 184.8 (pair and sink drains, cascode and booster gates)
   * - GCA, GCB
     - 46.0, 46.5
     - 104.1 (cascode gates, booster drains)
   * - GPA, GPB
     - 47.0, 47.0
     - 137.9 (cascode gates, booster drains and the MOS capacitor)
   * - PA, PB
     - 86.6, 86.6
     - not estimated by the sizing

``python -m gallerycells.sizing --extracted build/extracted/gc_ota.spice``
(``make sizing-extracted``) recomputes the checks that node capacitance sets,
with the heavier side of each pair added. The extraction breaks one of them:

.. list-table::
   :header-rows: 1

   * - check
     - schematic
     - with the wiring
     - limit
   * - OTA gm for 20 MHz into 2 pF and OUT
     - 356.6 uS
     - 356.6 uS (264 uS needed)
     - 350 uS
   * - folding pole over UGF
     - 10.5
     - 6.9
     - 3
   * - booster UGF window, booster UGF over the OTA's UGF
     - 1.21
     - 0.92, NOT MET (PMOS-cascode booster, fs, 125 C, 5.5 V)
     - 1
   * - compare overdrive
     - 0.050 mV
     - 0.114 mV
     - 0.3 mV

The booster window asks each booster to cross over above the OTA's own UGF.
``ota_booster`` reads the PMOS-cascode loops crossing over at 20.1 MHz to
39.7 MHz on the extracted layout (the release-form run of commit 511eb60),
while the OTA's UGF is 27.3 MHz to 43.1 MHz.
The window's lower bound stands for the closed-loop bandwidth of the loop
around the OTA. The peak detector's loop crosses over near 6 MHz (k gm /
C_H), below every booster crossover, and in compare the OTA runs open loop,
so the check is stricter than the OTA's use. It is kept as it is and reported
here as broken by the layout. ``peak_loop`` (on the schematic, see
``doc/gc_peak_compare.rst``) and ``peak_offset`` show whether a booster
doublet slows the peak detector.

R and C at the worst points
^^^^^^^^^^^^^^^^^^^^^^^^^^^

CI extracts gc_ota with C only. With R as well (a copy of the configuration
with ``parasitics = "rc"``, run once outside CI on the layout of commit
2aaf9a1), at the points where the rows are tightest:

.. list-table::
   :header-rows: 1

   * - figure
     - point
     - C only
     - R and C
   * - DC gain
     - sf, 125 C, 5.5 V
     - 108.90 dB
     - 108.36 dB
   * - UGF
     - sf, 125 C, 3.0 V
     - 27.08 MHz
     - 26.81 MHz
   * - gain 100 mV low
     - sf, 125 C, 5.5 V
     - 90.84 dB
     - 89.71 dB
   * - phase margin from INP
     - sf, 5.5 V, the three temperatures
     - 63.9 to 65.1 deg
     - 62.2 to 63.9 deg
   * - supply current
     - sf, 3.0 V and 5.5 V
     - 228.0 to 244.8 uA
     - 223.8 to 241.8 uA
   * - booster margin
     - ss, -40 C, 5.5 V
     - 56.94 deg
     - 56.66 deg

Every row still holds with R, and no figure moves by more than 1.7 %. The runs
took 2 to 4 minutes each, because every operating point needed gmin stepping.

Follower step
^^^^^^^^^^^^^

``tests/cases/ota_follower_step.spice`` connects OUT to INN, holds 2 pF on OUT
and steps INP at 0.408 VDD. Run once outside CI with the models and the
extracted netlists that signoff wrote for ``ota_ac`` (commit c858c5a):

.. list-table::
   :header-rows: 1

   * - point
     - 100 mV step: overshoot, 0.1 % settling
     - 10 mV step: overshoot, 0.1 % settling
   * - ss, 125 C, 3.0 V (slowest)
     - 0.44 %, 56 ns
     - 2.15 %, 57 ns
   * - ff, -40 C, 5.5 V (fastest)
     - 1.03 %, 32 ns
     - 2.56 %, 31 ns
   * - tt, 27 C, 5.0 V
     - 1.33 %, 38 ns
     - 2.79 %, 44 ns

A two-pole loop with the 65 degrees that the break of the follower loop gives
would overshoot by about 6 %. The step overshoots by less and settles without
ringing, so the loop is at least as damped as the AC margin says, and no slow
booster doublet shows within 0.1 %. ``tests/test_ota_follower.py`` runs the same case
on the schematic at tt (10 mV: 0.002 % and 29 ns).

Crossings outside the corners
-----------------------------

The ``at`` grid runs every supply and temperature at every process corner, so
the crossings of slow and cold at 3.0 V (``ss_3v0_hot`` at 3.0 V and -40 C)
and of fast and hot at 3.0 V (``ff_5v5_cold`` at 3.0 V and 125 C) are already
among the 45 points above and in CI. The crossings of passives against
transistors are two corners of ``signoff/gc_qmeter_crossings.toml``, run once
outside CI on the extracted layout of commit 2aaf9a1 at all nine points each:
fs with high resistance and capacitance (``signoff sim
signoff/gc_qmeter_crossings.toml ota_ac --corner fs_passive_high``) and sf
with low (``--corner sf_passive_low``). They gave the same figures as
``fs_5v5_hot`` and ``sf_3v0_cold`` to every printed digit (113.045 dB and
29.98 MHz, 108.896 dB and 27.08 MHz at the worst points), because gc_ota
holds no resistor or capacitor of the kit, and the extracted wiring does not
follow the passive corner. Every row is met at both.

Power-up
--------

The bias chain has no loop, but a gain-boosted OTA can still settle with a
booster stuck at a rail. The OTA was therefore powered up once outside CI, as
a unity-gain follower with 2 pF on OUT, VDD and the input ramped from 0 V in
10 us, at four points of the grid. The decks took the models and options of
the ``ota_ac`` decks that signoff wrote on commit 5250cd6, before the repairs
above, and has not been repeated with the new bias chain, which has no loop
either. At 60 us each booster had settled with its sensed node at its
reference:

.. list-table::
   :header-rows: 1

   * - point
     - OUT (input at VTH2)
     - FA against REFN
     - PA against REFP
     - VSH
   * - tt, 27 C, 5.0 V
     - 2.041 V
     - 0.3146 V, 0.3140 V
     - 4.4724 V, 4.4727 V
     - 1.12 V
   * - ss, -40 C, 3.0 V
     - 1.224 V
     - 0.2572 V, 0.2571 V
     - 2.5643 V, 2.5643 V
     - 0.0001 V
   * - ff, 125 C, 5.5 V
     - 2.249 V
     - 0.3848 V, 0.3833 V
     - 4.8887 V, 4.8895 V
     - 2.05 V
   * - sf, 125 C, 5.5 V
     - 2.247 V
     - 0.3984 V, 0.3972 V
     - 4.8694 V, 4.8700 V
     - 1.65 V

This is one ramp at four points, not a proof that no other state exists.

Hand calculation
----------------

``tests/test_ota_hand.py`` runs ``tests/cases/ota_gm_point.spice`` at tt,
27 C and 5.0 V, with the input common mode at VTH2 and the output at 1.0 V. It
reads the transconductance from the output current with OUT held by a source,
and the UGF from a second copy in the ``ota_ac`` arrangement. The sizing
gives gm of one pair side from the device tables, and the UGF as gm over 2 pF
and the output's own capacitance. The test run on commit d2ee35c printed
454.3 uS against 437.1 uS by hand and 36.99 MHz against 34.11 MHz by hand.
The test holds gm within 20 % and the UGF within 25 %, so a factor of 2 in
either fails it.

Faults
------

``tail_quarter`` (``tests/faults/tail_quarter.patch``) draws the tail at a
quarter of its width in a copy of the instance table and rebuilds
``gc_ota_tail``. The pair then runs at about 17.5 uA, and ``spec:ota_ugf``
must fail.

Open items
----------

* RC extraction of gc_ota is not run in CI (see Layout); it was run once at
  the worst points.
* The booster UGF window of the sizing is broken by the layout's wiring (see
  Schematic against extraction).
* The phase margin of the OTA alone is no row. The loop that matters is the
  peak detector's, which ``peak_loop`` measures on the gc_peak_compare
  schematic.
* The DC gain of the track loop at the rectifier's input is not the OTA's
  only error term. ``peak_offset`` measures what remains.
* The power-up ramp and the VSH levels above were read on commit 5250cd6,
  before the repairs, and have not been read again.
* The sizing's estimate of the level 100 mV below the lowest track level
  lies 63 mV below its output window (``make sizing``), while the bench reads
  93.25 dB there on the layout (the release-form run of commit 511eb60). BSIM's VDSAT overstates the VDS that a boosted cascode
  needs, so the bench's row judges that level, and the sizing prints it as an
  estimate only.
