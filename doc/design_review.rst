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
     - The lock bench at nine corners and both amplitudes, and the sizer's
       centre frequency against ngspice (both later issues).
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
     - The sizer's prediction against ngspice (gm/ID sizer issue).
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
     - Separate replicas keep both pairs conducting at every corner. The first
       cut mirrors each injector one to one. The sizer will make the two pairs'
       2 f_in currents equal at tt.
     - The sizer's locking range against ngspice and the dual-injection fault
       (later issues).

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
     - not built yet
     - The pnoise bench must add noise sources for the ring, latch, DAC,
       injector and bias devices, with levels from an ngspice ``.noise`` run,
       and must state the input noise level and the offset band of
       ``excess_db``. That rule stands in the pending row of
       ``phase_noise_tracking``.
