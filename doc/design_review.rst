Design review table
===================

This table holds each fault found in the plan of the Q-meter, one row per
fault. Rows R1 to R14 are the findings of the design review of the plan. Rows
C1 to C5 are the second reading of the plan, cases 1 to 5, and each of them is
the same fault as one or two R rows, which its fix column names. Row L1 is
a finding of a random draw of layout faults over the built pairs, and its
fix is in the DiffPair primitive rather than in the plan. Row O1 is a finding
of the first ``ota_ac`` runs on the gc_ota schematic. Rows A1 to A4, A6 and A7 are
findings of the later review that the plan's review table lists under the
same ids, and rows N1 and N2 came from trying the README's commands on a
fresh clone as a new user would. Rows B1 to B4 are the plan's review rows of
the first gc_peak_compare, and row V1 came from the first run of the
device-voltage check on its smoke transient. Row D1 came from a clean-clone
CI run on two cores, and its fix is the two forms of the sign-off. Rows D2
to D5 are the plan's review rows of the same ids: D2 to D4 from a split of
the peak detector's residual by simulation, D5 from a random draw of layout
faults. Row X1 came from running gc_peak_compare with its built cells
extracted. Read a row
from left to right: the failing case, its severity in the words of the design
review of the plan, the fix that the architecture plan now holds, and the test
or run that must show the fault gone. Where a later finding broke an earlier
fix (R10, R11 and R13), the earlier row names the row that replaces it.

The six primitives of the library and the sizing are built today. These are
DiffPair, CascodeMirror, Switch, MimArray, Inverter and GuardRing, with the cells of the
block tables (every device group of gc_ota, the pair ``gc_clock_pair``, the
rectifier mirror ``gc_rect_mirror``, the switches ``gc_offset_switch`` and
``gc_precharge_switch`` and the hold capacitor ``gc_hold_cap``) and the cells
at the limits of the parameters. The schematic of gc_ota, its layout composed by ``gallerycells.block`` and
its ``ota_ac`` and ``ota_booster`` testbenches are built. ``signoff run
signoff/gc_qmeter.toml`` checks the cells for DRC, LVS and extraction, runs
``ota_ac`` on the gc_ota schematic and runs six planted faults
(``pair_spacing`` caught by DRC, ``dummy_width``, ``mirror_dummy_width`` and
``switch_dummy_width`` caught by LVS, ``ring_deleted`` caught by the ring
check and ``tail_quarter`` caught by the ``ota_ugf`` row). ``gallerycells.sizing`` (``make sizing``) has checks of the fixes of
R1, R3, R4, R8, R9 and R11 with their own tests. The sizing tests
cover the arithmetic of a fix, never the bench run that the row asks for. When a row says "not built yet", you will find its keys in
``signoff/pending``, which CI prints, and the row stays open until the planned
run exists and passes.

