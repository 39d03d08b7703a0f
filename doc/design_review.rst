Design review findings
======================

The plan of wake-rx-400 was reviewed before design work, first by three
reviewers reading the specification and the plan, then once more after the
PMOS pair moved to VDDC. A second reading of the plan added two cases. This
table keeps each finding with the fix that the design carries and the test or
run that covers it. Where the covering part comes with a later issue, that part
is named and its row stays in the pending list.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the injectors and the bias generator fed from VR, the rings lose
       part of the DAC current as the injection grows, so the centre frequency
       falls by several trim steps and a search calibrated without injection
       finds no code.
     - high
     - The PMOS pair and its replica run from VDDC, so the NMOS pair's current
       out of ring A and the PMOS pair's current into ring B largely cancel.
       The trim search will run with the injection on, and every binding row
       is held at both amplitudes.
     - The sizer places the DAC against each corner's centre at both
       amplitudes, with the injector pairs' DC and the return legs in its
       model (the sizer report, section The DAC). ``tests/test_predictions.py``
       holds the free-running frequency of every code and the band centre at
       both amplitudes against ngspice. The lock bench at nine corners comes
       with a later issue.
   * - 2
     - A lock test that held every crossing to the 2 f_in grid read a block
       with a -20.5 dBc spur as unlocked.
     - high
     - Even and odd crossings are held to the input's grid apart, and their
       alternation is left to the spur row.
     - ``tests/test_waveform.py``: an alternation of 0.03 of a period reads
       locked.
   * - 3
     - A run slipping 0.3 MHz outside the locking range stayed inside a 0.02
       band for the whole window and read locked.
     - medium
     - A drift bound of 0.005 of an output period over 16 input periods, and
       exactly two crossings in every input period.
     - ``tests/test_waveform.py``: slips of 0.1 and 0.3 MHz past the edge read
       unlocked, and drifts of 0.98 and 1.02 times the bound fall on either
       side.
   * - 4
     - The CI estimate counted each fault once and took an unmeasured 40 s per
       lock bench, so the run could pass 60 minutes on two cores.
     - high
     - The first extracted transient is timed (``make smoke``) and the budget
       is redone from it.
     - The first-cut report, section First timing, and CI's own duration on
       a clean clone.
   * - 5
     - xschem writes the top level as a comment unless ``top_is_subckt`` is
       set, so LVS and every bench lose the cell.
     - medium
     - The netlist is written with ``set top_is_subckt 1``, and Cedil refuses
       a netlist whose first active subcircuit is not ``doubler`` with the port
       table's ports in order.
     - ``tests/test_circuit.py``: the netlist opens an active ``.subckt
       doubler``, and a commented top level is refused.
   * - 6
     - The mixer's LO load was folded into the ring's node capacitance, which
       never sees it behind two inverters.
     - medium
     - Only the buffer's first inverter loads the ring. The second inverter is
       sized for the LO load, which the benches place on LOP and LON.
     - The sizer folds the first inverter's gate, seen through the buffer's
       coupling capacitor, into A3 and B3, and sizes the second inverter for
       the load alone. ``tests/test_predictions.py`` holds the predicted
       frequencies and currents against ngspice.
   * - 7
     - A quarter-width PMOS injector may still meet the -20 dBc spur row.
     - medium
     - The patched schematic is simulated at both amplitudes first, and a
       surviving fault is listed as a miss without weakening the design.
     - The planted-fault issue.
   * - 8
     - A single centre tap at half the supply lets the PMOS pair hold B1 above
       the next trip point at fs and ff, 85 C.
     - high
     - Each pair mirrors its own replica, a diode of its own type and length
       fed from IREF, so its quiescent current follows a width ratio. The
       margin bench checks B1's pull-down, and A1's pull-up against the NMOS
       pair, at all nine corners.
     - ``tests/test_circuit.py``: injector margins at every corner, and a
       fixture with a sixteenfold PMOS pair that must fail.
   * - 9
     - The same centre tap leaves the NMOS pair below threshold at ss and sf,
       -20 C, so twice the PMOS pair's 2 f_in current overstates the injection
       and no tolerance separates the clean sizer from the planted fault.
     - high
     - Separate replicas keep both pairs conducting at every corner. The sizer
       does not make the two pairs' 2 f_in currents equal: by the tables the
       PMOS pair gives about a quarter of the NMOS pair's at the same
       quiescent current, and matching it would break the current budget. The
       model counts both pairs' currents, and the dual-injection factor
       doubles their mean (the sizer report, section Injectors).
     - The locking range at both amplitudes against ngspice in
       ``tests/test_predictions.py``, and the fault
       ``no-dual-injection-factor``, which that test catches. The unequal
       pairs stay a listed deviation from this finding.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - Case
     - State
     - What was run and what follows
   * - 1
     - Every lock run starts on the antiphase orbit, so a block whose rings
       start in phase, or do not start at all, would still pass.
     - partly handled
     - The margin bench now starts from power-up. Supplies ramp from zero
       with every ring node discharged, at the lowest trim code and with the
       injection off. The rings reached antiphase at all nine corners on the
       schematic, without mismatch. The lock bench of a later issue must reach
       antiphase lock from the same power-up at the found code before it
       reports ``locked = 1``, and its mismatch samples must do so too. That
       rule stands in the pending row of ``lock_400``.
   * - 2
     - Transient analysis adds no device noise, so a phase-noise bench with
       noise only on the injection reads close to 0 dB excess whatever the
       ring adds.
     - handled
     - The pnoise bench puts a noise source across every MOSFET and poly
       resistor of the extracted block, with levels from ``.noise`` of a
       replica of each device at its operating point in the locked cycle, and
       a second run with a clean input shows the block's own noise. The input
       level, -120 dBc/Hz, and the offset band, 1 to 10 MHz, are stated in
       the bench report (Lock, range and phase-noise benches of wake-rx-400,
       Phase-noise bench).

