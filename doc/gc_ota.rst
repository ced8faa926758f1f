gc_ota
======

gc_ota is the OTA of the Q-meter's peak detector and comparator. It is a
folded cascode with a PMOS input pair, a PMOS output mirror that gives a
single-ended output, and four gain boosters that hold the sources of the four
cascodes. Every device group is a cell drawn by a primitive of the library,
and ``xschem/gc_ota.sch`` places their symbols. The layout of gc_ota is not
drawn yet, so the rows below are measured on the schematic.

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
from the tail (``gc_ota_tail``). Its drains fold into the NMOS sinks of
``gc_ota_fold`` (70 uA each), whose boosted cascodes carry 35 uA up to the
boosted PMOS mirror ``gc_ota_load``. Below the load's output cascode sits a
shield cascode (``gc_ota_shield``) with its gate on VSH, and its drain is OUT.

The four boosters are small folded cascodes. Each NMOS cascode's booster has a
PMOS input pair (``gc_boost_n_pair``), NMOS folding sinks with their cascodes
(``gc_boost_n_fold``) and a PMOS mirror (``gc_boost_n_load``). It compares
the cascode's source (FA or FB) with REFN and drives the cascode's gate. The
PMOS cascodes' boosters are the same circuit turned over (``gc_boost_p_*``),
comparing PA or PB with REFP. The boosters' tails are branches of the two
references, at 5 uA each.

The bias network runs from IBIAS in one chain, so that no reference depends on
its own output and the network needs no start-up circuit:

.. list-table::
   :header-rows: 1

   * - cell
     - input
     - gives
   * - ``gc_ota_bias_p``
     - IBIAS, 10 uA
     - the gate level of the tail, and 10 uA into the VCN diode
   * - ``gc_ota_vcn``
     - 10 uA
     - VCN, the gate of every NMOS cascode that has a fixed bias, and 10 uA
       out of the VCP diode
   * - ``gc_ota_vcp``
     - 10 uA
     - VCP, the same for the PMOS cascodes, and 10 uA into the NMOS reference
   * - ``gc_ota_bias_n``
     - 10 uA
     - VBN, REFN (the middle node of its input branch, 0.28 V to 0.38 V), the
       tails of the PMOS-cascode boosters, 10 uA out of the PMOS reference and
       5 uA for the VSH stack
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
operating points of the ``ota_ac`` decks that the run below wrote, at the
lowest output level.

Testbench
---------

``benches/ota_ac.spice`` measures the open-loop gain, the unity-gain
frequency and the supply rejection with 2 pF on OUT. The output is held at
its in-circuit level by DC feedback from OUT to INN through a 1 GH inductor,
with a DC source in series that sets the level, and INN is held at AC ground
by 1 F. The input common mode is VTH1 (0.05 VDD) or VTH2 (0.408 VDD). The
levels come from ``gc_rect_mirror`` itself, fed from a current source:

* the rectifier input at 0.6 uA, which gives 0.12 uA on HOLD just before the
  trough (track),
* the rectifier input at 31.1 uA, the steepest slope at 5.5 V (track),
* 0.3 V above the first level, where the output buffer trips (compare).

Each of the six combinations is two AC runs. The DC gain is read at 1 Hz,
which is more than a decade below the dominant pole at every point. The bench prints the lowest of the six for each figure:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``dc_gain_db``
     - lowest gain at 1 Hz
   * - ``ugf_mhz``
     - lowest frequency where the gain crosses 0 dB
   * - ``psrr_db``
     - lowest ratio of differential gain to supply gain at 100 kHz

Results on the schematic
------------------------

The table was printed by ``signoff sim signoff/gc_qmeter.toml ota_ac
--schematic`` on commit 5250cd6. Each process corner runs at every supply
(3.0, 5.0 and 5.5 V) and temperature (-40, 27 and 125 C) of the ``at`` grid,
and the table gives the lowest figure of the nine points with the point where
it occurs.

.. list-table::
   :header-rows: 1

   * - process corner
     - lowest DC gain (row: at least 80 dB)
     - lowest UGF (row: at least 20 MHz)
     - PSRR at the corner's own point
   * - tt
     - 105.4 dB at 125 C, 5.5 V
     - 28.6 MHz at 125 C, 3.0 V
     - 51.2 dB
   * - ss_3v0_hot
     - 106.0 dB at 125 C, 5.5 V
     - 28.3 MHz at 125 C, 3.0 V
     - 87.5 dB
   * - ff_5v5_cold
     - 98.1 dB at 125 C, 5.5 V
     - 28.7 MHz at 125 C, 3.0 V
     - 40.1 dB
   * - sf_3v0_cold
     - 92.6 dB at 125 C, 5.5 V
     - 26.8 MHz at 125 C, 3.0 V
     - 87.8 dB
   * - fs_5v5_hot
     - 112.3 dB at 125 C, 5.5 V
     - 29.6 MHz at 125 C, 3.0 V
     - 38.5 dB

Both binding rows are met at all 45 points. The lowest gain of every corner
is at 5.5 V and 125 C, and the lowest UGF at 3.0 V and 125 C, where gm/Id of
the pair is lowest.

Supply rejection at 100 kHz is a stretch row with no limit. It is lowest at
5.5 V (38.5 dB at fs, 125 C).

Crossings outside the corners
-----------------------------

The ``at`` grid runs every supply and temperature at every process corner, so
the crossings of slow and cold at 3.0 V (``ss_3v0_hot`` at 3.0 V and -40 C)
and of fast and hot at 3.0 V (``ff_5v5_cold`` at 3.0 V and 125 C) are already
among the 45 points above and in CI. The crossing of passives against
transistors (fast devices with high resistance and capacitance, and the
reverse) changes nothing on a schematic, which holds no passive and no wiring.
It waits for the layout and is listed in ``signoff/pending``.

Power-up
--------

The bias chain has no loop, but a gain-boosted OTA can still settle with a
booster stuck at a rail. The OTA was therefore powered up once outside CI, as
a unity-gain follower with 2 pF on OUT, VDD and the input ramped from 0 V in
10 us, at four points of the grid. The decks took the models and options of
the ``ota_ac`` decks that signoff wrote on commit 5250cd6. At 60 us each
booster had settled with its sensed node at its reference:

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
and the output's own capacitance. The test run on commit 5250cd6 printed
454.1 uS against 437.1 uS by hand and 36.86 MHz against 34.29 MHz by hand.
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

* The layout of gc_ota is not drawn, so the rows are met on the schematic
  only, and extraction, the passive crossings and the ``booster_short`` fault
  wait for it.
* The phase margin of the OTA alone is no row. The loop that matters is the
  peak detector's, which ``peak_loop`` will measure.
* The DC gain of the track loop at the rectifier's input is not the OTA's
  only error term. ``peak_offset`` measures what remains.