.. list-table::
   :header-rows: 1
   :widths: 5 33 12 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With DC feedback closed at the input common mode, the ``ota_ac``
       output sat at VTH1 (0.15 V at 3.0 V, 0.275 V at 5.5 V), below the
       NMOS cascode floor of about 0.45 V. The cascode and sink left
       saturation and the gain fell to 11 to 26 dB at each VTH1 point.
     - binding row fails everywhere
     - A DC source in series with the feedback inductor holds the output at
       its in-circuit levels (rectifier input in track, buffer trip in
       compare) while the inputs stay at VTH1 and VTH2. The testbench prints
       the lower gain, and sizing rejects a bench output level outside the
       output swing.
     - Sizing test of the swing check:
       ``tests/test_sizing_budgets.py`` (a level just inside and just past the
       window, the closest level picked in both orders, garbled levels), and
       ``make sizing`` shows the rectifier levels and the buffer trip 0.456 V
       inside the window at 3.0 V, ss, -40 C. ``ota_ac`` holds the output at
       the three in-circuit levels with VTH1 and VTH2 at every corner and
       ``at`` point, on the schematic while gc_ota has no layout. At
       ``ss_3v0_hot`` with 3.0 V and -40 C it gave 130.1 dB as its lowest
       gain (``signoff sim signoff/gc_qmeter.toml ota_ac --schematic``,
       commit 5250cd6). The operating point of that run's deck at VTH1 and
       the lowest level (output 0.889 V) has every device of the output path
       in saturation: sink VDS 0.257 V against VDSAT 0.134 V, NMOS cascode
       0.632 V against 0.124 V, top source 0.435 V against 0.127 V, PMOS
       cascode 0.881 V against 0.177 V and shield 0.793 V against 0.193 V.
       The row stays in ``signoff/pending`` until the layout is extracted.
   * - R2
     - The ``swapped_phases`` fault had no switch to swap, because the hold
       capacitor stays on OTA P in both phases. Swapping PHI by hand broke the
       sequence, no count came out and the testbench crashed, which is no
       catch.
     - required proof impossible
     - The offset switch is the multiplexer at OTA N (S_in on PHI, S_ref on
       PHI_B), and the patch exchanges their phase nets in a copy of the
       instance table and generator. The ring-down prints a figure for counts
       of 0 and 1, and the fault shows as a Q error. R13 adds the fixed stop
       time.
     - Not built yet (``gallerycells:fault:swapped_phases``,
       ``gallerycells:part:ringdown_analysis``). Planned as the
       ``swapped_phases`` fault caught by ``spec:q_error``, and a test that
       counts of 0 and 1 print a figure.
   * - R3
     - With a 1:1 rectifier mirror, the mirror pole falls with rectifier
       current. At 3.0 V and the V2 amplitude the current stays below
       0.69 uA, and the peak loop has 29 to 38 degrees of PM, down to 13 to
       16 degrees at 0.12 uA just before the peak.
     - binding row fails
     - The mirror divides by five (k = 0.2) and the OTA sources up to 31 uA,
       which keeps the mirror input pole above the loop crossover (about 55
       degrees at 0.12 uA and 125 C). Sizing holds
       I_rect >= 2.4 k^2 n Vt C_g gm / C_H, and ``peak_loop`` runs at
       0.12 uA and 6 uA.
     - Sizing test of the pole condition: ``tests/test_sizing_budgets.py``
       (the least current by hand, a current just above and just below it,
       the weak-inversion form of the plan). ``make sizing`` gives a least
       current of 0.084 uA against 0.12 uA with the first rectifier sizes.
       The mirror is drawn as ``gc_rect_mirror`` (wide-swing, 5 : 1), which
       passes DRC, LVS and extraction in ``signoff run``. ``peak_loop``
       runs at both currents on the gc_peak_compare schematic at all 45
       points (row C1); the row waits for the layout
       (``gc_qmeter:spec:peak_loop_pm``,
       ``gallerycells:cell:gc_peak_compare``).
   * - R4
     - The gate of the rectifier output cascode followed the OTA output and
       fell from 0.94 V to 0 V after the peak, coupling charge onto HOLD
       (-5.6 mV at 0.15 V, -7.5 mV at 0.05 V and -1.8 mV at 1.22 V, tt,
       27 C). The shift comes after the sample, and cancellation cannot
       remove it.
     - binding residual rows fail
     - A wide-swing cascode mirror takes the output cascode gate from a fixed
       bias, and the clamp stays on the mirror input. Sizing holds the charge
       injected onto C_H below 0.5 mV.
     - Sizing test of the bound: ``tests/test_sizing_budgets.py`` (1 fF by
       1 V into 2 pF just below and just past 0.5 mV, signed couplings,
       garbled couplings). ``make sizing`` estimates 0.272 mV for the first
       sizes. Not built yet: the two-device transient in ``tests/cases`` with
       the 0.5 mV bound. ``peak_offset`` in the release form of the sign-off (``signoff run signoff/gc_qmeter_release.toml``) on commit 511eb60, at every corner: the residual is
       negative everywhere, -1.2 to -2.2 mV of mean at VTH2, dominated by the
       fall of HOLD after the trough (B1) rather than by the coupling that
       R4 bounds; ``tests/after_signoff/test_peak_offset_figures.py`` holds the R4 estimate
       (0.22 mV) against signoff's residual at tt as a listed miss.
   * - R5
     - The locked rows imply 305 bench runs and the faults 55 more. At about
       4 s of model load per run and 54 s per ring-down, the benches alone
       took 35 to 62 minutes on 2 cores, against 60 minutes for the whole CI
       run.
     - CI fails
     - CI is budgeted for a 2-core machine at 100 CPU-minutes. The ring-down
       stops at the V2 decision and ``gc_qmeter`` may be extracted with C
       only. ``.ci/run`` prints the wall time of each step, and the cost of
       each bench per run is measured when the bench is added.
     - ``.ci/run`` under ``taskset -c 0,1`` with step times recorded in the
       CI budget document: 1153 s on commit 81ea8ee with the short form (row
       D1). The ring-down and the clock testbenches are not built yet. The plan
       kept R and C for gc_ota, but on its composed layout every operating
       point of ``ota_ac`` needed gmin stepping on about 10000 nodes (34.9 s
       for one operating point with SPARSE, 9.7 s with KLU, at ss, 3.0 V,
       -40 C, outside CI on the first composed layout, before the pairs were
       balanced, which was not committed), so gc_ota
       is extracted with C only, and ``[spice] options = "klu"`` speeds every
       bench. The 2 pF load dwarfs the 60 fF of wiring on OUT, and the metal
       resistance of the routes was not measured against it.
   * - R6
     - The ``booster_short`` patch joined the booster output to the cascode
       gate, which is already the same net. The netlist did not change and
       LVS passed the patched copy.
     - required proof impossible
     - The patch joins the booster output to the cascode source (the booster
       input), two distinct nets. A test checks that the patched netlist
       differs from the original.
     - ``[[fault]] booster_short`` (``tests/faults/booster_short.patch``):
       the patched composer routes booster A's output pin on FA instead of
       GCA, and ``signoff run --only lvs`` on the patched copy found unmatched
       nets fa, gca and gcb in gc_ota. ``tests/test_block.py`` shows that the
       patched composer moves exactly that pin from GCA's route to FA's.
   * - R7
     - HOLD was precharged from VCM, which is also the clock comparator
       reference. From a 20 kohm, 10 pF source at 3.0 V, precharging 2 pF
       from 0.15 V dips VCM by about 0.22 V as CLK falls. VIN crosses VCM
       again for about 90 ns, CLK toggles twice and the count starts early.
     - binding row fails in use
     - HOLD is precharged from a separate pin, VPRE. Each ring-down testbench
       drives VCM and VPRE through 20 kohm with 10 pF.
     - The dip alone is shown by ``tests/test_precharge_dip.py`` (row C2).
       The ring-down is not built yet (``gc_qmeter:spec:q_error``,
       ``gallerycells:cell:gc_clock_comparator``) and is planned as
       ``qmeter_ring_down`` at ``ss_3v0_hot`` with the 20 kohm sources, and
       ``clock_noise`` counting extra toggles.
   * - R8
     - The ring-down started from one amplitude. With the ideal count
       shortened from 101.06 to 99.6, one start counts 100 (-1.05 %, pass)
       and another 99 (-2.04 %, fail), and 40 % of real starts can miss 2 %
       while a fixed start passes at each corner.
     - binding row hidden
     - The testbench reports, beside the counted error, the worst count that
       the V1 and V2 trip amplitudes allow over one decrement of starting
       amplitude. R11 replaces the way the trip amplitudes are found.
     - Unit test of the worst-count arithmetic:
       ``tests/test_sizing_budgets.py`` (counts that read -1.99 % and -2.01 %,
       floor and ceil each the larger in turn, swapped and missing
       amplitudes). The bench is not built yet (``gc_qmeter:spec:q_error``,
       ``gallerycells:part:ringdown_analysis``). It is planned as
       ``qmeter_ring_down`` printing the worst ``q_error_pct``.
   * - R9
     - The offset testbench compared against a held input with no time limit.
       At 200 kHz the compare phase lasts 2.5 us, and slewing the OTA output
       by 2.75 V on 0.8 pF at 350 uS needs about 2.5 mV of overdrive, while a
       20 us compare shows 0.3 mV and passes.
     - binding row hidden
     - ``peak_offset`` tracks a 200 kHz sine with its trough at VTH1, then
       VTH2, and reads CMP within the 2.5 us compare while the reference ramps
       by 20 mV. The output buffer trips 0.3 V from the OTA output level at
       the end of track. R10 replaces the reference ramp.
     - Sizing test of the compare-speed budget:
       ``tests/test_sizing_budgets.py`` (the plan's 0.8 pF and 350 uS give
       0.274 mV, a capacitance just past 0.3 mV fails, and the 2.75 V swing
       of case C4 needs 2.51 mV). ``peak_offset`` compares for 2.5 us and
       reads CMP at the latch instant; the release form of the sign-off (``signoff run signoff/gc_qmeter_release.toml``) on commit 511eb60 ran it at all five corners, and
       CI's short form at seven points (``doc/gc_peak_compare.rst``). The rows stay pending
       (``gc_qmeter:spec:offset_residual_v1``,
       ``gc_qmeter:spec:offset_residual_v2``).
   * - R10
     - The R9 fix ramped the reference by 20 mV in 2.5 us. Past the crossing
       the output grows as gm r t^2 / 2C and reaches the 0.3 V trip only
       after 0.41 us at 350 uS (0.49 us at 251 uS), and by then the ramp has
       moved 3.3 to 3.9 mV, even with an ideal OTA.
     - binding residual rows fail at every corner
     - ``peak_offset`` holds the reference constant in each compare and
       searches it over repeated cycles of one transient of the same sample,
       reading CMP at the latch instant. A search that finds no trip prints a
       failing figure.
     - ``tests/test_peak_offset_search.py`` on a stand-in with planted trips
       (+0.8, -1.3, +-2.05 and +6 mV found within 40 uV; no trip and a
       garbled CMP print 99 mV; a missing OUT is an error and prints 99 mV).
       In the release form of the sign-off (``signoff run signoff/gc_qmeter_release.toml``) on commit 511eb60 every one of the 245 searches found its trip.
   * - R11
     - The R8 fix took the trip amplitudes from the envelope at the SEL and
       stop decisions, which lie n periods apart by construction. Their ratio
       is then exp(pi n/Q), and envelope noise alone picks the worst count
       (99.6 counted as 100 reads -1.05 %, 100.3 counted as 100 reads
       -2.04 %).
     - binding q_error row hidden or failed by noise
     - The effective V1 and V2 amplitudes are found by bisecting the
       amplitude of a steady 200 kHz sine through the whole cell with the
       offset planted. The worst of floor and ceil of n_eff is reported beside
       the counted error.
     - Sizing test of the worst-count arithmetic either side of 2 %, as in
       R8. The bench is not built yet (``gc_qmeter:spec:q_error``,
       ``gallerycells:cell:gc_qmeter``). It is planned as ``qmeter_ring_down``
       printing ``v1_eff`` and ``v2_eff``.
   * - R12
     - ``peak_offset`` printed the residual of larger magnitude over both
       thresholds. With r(VTH2) ~ N(0.2, 0.65) mV and r(VTH1) ~ N(0.1,
       0.3) mV, the true VTH2 statistic is 2.15 mV (fail) while the printed
       figure gives 1.72 mV (pass).
     - binding mismatch row hidden
     - The testbench prints a signed residual for each threshold, and each
       threshold has a separate row and systematic row in the specification.
       Mismatch rows run at all five corners.
     - ``peak_offset`` prints ``residual_v1_mv`` and ``residual_v2_mv``,
       and each row takes its own: in the release form of the sign-off (``signoff run signoff/gc_qmeter_release.toml``) on commit 511eb60 VTH2 reaches 2.493 mV (\|mean\| + 3 sigma
       at fs_5v5_hot) while VTH1 reaches 2.003 mV there. Pending:
       ``gc_qmeter:spec:offset_residual_v1``,
       ``gc_qmeter:spec:offset_residual_v2``,
       ``gc_qmeter:spec:offset_residual_systematic_v1``,
       ``gc_qmeter:spec:offset_residual_systematic_v2``.
   * - R13
     - With PHI and PHI_B exchanged, HOLD is driven to VTH1 in track and
       compared with VIN above VCM. CMP stays 0, SEL and the stop never come,
       and the ring-down had no figure to print.
     - required proof impossible
     - The ring-down ends at a fixed stop time of 1.5 times the ideal
       duration. A missing SEL or stop prints n_count = 0 and
       q_error_pct = -100.
     - Not built yet (``gallerycells:fault:swapped_phases``,
       ``gallerycells:part:ringdown_analysis``). Planned as the
       ``swapped_phases`` fault, and a post-script test with no decision
       events.
   * - R14
     - A ring-down that started with CLK high latched a compare with no
       precharge or track before it, CMP read 1 and SEL was set a quarter
       period in. Counts of 102 or 103 (+0.93 % or +1.92 %) came out, and in
       use a first peak below V1 read -6.7 % and one below V2 read Q near 2,
       with no flag.
     - binding q_error row fails
     - The sequencer arms only after a whole precharge, track and compare
       cycle whose VTH1 decision found the peak above V1. Otherwise it flags
       NOSTART instead of a count.
     - Not built yet (``gallerycells:part:sequencer``,
       ``gc_qmeter:spec:q_error``). Planned as sequencer tests for both
       starting phases and for first peaks below V1 and below V2, and
       ``qmeter_ring_down`` starting with CLK high.
   * - C1
     - The track loop was treated as one integrator, but at 3.0 V near V2 the
       rectifier current stays below 0.69 uA, the mirror gm below about
       19 uS and its pole near 24 Mrad/s, against gm/C_H = 175 Mrad/s. The
       PM is about 21 degrees, and about 8 degrees at 0.1 uA. The low current
       of ``peak_loop`` was undefined, and a value such as 6 uA could pass
       the row.
     - binding row fails
     - Same fault as R3. The mirror divides by five (k = 0.2) to keep its
       pole above the crossover down to 0.12 uA, the current just before the
       peak at the V2 amplitude and 3.0 V, and ``peak_loop`` measures at
       0.12 uA and 6 uA.
     - ``signoff sim signoff/gc_qmeter.toml peak_loop --schematic``: the
       row holds at all 45 points, least 50.96 degrees at 0.12 uA and the
       VTH2 trough (sf, 125 C, 5.5 V), where the mirror-node pole costs
       34.1 degrees. ``tests/after_signoff/test_peak_loop_figures.py`` holds signoff's probe to a
       closed-loop run within 2 degrees at tt and the mirror pole to the
       sizing at tt; at sf, 125 C, 5.5 V the sizing's pole is 2.5 times too
       high, a listed miss (``doc/gc_peak_compare.rst``). The row stays
       pending for the layout (``gc_qmeter:spec:peak_loop_pm``).
   * - C2
     - VCM was both the precharge source and the clock comparator reference,
       with no source impedance stated. From 20 kohm and 10 pF at 3.0 V,
       precharging 2 pF from 0.15 V dips VCM by 0.225 V (hand calculation)
       while VIN, just below 1.5 V and falling at 1.7 V/us, goes above VCM again for about 90 ns.
       CLK can toggle once more and the count starts early, while benches
       with an ideal VCM pass.
     - binding row fails in use
     - Same fault as R7. HOLD is precharged from the VPRE pin, VCM and VPRE
       each come from a source of at most 20 kohm, and each ring-down
       testbench drives both through 20 kohm with 10 pF.
     - ``tests/test_precharge_dip.py`` runs
       ``tests/cases/precharge_vcm_dip.spice`` in ngspice. It shows a
       0.223 V dip on VCM (within 5 % of the hand calculation), VIN above
       VCM again for 90 ns with three crossings instead of one, and no dip on
       VCM when VPRE does the precharge. The ring-down with
       20 kohm sources is not built yet (``gallerycells:review:C2``).
   * - C3
     - The Q error row used one starting amplitude. If lag and threshold
       errors shorten the ideal count from 101.06 to 99.6, the meter counts
       100 (Q = 197.9, -1.05 %, pass) or 99 (Q = 195.9, -2.04 %, fail),
       depending on the start.
     - binding row hidden
     - Same fault as R8 and R11. ``qmeter_ring_down`` finds the effective V1
       and V2 amplitudes by bisecting a steady sine through the whole cell,
       and prints the worst of floor and ceil of n_eff beside the counted
       error.
     - Not built yet (``gallerycells:review:C3``, ``gc_qmeter:spec:q_error``).
   * - C4
     - Compare lasts 2.5 us in use, and the OTA output must rise from near
       VSS to the buffer threshold of about 2.75 V at 5.5 V. On 0.79 pF that
       takes 0.87 uA, or 2.5 mV of input at 350 uS, while a 20 us static
       compare shows about 0.3 mV and passes.
     - binding row hidden
     - Same fault as R9 and R10. ``peak_offset`` tracks a 200 kHz trough at
       VTH1, then VTH2, and reads CMP at the latch instant of a 2.5 us compare
       against a constant, bisected reference. The buffer trips 0.3 V from the
       end-of-track level of the OTA output, and a signed residual is printed
       for each threshold (R12).
     - ``peak_offset``, in both forms of the sign-off, reads CMP at the latch instant of a 2.5 us compare
       against a constant reference; the buffer trips at an absolute level
       (B3), which the search reads from the run. The rows stay pending
       (``gc_qmeter:spec:offset_residual_v1``,
       ``gc_qmeter:spec:offset_residual_v2``).
   * - C5
     - The benches (12 min) and faults (10 min) planned on 8 cores take
       88 min on 2 cores. With install, pytest, DRC, LVS and extraction the
       total is 106 to 136 min against the 60 min limit.
     - CI fails
     - Same fault as R5. CI is budgeted for 2 cores at 100 CPU-minutes, the
       ring-down stops at the V2 decision and ``gc_qmeter`` may be extracted
       with C only. ``.ci/run`` prints the wall time of each step, and the
       cost of each bench per run is measured when the bench is added.
     - ``.ci/run`` on a clean clone of commit 81ea8ee, alone under
       ``taskset -c 0,1``: 1153 s with the short form of the sign-off (row
       D1), step times in ``doc/ci_budget.rst``. The ring-down, supply and
       clock testbenches are not built yet, and each issue that adds one
       measures the run again.
   * - L1
     - A random draw of 27 layout faults over ``gc_ota_pair``,
       ``gc_clock_pair`` and ``gc_limit_pair_p_uneven``, each rebuilt with
       Magic and run through ``signoff run --only drc,lvs``, caught 18. Seven
       survivors changed nothing electrical. Two real faults passed, a dummy
       drawn at 0.9 W in ``gc_clock_pair`` (1.8 um against 2 um) and in
       ``gc_limit_pair_p_uneven`` (1.23 um against 1.37 um), because every
       terminal of a dummy was on the body and LVS drops such a device. The
       same draw found the DA track crossing the whole row and DB only the
       inner units, and extraction of ``gc_ota_pair`` at commit a528d02 gave
       DA 15.29 fF against DB 13.10 fF and GA 18.12 fF against GB 15.84 fF.
     - real layout fault passes sign-off; unequal parasitics on the two
       sides of every pair
     - Each dummy has its source and drain on S and its gate on the body
       rail, so that it stays off and LVS compares its W and L. The drain
       tracks and the gate strips of both sides run over the same length.
       The primitives built later follow the same rule. The mirror's dummies
       sit on S and on XIN, the switch's on A and on B with their gates on
       the inverse phase, and the MiM array's dummies between VSS and BOT.
     - ``dummy_width`` (``tests/faults/dummy_width.patch``, one dummy at
       0.9 W in every pair) is caught by LVS in ``signoff run``, and so are
       ``mirror_dummy_width`` and ``switch_dummy_width``. The MiM array's
       dummies are row A7.
       ``tests/test_build.py`` shows equal track and strip lengths and the
       dummies' terminals, and ``make wiring`` in CI fails when DA and DB or
       GA and GB of a built pair are more than 5 % apart (0.1 % to 2.1 % at
       commit cc301c6). Two misses remain, found by reasoning and with no
       case written. netgen merges both dummies before comparing within 1 %,
       so one dummy less than about 2 % off passes, and equal and opposite
       errors in the two dummies cancel.
   * - O1
     - The first gc_ota schematic had only the boosted PMOS cascode between
       the load's output node and OUT, with L = 2 um. At 5.5 V that cascode
       carries more than 3.5 V, and the kit's 2 um PMOS model shows a large
       substrate current (1.09 uA of 7.1 uA at VDS = 3.6 V, ss, 27 C), which
       no booster cancels. ``ota_ac`` gave 36.6 dB at ``ss_3v0_hot``, 5.5 V,
       and 66.9 dB with L = 1 um.
     - binding row fails
     - A shield cascode (``gc_ota_shield``) sits under the boosted cascode
       with its gate on VSH, three PMOS diode drops below VDD, so the two
       cascodes share the drop at 5.5 V and the shield works in triode at
       3.0 V. The PMOS cascodes are 1 um long.
     - ``ota_ac`` at every corner and ``at`` point on the schematic: lowest
       gain 92.6 dB at ``sf_3v0_cold``, 5.5 V, 125 C (``signoff sim
       signoff/gc_qmeter.toml ota_ac --schematic``, commit 5250cd6), and
       ``signoff run`` in CI.
   * - A1
     - Each booster loop of gc_ota, broken at the booster's sense input,
       kept 18.1 and 20.1 degrees (PMOS-cascode loops) at ff, 5.5 V, -40 C,
       and PA and PB rang at about 215 MHz in a follower step while OUT
       settled. The break method of ``ota_booster.py`` gave 14.8 and 16.0
       degrees at that point on the schematic of commit 5250cd6.
     - hidden instability that layout worsens
     - A MOS capacitor (``gc_boost_p_comp``, two 4/4 um PMOS fingers from the
       booster output to VDD) on each PMOS-cascode booster. The eight NMOS
       output cascode fingers of row A3 also lifted the NMOS-cascode loops
       from 44 to about 60 degrees. ``ota_ac`` runs the
       post ``benches/ota_booster.py``, which breaks each of the four loops
       in a copy of the run's netlist and prints ``booster_pm_deg``, held at
       45 degrees by the project's row ``ota_booster_pm``.
     - ``signoff sim signoff/gc_qmeter.toml ota_ac --schematic`` on commit
       d2ee35c: the row is met at all 45 points, lowest 60.3 degrees (fs,
       5.5 V, 125 C). ``tests/test_ota_booster.py`` holds the margin
       arithmetic to loops worked by hand, and
       ``tests/after_signoff/test_ota_ac_figures.py`` compares the
       PMOS-cascode loops of signoff's run at tt with a closed-loop method
       within 3 degrees. In the release form on commit 511eb60 the row is met
       at all 45 points on the layout, lowest 56.94 degrees (ss, -40 C,
       5.5 V).
   * - A2
     - At 5.5 V the OTA drew 300 to 363 uA against 235 uA sized. The 2 um
       PMOS feeds of the bias chain carried 1 to 3.5 uA of substrate current
       at 4 V or more (ff), and three uncascoded transfers compounded it:
       the sinks carried up to 107 uA (70 sized) and the cascodes 71 uA (35).
     - operating points off the sizes over the supply
     - The bias chain has one PMOS stage. The IBIAS diode and both feeds are
       4 um long (``gc_ota_bias_p``, 4 : 4 : 4), the feed of the NMOS
       reference has a PMOS diode in series (``gc_ota_feed``) that takes a
       VSG of its drop, and the VCP diode is fed from a cascoded branch of
       the NMOS reference. The tail is 28 fingers of 5/4 um. ``ota_ac``
       prints ``idd_ua``, held within 10 % of the sized 235 uA by the
       project's row ``ota_supply``.
     - The same run: 226.5 to 246.6 uA at the 45 points. ``make sizing`` gives
       235 uA, and ``tests/after_signoff/test_ota_ac_figures.py`` holds
       signoff's 241.4 uA at tt within 10 % of it. The branch currents were read once outside CI, from
       operating points of the schematic netlist of commit d2ee35c at 20
       points (five corners, -40 C and 125 C, 3.0 V and 5.5 V) in a deck
       written for the purpose and not kept: every feed, sink, cascode and
       booster tail lies within -4.3 % and +6.6 % of its size, except the VSH
       feed at 3.0 V, which the three-diode stack starves by design.
   * - A3
     - REFN, and with it the folding node FB, rose to 0.40 V at 125 C, so
       the output NMOS cascode had 0.12 V of VDS at the bench's lowest level.
       The gain fell from 90.2 dB at OUT = 0.50 V to 27.8 dB at 0.40 V (sf,
       5.5 V, 125 C), about 65 mV below the lowest track level.
     - binding row at its edge
     - The VCN diode is 2/2 um instead of 1.5/2 um, which lowers REFN by
       about 70 mV (0.20 V cold, 0.34 V hot), and the output cascodes have
       eight fingers. ``ota_ac`` reads the gain with OUT 100 mV below its
       lowest track level and prints ``low_gain_db``, held at 80 dB by the
       project's row ``ota_low_gain``.
     - The same run: at least 90.8 dB at the 45 points (sf, 5.5 V, 125 C);
       in the release form on commit 511eb60, on the layout, at least
       93.25 dB there.
       ``make sizing`` prints REFN from the tables with the cascode's body
       effect (0.33 V at sf, 125 C, 5.5 V, against 0.336 V simulated).
   * - A4
     - ``ota_ac`` read its gain at 1 Hz through a 1 GH choke on OUT, about
       6.8 Gohm there, so every figure above about 125 dB was the choke's:
       128.7 dB at tt against 135 to 137 dB by two other methods.
     - printed figure wrong above about 125 dB
     - An ideal buffer drives the choke (1e15 H), so it never loads OUT, and
       the gain is read at 1 mHz, where the loop through the choke is open
       for gains up to 160 dB.
     - ``tests/after_signoff/test_ota_ac_figures.py`` compares signoff's
       run at tt with Gm/Gout from a held copy
       (``tests/cases/ota_gain_point.spice``) on the same extracted netlist
       at two points: 139.41 dB against 139.42 dB, and 132.35 dB against
       132.35 dB (commit 511eb60). The test allows 1 dB.
   * - A6
     - signoff runs a ``samples`` row at the typical corner alone unless the
       row lists its corners, and the specification's two mismatch rows
       listed none, so mismatch was held at tt only.
     - binding mismatch rows held at tt only
     - The lock now lists all five process corners, with a reason, on
       ``offset_residual_v1`` and ``offset_residual_v2``, and
       ``signoff/gc_qmeter.limits.toml`` is a copy of it again.
     - ``signoff lock`` (LOCK PASS on commit ba56f51) and the lock check of
       ``signoff run``. The release form runs the 40 samples of
       ``peak_offset`` at all five corners (``doc/gc_peak_compare.rst``);
       signoff shares each sample run between the two rows, 200 runs in all.
       The short form that CI runs holds 10 samples at sf, -40 C, 3.0 V
       and at ff, -40 C, 5.5 V.
   * - A7
     - A random draw of 60 layout faults over 25 built cells caught 43. Two
       of the real faults passed, each one MiM dummy unit drawn at 0.9 W
       (``gc_limit_mim_least`` unit D2_3, ``gc_limit_mim_long`` unit D2_1).
       netgen merges the parallel dummies of an array and compares their
       summed area within 1 %, so one unit 10 % narrow moves the sum by
       0.8 %.
     - real layout fault passes sign-off
     - No tying makes LVS compare each unit, because every dummy of an
       array joins the same two nets (VSS and the bottom-plate sheet BOT).
       The unit check (``gallerycells.unitcheck``, ``make units``) reads each
       built MiM array with KLayout and holds every capm shape to the
       array's W and L within 0.0025 um, and every array to its count of
       units. ``signoff/pending`` keeps the row
       ``gallerycells:tool:mim_unit_size`` for the LVS limit.
     - ``[[fault]] mim_dummy_width`` (``tests/faults/mim_dummy_width.patch``,
       the corner dummy of every array at 0.9 W), caught by ``make units`` in
       ``signoff run``. On the patched copy, ``signoff run --only lvs``
       passed ``gc_hold_cap`` and failed ``gc_limit_mim_large`` only for a
       short that the narrow unit opened in the metal3 sheet. The kit
       generator raises 1.8 um to its least width of 2 um, so the patch
       plants nothing in the two arrays of 2 um units. The draw's own two
       mutants were not rebuilt here. ``tests/test_unitcheck.py`` covers a
       unit 0.01 um narrow, a unit 0.01 um long, a missing unit and a
       missing or garbled GDS.
   * - N1
     - ``make test`` alone on a fresh clone with an empty HOME gave 2 failed
       and 306 passed, because ``tests/test_ota_hand.py`` and
       ``tests/test_schematics.py`` read ``build/spice/gc_ota.spice`` and
       the cells' subcircuits, which only ``make layout schematics`` wrote.
     - a README command fails on its own
     - ``make test`` now depends on ``make netlists`` (every cell's
       subcircuit and symbol, written without Magic) and ``make
       schematics``. ``.ci/run`` removes ``.venv`` and ``build`` and runs
       ``make test`` before anything else is built.
     - ``make test`` on a fresh clone of commit f46a908 with ``env -i`` and
       an empty HOME: 313 passed. The test step of every ``.ci/run``.
   * - N2
     - A width of -1.0 in ``blocks/gc_ota/instances.toml`` made ``make
       layout`` print a traceback ending in ``SizeError: DiffPair: w = -1.0
       um is below 0.42 um``, and a broken table header one ending in
       ``TOMLDecodeError``, neither naming the file or the instance.
     - a user cannot find the fault
     - The build reads each table through one function that turns a TOML
       error, a refused size or an unknown parameter into one line that
       names the file and the instance, and exits with 1 without a
       traceback. A sizing row, which the build does not draw, has its W and
       L checked against the kit too.
     - ``tests/test_build.py``: the two cases above run through the build's
       ``main`` and print exactly one line, and the table tests match the
       file, the instance and the kit rule.
   * - B1
     - After the trough OUT must fall to about 0.42 V to cut the mirror
       current a hundredfold, below the OTA's output floor near 0.47 V, and
       HOLD went on falling (plan's cell: 317 ns, 3.9 mV; residual -4.34 mV
       at V2, ss, 3.0 V, 125 C). With the repaired gc_ota the rectifier still
       draws 1.61 mV from HOLD after a V2 trough at ss, 125 C, 3.0 V, and a
       first-order loop of the plan's crossover alone falls 0.17 mV at V2 and
       0.83 mV at V1 after the trough, so 0.5 mV cannot hold at the V1
       trough of the smoke bench.
     - binding residual rows fail at three corners
     - Units of 1.63/1 um with cascodes of 1.63/0.5 um (less capacitance on
       the mirror node): 1.26 mV. A sink at the mirror input, a follower
       level shift of the mirror gates and an ideal level shift were tried
       and recorded in ``doc/gc_peak_compare.rst``; none meets the bound.
       Open: ``gallerycells:review:B1`` in ``signoff/pending``.
     - Before the level shift of row D2: ``make sizing`` (turn-off check,
       0.19 V against the floor of 0.47 V); the release form of the
       sign-off on commit 511eb60: the residual negative at every point, the
       VTH2 systematic row missed by up to 1.34 mV (sf, 125 C, 5.5 V). With
       the level shift and the preset (rows D2 and D3): ``make sizing``
       meets the turn-off check (0.22 V over the floor, ff, 125 C, 5.5 V);
       ``signoff sim signoff/gc_qmeter_release.toml peak_offset
       --schematic`` meets the four offset rows
       (``doc/gc_peak_compare.rst``). ``tests/test_peak_smoke.py``: HOLD
       still falls 1.61 to 3.43 mV after the trough at the three points, a
       listed miss, and ``gallerycells:review:B1`` stays open for it.
   * - B2
     - Loads on the mirror node cost loop margin: 49.2 degrees at 0.12 uA
       with the built switch and clamp (ss, 3.0 V, 125 C), 40.0 degrees with
       0.1 pF there.
     - binding row fails at a locked corner
     - The buffer is joined to OUT only in compare, by its own switch, and
       its input is held at VSS in track. The sizing's mirror-pole check
       (R3) counts the mirror gates, the OTA output, the clamp, both sides of
       the track switch and the open buffer switch; the pole of S_in and of
       the track switch is held ten times above the loop crossover.
     - ``make sizing``: R3 met at 0.10 uA least current (19.1 degrees for the
       mirror pole, fs, 125 C, 3.0 V), the switch pole 53 times the
       crossover. ``signoff sim signoff/gc_qmeter.toml peak_loop
       --schematic`` with the cell's real load on the mirror node, at both
       threshold levels and both currents: at least 50.96 degrees (sf,
       125 C, 5.5 V, VTH2 trough) and 62.1 degrees at fs, 125 C, 5.5 V
       (VTH2), against 44.6 degrees there in the review. On the schematic
       only; ``gc_qmeter:spec:peak_loop_pm`` stays pending for the layout.
   * - B3
     - At the end of track OUT sits at its floor, so a buffer that trips
       0.3 V above the start of compare reads 1 for references above the
       stored level.
     - comparator decides wrongly or late
     - ``gc_pc_buffer`` trips at an absolute level, where its 0.83/1 um NMOS
       sinks 2.5 uA from the IBR reference, within 0.15 V of the rectifier
       input at 0.12 uA plus 0.3 V at every condition. The compare-speed
       check counts the move from the floor to that trip.
     - ``make sizing``: trip -0.081 V to +0.06 V off its level, compare load
       0.062 pF estimated against the 0.262 pF bound;
       ``tests/test_sizing_peak.py`` compares the trip with ngspice (1.0176
       V against 1.0233 V at tt, 27 C, 5 V); ``tests/test_peak_smoke.py``
       reads CMP correctly 5 mV above and below VTH1 at three points.
   * - B4
     - One track and compare transient took 2.0 s after a 2.3 s model load,
       so an eight-step bisection in separate runs costs about 69 s a
       sample, and the 200 mismatch samples and 45 systematic points take
       106 to 281 CPU-minutes.
     - CI overruns the hour on two cores
     - The whole search of a sample runs in one ngspice run. Only sources
       change between its transients, so nothing is parsed again, and the
       search closes on OUT at the latch instant by regula falsi.
     - ``doc/ci_budget.rst``: on commit 67b591b a search took 12.5
       transients a sample on average and a run cost 89 s on one core, and
       the 245 runs took 446 CPU-minutes, which two cores can't give in the
       hour. The search now runs in one transient of repeated cycles, paused
       at each latch (commit 0c4f0c9): 6 to 10 cycles a run, 8.0 on average
       over the 245 runs of the release form, and about half the time of the
       earlier search at tt in runs side by side. ``peak_offset`` runs in CI's
       short form (row D1).
   * - V1
     - The first device-voltage check of the smoke transient found the
       buffer's drain at -0.65 V when its input was reset (5.65 V across the
       CMP inverter's PMOS gate at 5 V), and gc_ota railed at VDD in compare,
       so that its PMOS booster output fell to -0.80 V when track began
       (6.3 V across the booster's MOS capacitor at 5.5 V, fs, 125 C).
     - a gate past the kit's rating
     - A small buffer NMOS (0.83/1 um), a long reset of its input, and a
       PMOS clamp on the buffer input with its gate on VC, which through a
       transmission-gate buffer switch holds OUT below about 3 V in compare.
       At 5.5 V the PHI edges still take nodes 60 mV to 0.28 V past the
       rails (5.77 V at most; 5.80 V with the level shift and the preset,
       commit 0bb3527). Open: ``gallerycells:review:V1``.
     - ``tests/test_peak_smoke.py``: every device within its ratings at tt,
       27 C, 5 V and at ss, 125 C, 3.0 V; the 5.5 V point is a listed miss.
   * - D1
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 4,756 s
       (signoff's rows 1,808 s, faults 2,052 s) with only gc_ota and
       ``peak_loop`` in its rows, while ``peak_offset``'s 245 runs cost 446
       CPU-minutes and ran outside CI, so the offset rows could not be signed
       off; the ring-down and three layouts are still to come.
     - CI over the hour on every machine of this kind
     - Two locked forms with the same rows and limits: the short form in CI
       (its points and mismatch corners chosen again after each release-form
       run), the release form at
       every point before a release, both including one design file. The
       project's own rows stand in each form at its points. ``peak_offset``
       searches in one transient of repeated cycles (6 to 10 a run), and
       comparisons with signoff's figures run after it.
     - ``.ci/run`` on a clean clone of commit 81ea8ee, alone under
       ``taskset -c 0,1``: rc 0, SIGNOFF OPEN, 9 of 9 faults, 1153 s
       (pytest 129 s, signoff 780 s, comparisons after it 73 s). The release
       form on eight cores on commit 511eb60: 2068 s, every row at every
       point (``doc/ci_budget.rst``).
   * - D2
     - At sf, 125 C, 5.5 V OUT falls to 0.27 V at 4 nA of rectifier
       current, where the OTA's gain collapses; HOLD - VIN in track goes
       from -1.8 mV at 120 nA to -8.0 mV at 4 nA, and the stored trough lands
       2.5 mV low at VTH2 (residual -3.34 mV).
     - binding offset rows fail at hot, high supply
     - A level shift between OUT and the track switch: a common-gate PMOS
       (``gc_pc_shift``, ten 10/0.5 um fingers) with its gate on the mirror
       input's middle node XIN and its well on OUT, carrying a standing
       1.25 uA to a sink below it (``gc_pc_shift_sink``, 5/4 um, fed from
       the IBR reference). OUT sits a VSG above XIN and hardly moves with
       the rectifier's current, because XIN falls as the input cascode
       takes more current. The OTA sources the standing current in both
       phases, because in compare the sink still draws it through the
       shift, so its offset is stored and cancelled. Tried first, in decks
       outside the project (not committed): an NMOS diode (10/0.5 or
       40/0.5 um) shifted 0.6 to 0.9 V, most of it body effect, and put OUT
       at 2.15 to 2.36 V at 6 uA and 3.0 V; a sink gated from VC sat in
       triode and gave up to 4.9 mV; a PMOS diode with its well on OUT met
       the four offset rows in the release form but put OUT at 1.72 V at
       0.12 uA at ff, -40 C, 3.0 V, where the loop kept only 47.5 degrees
       (four points of 45 under the row); a common-gate PMOS with its gate
       on VSS mended 3.0 V but left 45.1 degrees at ff, 125 C, 5.5 V.
     - ``make sizing``: the rectifier turns off at OUT = 0.68 V, 0.22 V over
       the OTA's floor (ff, 125 C, 5.5 V), and OUT stays at 1.67 V or less
       at the largest rectifier current (31.1 uA into the mirror, sf, -40 C,
       3.0 V), against 2.26 V with a diode. ``signoff sim
       signoff/gc_qmeter_release.toml`` on the schematic, commit 214bbbf:
       ``peak_loop_pm`` met at all 45 points (56.8 degrees at least);
       three offset rows met (VTH2 1.850 mV, systematic +1.663 and
       -1.537 mV), the VTH1 mismatch row missed at sf_3v0_cold with
       2.185 mV after three recorded attempts (``doc/gc_peak_compare.rst``).
       The split of the residual into its four parts was not run here.
   * - D3
     - OUT starts compare from its rail, stays at 0.26 to 0.35 V and reaches
       the buffer's trip only in the last 0.5 us of 2.5 us, costing -0.4 to
       -1.0 mV at every point.
     - binding offset rows lose half their room
     - For a delay after PHI falls, two switches in series join the buffer
       input, and through the buffer switch OUT, to a trip replica
       (``gc_pc_replica``, the buffer's input device twice at half its
       current, so 30 to 60 mV below the trip and CMP stays 0). The delay is
       a bias stage of the buffer's cell charging a 116 fF MOS capacitor
       (``gc_pc_delay_cap``) from its 2.5 uA load, and two inverters. OUT is
       not parked off its rail in late track.
     - ``tests/test_peak_compare_error.py`` with
       ``tests/cases/peak_compare_error.spice`` (HOLD held by a source, OUT
       railed low in late track): the reference at the latch lies
       0.059 mV from the DC offset at tt, 27 C, 5 V (VTH2) on commit
       214bbbf. The same deck at five points and both thresholds: 0.027 to
       0.168 mV (table in ``doc/gc_peak_compare.rst``).
   * - D4
     - With 50 fF of wiring on the mirror node the loop margin at sf, 125 C,
       5.5 V falls from 51.0 to 45.9 degrees.
     - peak_loop_pm fails after extraction
     - The level shift moves the mirror pole from 7.5 to 14.5 MHz at sf,
       125 C, 5.5 V. The target of 55 degrees with 50 fF added was missed
       in three attempts, each with 50 fF on the mirror node at the seven
       points of the short form (decks outside the project, not committed):
       the shift with the 5:1 mirror, 52.1 degrees at least (ff, 125 C,
       5.5 V); a 6:1 mirror (a lower crossover), 59.2 degrees, but the VTH1
       mismatch row then read 2.07 mV at fs, 125 C, 5.5 V in 10 samples, so
       it was not taken; the shift at 2.5 uA with the 5:1 mirror, 52.5
       degrees (ss, 125 C, 3.0 V). The 5:1 mirror stays.
     - ``signoff sim signoff/gc_qmeter_release.toml peak_loop --schematic``
       (``doc/gc_peak_compare.rst``); peak_loop on the extracted cell waits
       for the layout (``gc_qmeter:spec:peak_loop_pm``).
   * - D5
     - A random draw of layout faults at review (seed 4242, 40 mutants over
       13 cells and 24 more on gc_ota's routing) caught every real fault but
       one: one finger of gc_ota_fold's XOUT2 branch drawn at 4.5 um for
       5 um. netgen merges the 14 parallel fingers and compares their summed
       width within 1 %, and the cut moves it by 0.71 %. The same holds for
       gc_ota_load (14 a side) and gc_ota_tail (28).
     - real layout fault passes sign-off
     - The unit check (``make units``) also reads every built cell of
       transistor rows. It measures each kit device instance from the
       layout (W and L of each gate, the gates as fingers) and holds it to
       its row's W, L and finger count, which each primitive's
       ``unit_rows()`` writes from the instance table's sizes, within
       0.0025 um. ``signoff/pending`` keeps the row
       ``gallerycells:tool:transistor_unit_size`` for the LVS limit.
     - ``[[fault]] bank_finger_width`` (``tests/faults/bank_finger_width.patch``,
       the first finger of gc_ota_fold's XOUT1 branch at 4.5 um), caught by
       ``make units`` in ``signoff run``: 10 of 10 faults in the CI run of
       commit 550b8b6 on two cores (``doc/ci_budget.rst``). On the patched copy the unit check
       printed unit M1 at 4.500 um and ``signoff run --only lvs`` passed all
       49 cells (the fault as the review found it, passing LVS). A finger of
       XOUT2 drawn by the generator at 4.5 um leaves its drain below the top
       track, which LVS caught as an open, so the patch cuts XOUT1. The
       draw's own mutant was not rebuilt here. ``tests/test_unitcheck.py``
       holds a unit 3 nm narrow or long (fails) and 2 nm (passes), a unit of
       each of two rows drawn at the other row's length, a unit one finger
       short, unequal gates in one unit, a missing unit, and a missing or
       garbled GDS.
   * - X1
     - With the built cells extracted, the loop is unstable at 0.12 uA at
       tt, and both systematic offset rows fail.
     - binding rows fail after extraction
     - open, in ``signoff/pending``
     - both benches on the extracted cells, commit 9340c74, outside the
       project