Review of the sizer's changes to the plan
-----------------------------------------

Two changes to the plan came with the sizer: DC return legs at A1 and B1, and
an output buffer whose first inverter is AC-coupled and biased at its own trip
point. Before they were built, a reviewer who got only the specification, the
plan and a description of the change read them. The findings, shortened, and
what the design does about each, are below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Finding
     - State
   * - 1
     - Fixed return legs cannot follow a DC rise that grows with amplitude
       and moves with corner. A tolerance bench of the error band at six
       corners was asked for.
     - Partly handled. The legs return the pairs' quiescent current only, as
       mirrors of the replicas, so they track process and temperature. The
       rise is left, and the locking range at both amplitudes is measured on
       the schematic at tt. The tolerance bench is not built. The lock bench
       at nine corners comes with a later issue.
   * - 2
     - The rise and the legs' currents must be cycle averages over the ring's
       own waveforms, and a test should hold them against ngspice.
     - Partly handled. The model takes the tables at the node's mean voltage
       and counts a share ``INJECTOR_SATURATION`` of the rise, set from the
       NMOS pair's mean current in a run. The VDDC current, which holds the
       legs and the pairs, is tested at two codes and both amplitudes. The
       pairs' mean current is not tested on its own.
   * - 3
     - The legs' gate-drain capacitance couples A1 onto IBIAS and B1 onto VBN,
       which may modulate the DAC and carry a fundamental into the injector
       gates in common mode.
     - Open. No gate filter was added, and the ripple on IBIAS, VBN and VBP
       was not measured. The spur rows of a later issue will show its effect.
   * - 4
     - Start-up, and the legs acting before the rings run, need a power-up
       bench at the slow and skewed corners.
     - Open here. The lock bench powers up from zero with every node
       discharged, but it was run at tt only in this issue.
   * - 5
     - Wider injectors raise the fundamental leakage under mismatch, and the
       legs add their own mismatch.
     - Open. Mismatch was not run. The 40-sample spur row stays pending.
   * - 6
     - The current budget at the top code must be redone branch by branch.
     - Handled in the model. The sizer predicts the VDDC current at the
       locking and top codes, and the test holds both against ngspice. The
       top code draws more than the plan's 230 uA (the sizer report).
   * - 7
     - The DAC span must follow from the coverage rule, not from a number
       chosen beforehand.
     - Handled. The sizer places base and unit from the current each corner
       needs at both amplitudes. The step is wider than the rule allows
       (the sizer report, section The DAC).
   * - 8
     - The buffer's bias time constant sets the spur and the lock time, and
       its capacitor loads the ring.
     - Partly handled. The sizer folds the capacitor and the inverter's gate
       in series into A3 and B3. An ngspice operating point at tt gives the
       20 um res_high_po 20.9 kOhm, so the time constant with the 50 fF
       capacitor is about 1 ns. The lock bench later showed that this time
       constant stopped LOP at ss and sf, -20 C and 200 mV, and the resistor
       is now res_xhigh_po (the review of the buffer's bias resistor below).
       Its effect on the spur is not measured on its own.
   * - 9
     - A buffer biased at its trip point draws static current from VDDO,
       most of all at ff, 85 C, and sits at mid-rail when the core stops.
     - Open. The VDDO current was not reported per corner.
   * - 10
     - The buffer change may not be needed once the legs restore the swing.
     - Kept. In probes at tt and 100 mV, with injectors at three times the
       first cut's and ideal 20 uA return sources, the first cut's skewed
       buffer gave duty cycles of 50% and 74% on LOP and LON, the AC-coupled
       one 46% and 58%.
   * - 11
     - AC-coupled injector drains, or an amplitude-tracking return, would
       remove the injectors' DC at every amplitude.
     - Not taken in this issue, for time. Once the corner benches showed the
       rise behind LOP's duty at ss and sf, -20 C and 200 mV, an
       amplitude-tracking return was probed on the extracted block. It cost
       31.7 uA at tt and 200 mV and lost lock at four of eight points at
       their codes, so it was not taken (Sizer of wake-rx-400, section Output
       buffer). AC-coupled drains were not tried.
   * - 12
     - The plan's text, budgets and area need the new parts, and the
       quarter-width PMOS fault may now unbalance B1 rather than raise the
       spur.
     - The sizer report describes the parts. The plan itself is not edited
       here. The fault comes with the lock bench.

Review of the buffer's bias resistor
------------------------------------

The lock bench at every corner found LOP above half the supply for the whole
lock window at ss and sf, -20 C and 200 mV. The change that followed makes the
buffers' bias resistors RBA and RBB res_xhigh_po of the same 20 um, about
114 kOhm in place of 22 kOhm, and adds a test of each line's own crossings to
the lock test. Before it was committed, a reviewer who got only the
specification, the plan and a description of the change read it. The findings, shortened, and
what the design does about each, are below. The figures of the lock bench that
the states quote are those of Lock and range benches of wake-rx-400, section
Figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Finding
     - State
   * - 1
     - By the kit's model the resistor spans 98 to 133 kOhm over its corner
       sections and rises to 123 kOhm at -20 C, and with the capacitor and
       the gate the time constant is 9 to 16 ns. signoff's corners load the
       typical resistor only, so a run with the resistor corners was asked for.
     - Open. The resistor corners were not run. In scratch probes at ss,
       -20 C and 200 mV, LOP's duty was 100% with 22 kOhm of res_high_po and
       64.4% with 29 kOhm of it. With res_xhigh_po from 29 to 228 kOhm it
       stayed between 56.1% and 58.0%, so the resistor's spread lies on the
       flat part.
   * - 2
     - The self-bias centres the first inverter on the waveform's mean, not on
       half duty, so a trip-point offset and A3's own shape both move the
       duty. Splitting the remaining error between the two would show whether
       the fix belongs in the buffer or in the ring.
     - Open. The split was not measured. The probes of the ring's balance in
       Sizer of wake-rx-400, section Output buffer, point at ring A's low
       mean.
   * - 3
     - ngspice's .noise gives no noise for the kit's poly resistor models, and
       the buffer's noise reaches LOP and LON unsuppressed. A trnoise source of
       4kT/R across each bias resistor in the phase-noise bench was asked for.
     - Open. It goes to the phase-noise bench, whose pending row already asks
       for device noise sources.
   * - 4
     - The injection's enable steps ring A's mean, which reaches XA through
       the capacitor and decays with the bias time constant, so it may lengthen
       the lock time.
     - Partly handled. Every lock run starts from a discharged power-up with
       no initial condition, and the lock time at tt is within the row. The
       mean of XA per input period was not logged.
   * - 5
     - With the ring stopped, both buffer inverters sit at their trip points,
       draw crowbar current from VDDO and hold LOP and LON near mid-supply.
     - Open, as finding 9 of the sizer's review.
   * - 6
     - Resistor mismatch only changes the settling rate, and the inverters'
       trip-point mismatch sets the offset. The duty of every mismatch sample
       should be reported.
     - Partly handled. The lock bench prints both lines' duty for each of the
       40 samples at tt and 200 mV, but lo_duty holds the corners only.
   * - 7
     - The per-line test is needed, but a line that switches between 0.45 and
       0.55 V passes a count of crossings. A run that fails only on a line
       gives the trim search no frequency error to act on.
     - The small swing is a listed miss in ``tests/test_lock.py``. No run of
       the signoff run failed on a line alone, so the search's handling of
       such a run was not exercised.
   * - 8
     - res_xhigh_po is drawn with its own implant beside the injectors'
       res_high_po, so the footprint and the extraction must be shown.
     - Handled. drc, lvs and pex pass on the rebuilt layout, the area is
       unchanged, and the extracted netlist holds both resistors as
       res_xhigh_po_0p35 of 20 um with the body on VSS.
   * - 9
     - The plan's text should name the new resistor, the mean-centring bias,
       the per-line rule, the duty row and the stopped-ring current, and its
       risks table should gain the duty at the cold corners, the bias
       settling and the resistor's extraction.
     - Not done here. The plan is not edited. The sizer and bench reports
       describe the change.
   * - 10
     - The two remaining points should not be accepted as open items. An
       amplitude-tracking return that replaces MDCA, compared after a new trim
       search, would remove the cause. A larger fixed MDCA returns too much at
       100 mV and brings the top code near the current limit.
     - Not taken. An MDCA one unit larger, the smallest form of the fixed
       alternative, was built after the review. It brought sf, -20 C, 200 mV
       to 54.0% and ss, -20 C, 200 mV to 56.6%, but the DAC it needed left a
       gap at ff, -20 C and 100 mV, where no code locked, and it was
       reverted. The tracking return that replaces MDCA, after a new search, is
       the next step. Until then the points stay in ``signoff/pending``.

Review of the compact floorplan
-------------------------------

The compact layout puts each ring and latch stage in an inverter column, the two
rings in two halves mirrored about a substrate strip, the DAC in rows beside the
rings' supply rail, and the capacitors and resistors above and below (Layout of
wake-rx-400). Before it was accepted, a reviewer who got only the specification,
the plan and a description of the floorplan with the first extracted figures read
it. The findings, shortened, and what the design does about each, are below.
Figures are those of Layout of wake-rx-400 unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 62

   * - #
     - Finding
     - State
   * - 1
     - The ring nets carry 13 to 15 fF of wiring against the plan's 10 fF, which
       would keep the laid-out ring near two thirds of the schematic's frequency,
       raise the ring current and narrow the range.
     - Open. After the sizer was re-derived the wiring is 11.7 to 19.1 fF and the
       extracted block free-runs at 64% of the schematic at every code. The range
       at tt and 100 mV is 16.49%, above the specification's 15%. Held by
       ``python3 -m cedil wiring``, ``python3 -m cedil free-running`` and the
       range bench.
   * - 2
     - The DAC's steps exceed 60% of the smallest locking range, so 400 MHz can fall
       between two codes at a corner.
     - Open. The sizer now checks the rule at every corner (Sizer of wake-rx-400,
       Trim steps). No DAC of whole units covers every corner within it, and the
       check is a listed miss in ``tests/test_trim.py``. The sizer then takes the
       widest base that covers, whose steps are the narrowest.
   * - 3
     - The core n-wells have a tap strip at their outer edge only, and the plan asks
       for an n-tap ring around every n-well.
     - Handled. Each core n-well has a closed n-tap ring, whose inner side crosses
       the gap with every gate slab jumping it on met2, and the guard-ring check
       passes in CI (Layout of wake-rx-400, Closing the core rings).
   * - 4
     - The buffer pfets on VDDO sit in the VDDC well, so a VDDO above VDDC forward
       biases their sources.
     - Open, as in the row layout. The schematic ties their bodies to VDDC too, so
       LVS holds. A power-up with VDDO first was not run.
   * - 5
     - res_xhigh_po is not among the plan's devices.
     - Not a change of this floorplan. It came with the buffer's bias resistor,
       whose review is above, and the plan is not edited here.
   * - 6
     - The area is over the plan's 5,000 um2.
     - Open. The block is 7,328 um2, within the specification's 10,000 um2.
   * - 7
     - The A_k and B_k latch verticals run side by side in antiphase, and stage 2's
       output crosses stage 1 on a lane above the other ring nets.
     - Partly handled. The extracted coupling between A1 and B1 is 1.6 fF, and the
       lock bench found the rings in antiphase wherever a code locked at the nine
       corners. The crossing lane is kept, since any order of three stages in a row
       has one connection over two columns.
   * - 8
     - Ring A carries MDCA and the NMOS pair and ring B the PMOS pair and MDCB, so the
       two rings are loaded differently.
     - Open. A1 carries 15.7 fF and B1 14.8 fF.
   * - 9
     - The injector pairs are mirrored rather than interleaved, so a gradient in x is
       not cancelled.
     - Open. The worst spur of the 40 mismatch samples at tt and 200 mV was
       -25.3 dBc against the -15 dBc stretch row, in the two-core CI run of commit
       4232787.
   * - 10
     - INP and INN run beside bias nets and couple 200 MHz into them.
     - Partly handled. With INP beside VBN and INN beside IBIAS the extraction gave
       7.0 and 5.9 fF between them. The input spines now run outermost beside a
       supply, which left 4.2 fF from INP into VBN, most of it along their tracks in
       the upper area's channel.
   * - 11
     - The buffer capacitor's bottom plate divides the swing at XA when it is on the
       buffer side.
     - Handled. With the top plate on A3 the extracted block's LOP stopped switching
       at sf, -20 C and 200 mV, so the bottom plate stays on A3 and B3, at a cost of
       2.3 fF on each.
   * - 12
     - A DAC leg whose fingers do not split evenly into four pieces is off centre,
       and some devices are not whole 2 um units.
     - Partly handled. The base's pieces differ by a finger, and
       ``tests/test_layout.py`` holds each leg's centroid within a finger pitch of
       the centre line. The latches are as sized, below the 2 um unit.
   * - 13
     - The floorplan reported no extracted comparison, no wiring after the sizer was
       re-run, and no DRC, LVS, antenna or guard-ring result.
     - Handled. Layout of wake-rx-400 gives DRC, LVS, extraction, wiring, the
       free-running comparison and the antenna and guard-ring checks.
