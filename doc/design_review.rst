Design review
=============

The architecture was reviewed before design work by reviewers who had only the requirements and the architecture, and it was
reviewed again later from the architecture and the specification alone. The stack was then revised after the first
circuit (isolated M2 and M3, a ladder to a VGS replica, a lower load line), and that revision was reviewed
before it was built. The circuit that was built departs from the revision in its wells, its compensation and its
damping, and those changes were reviewed once more, by simulation, from the specification, the architecture and the
netlists. The last table holds the failing cases met while the circuit was built (14 and 15) and those of that
review (16 to 19). The crest device, which took the swing balance off C3, was reviewed in the same way,
from the specification, the architecture, the netlists and the runs of the whole amplifier on the extracted core,
and the cases of that review and of the runs that followed it are 24 to 29. The review of the work beyond the
specification gave cases 30 to 34, and a later stability sweep case 35. Each finding below is a failing case. The table gives the fix taken into the design and the bench or
run that covers it. Where a finding is still open, the row says so, and the row or part is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With M3's bulk on the substrate its VGS is 1.2 to 1.4 V, so equal DC thirds would need M3's gate above
       VBAT. The stack would then swing about 1.5 V and give 6.4 to 9.1 dBm at the slow corners.
     - serious
     - M3's gate DC sits at VBAT through its resistor, M1 and M2 share VBAT less VGS3, and the devices are 400 um
       wide for low knees. The fallback (isolated devices) is kept for the corner work.
     - ``core_op`` at all five corners prints VBAT less VG3 (row ``m3_gate_at_vbat``) and VDS1 to VDS3;
       ``high`` at ss_cold and ss_hot. Output at the slow corners is still short (``signoff/pending``).
   * - 2
     - The published frequency-dependent rule assumes each bulk at its source. With substrate-tied bulks, gmb and
       Csb leave M3 with far more swing than the mean.
     - serious
     - M2 and M3 were later isolated with their bulks at their sources (finding 10 onward), so gmb is gone.
       ``design/stack_caps.py`` solves the real-part condition for the isolated devices. At the typed-in
       operating point the rule has no root for C2 and gives 0.56 pF for C3 (``make caps``). The drawn values
       (4.5 pF, a quarter of it returned to VBAT, and 0.47 pF) were set on the extracted core by the swing
       balance, K at ff_cold and output at ss_hot, with the crest device holding the balance (finding 24),
       not by the rule.
     - ``tests/test_stack_caps.py`` checks the rules on known answers. ``high`` prints ``vds_spread_pct`` at
       3.6 V (row ``vds_balance``), and ``stack_balance`` prints each device's small-signal swing with the
       drawn capacitors. The extracted core keeps no capacitor by name, so the other rules' values are no
       longer swapped into a bench.
   * - 3
     - A reference current of (VBAT less VGS)/R moves the driver's and M1's currents by 0.52 to 1.79 times, and
       the gain by -8 to +7 dB over the corners.
     - serious
     - Constant-gm reference with an rppd resistor and a start-up circuit; replicas of the driver unit and of M1.
     - ``gain`` prints both ranges' gain and driver current at all corners; ``low`` at the ss corners;
       ``startup`` with 1 us and 100 us ramps (row ``startup``); ``bias_op`` prints every bias current.
   * - 4
     - A coil with its Q set by a series resistance carries the stack's DC through 0.12 to 0.42 V of drop.
     - serious
     - The coil is L with its metal resistance (0.2 ohm/nH) in parallel with the loss resistance for Q = 15.
     - ``core_op`` prints the choke's DC drop (row ``choke_drop``, at most 0.06 V); ``stability`` uses this
       coil model.
   * - 5
     - Bias feeds with R times C of 40 ns or more make each transient settle slowly, and CI would run 19 to 32
       minutes on 8 cores.
     - serious
     - Every bias feed's R times C is at most 20 ns (the vcas divider at 14 kohm with 1 pF is the longest).
       Transients start from the operating point and stop at 45 ns.
     - Each power bench prints the change of its output between the last two windows (rows ``settled_*``).
       CI's wall time on 8 and on 2 cores is in the README.
   * - 6
     - At power-up C3 to ground holds M3's gate low while d3 follows VBAT, so M3's VGD and VDS reach 3.6 to
       4.1 V.
     - moderate
     - C3 returns to VBAT.
     - ``powerup`` connects the cell with a 1 ns edge at 3.6 V with drive present, at every corner (row
       ``powerup_stress``). M3 stays under 3.3 V there, and so does every other device since the bias
       block's nodes were bootstrapped (case 18).
   * - 7
     - A 1.2 V range pin cannot switch a PMOS leg from VBAT or an nMOS whose source is off ground, so the step
       would be 0 dB.
     - moderate
     - The range pin drives an HV nMOS with its source at ground (the first of two inverters), which controls
       the pass and shunt devices that bias the switched driver units.
     - ``gain`` at ss_cold with the pin at 1.08 V prints each range's driver current; ``bias_op`` prints their
       ratio (row ``range_ratio``).
   * - 8
     - A fifth-order AM-AM fit misses a stage 3.5 to 5 dB into compression by 0.5 to 0.9 dB.
     - moderate
     - Odd orders up to seven, with each stage's residual printed.
     - ``model`` at every corner prints each stage's residual at 0 dBm (at most 0.25 dB); see case 20 for the
       steps away from 0 dBm.
   * - 9
     - At the class-AB bias fT is 12 to 17 GHz, so 2.45 GHz is fT/5 to fT/7, and the balance moves if gm
       departs from the value the capacitors were sized at.
     - moderate
     - Capacitors sized at the large-signal gm, which the constant-gm bias holds.
     - ``vds_balance`` and its mismatch row at every corner. The run at plus and minus 25% gm is not built.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - A
     - At 0 dBm a low range made by lowering the driver's bias drives the device into class B, so its output
       falls only about 6 dB, and no row sees it because the step is measured at -20 dBm.
     - serious
     - The range pin switches whole driver units, so the units' current density and their share of the drive
       are the same in both ranges.
     - ``low`` runs both ranges at 0 dBm and prints their difference (row ``range_drop``, 6 to 12 dB).
   * - B
     - A reference stuck in its zero-current state passes a start-up row that takes its final value from the end
       of the ramp.
     - serious
     - The final value is the driver current at the operating point of the same corner.
     - ``startup`` prints that current over the design current (row ``startup_live``, 0.5 to 2) and each ramp's
       end error against it (row ``startup_end``, at most 5%).
   * - C
     - VBAT carries C3's and the interstage coil's return, but had no decoupling inside the IP, and the bench's
       supply had no inductance.
     - serious
     - Decoupling from VBAT to ground sits in ``pa_interstage`` and from VBAT_PA in ``pa_output_match``, each
       with a series-RC damper for the bond-wire resonance.
     - ``high``, ``low``, ``gain`` and ``stability`` put 1 nH in series with each supply and 0.1 nH with ground,
       with no decoupling of their own.
   * - D
     - Most binding rows are judged on the schematic core, so layout capacitance at M3 could push the balance
       over its row.
     - serious
     - Every whole-amplifier bench must use the extracted core once it is drawn, and fail if that netlist is
       missing or stale.
     - ``signoff/pa.toml`` gives the core its layout and extracted netlist, so every whole-amplifier bench
       simulates the extracted core at every corner, and a missing or unmatched netlist fails the run.

Review of the revised stack
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - A load of 85 to 110 ohm at d3 delivers 14.5 to 15.2 dBm at 3.3 V, and at 35% stack efficiency the total
       current is then 29 to 33 mA, over the 25 mA row.
     - serious
     - The load was raised (about 150 ohm at d3 as built) and the idle currents of M1 and the driver lowered.
     - ``high`` runs each process at 3.3 V and 27 C (row ``supply_current``), and at ss_hot and ss_cold.
   * - 11
     - With each n-region at its own drain, the isolbox's p-well capacitance lies from drain to source, so the
       compensation of equation (20) of the frequency-dependent stacked-PA article (reference 1 of the stack design
       note) over-compensates M2 and M3 and leaves
       net negative capacitance at d2, a stability risk at ff_cold.
     - serious
     - The external compensation is solved from equation (18) less the p-well and drain junction. The circuit
       went further (findings 14 and 15): no external drain-source capacitor, M2's n-region at VBAT, and M3's
       fed from its drain through 10 kohm.
     - ``tests/test_stack_caps.py``; stage rotations printed by ``high`` (rows ``phase_stage``,
       ``phase_stack``); ``stability`` at ff_cold.
   * - 12
     - Magic and netgen know no isolbox, so the extracted core would lose the p-well capacitance and a floating
       n-region would pass.
     - serious
     - The core is signed off with Magic's netlist plus the isolboxes read back from the GDS by
       ``layout/add_isolboxes.py``, which must match the schematic. The layout draws each contact ring and ties
       it to its net.
     - ``signoff/stack_core.toml`` (drc, pex, the core row) and its layout fault, in which M3's ring lands on d2.
       Signoff's LVS cannot read an isolbox, which is listed with a ``tool:`` reason, and ``make lvs-kit`` runs
       the kit's own LVS.
   * - 13
     - VDS3 equals VGS3 at every supply, so a fixed ladder cannot balance both ends of the cell's range.
     - moderate
     - The ladder runs from VBAT to a VGS replica, with g2 two thirds of the way up, so M1's idle VDS is twice
       M2's at every supply. The balance at 3.6 V is held by the crest device and C3 (finding 24).
     - ``core_op`` at every corner (row ``ladder_ratio``); ``vds_balance`` and ``core_vds_balance`` at 3.6 V.

Review of the circuit as built
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 14
     - With M3's n-region at d3, the p-well capacitance across the common-gate device gives d3 a negative
       conductance, and K is -229 at tt.
     - serious
     - M3's n-region is fed from d3 through 10 kohm, so it follows d2 at 2.45 GHz. M2's n-region is at VBAT.
     - ``stability`` at every corner, both ranges.
   * - 15
     - The load's return current through the 0.1 nH ground bond couples the output to the input (S12 near
       -34 dB), so an idle output that reflects more than about 0.85 takes K below 1.
     - serious
     - 1 kohm across the choke, the feed coil behind its own RC, and lower idle currents. The package's ground
       inductance is kept as it is.
     - ``stability`` at ff_cold (K 1.09 on the extracted core).
   * - 16
     - Magic finds about 130 fF from drain to source across M2 and M3 in the interleaved strips, which returns
       the negative conductance of finding 14; with it K is 0.73 at ff_cold.
     - serious
     - The strips carry Metal1 over the device and Metal2 only near each bus (36 fF), and the values were set on
       the extracted core.
     - ``stability`` on the extracted core; the Cw lines of ``build/layout/stack_core.spice``.
   * - 17
     - 9 dBm at 2.7 V and 85 C and 25 mA at 3.3 V conflict with the damping that K needs: without it ss_hot
       gains 0.44 dB and 2.4 points of efficiency.
     - serious
     - The damping is held for K. Both rows were met once the crest device let C3 grow (finding 24), which
       keeps g3 stiffer where M3 carries its peak current.
     - ``high`` at ss_hot (rows ``pout_high``, ``efficiency``).
   * - 18
     - At power-up C2 holds g2 low while g3 follows VBAT through C3, and M2's VDS reaches 3.34 to 3.41 V for
       under 0.5 ns.
     - moderate
     - Not taken at first: the bias block was the worse case. Its pMOS drains sat at ground for 50 to 90 ns
       while the reference started, with the cell's 4.0 V overshoot across them. Each of those nodes has part
       of its capacitance returned to VBAT, nbias steps up so the reference starts at once, and pbias is held
       back by 96 fF. The greatest peak was then 3.15 to 3.23 V over the corners, in the stack. With the
       larger C3 the case returned on M2 and was then taken (finding 28).
     - ``powerup`` at every corner (row ``powerup_stress``), ``startup`` for the reference's start.
   * - 19
     - Nothing compared a ring's net with the schematic, so a ring redrawn onto the wrong bus would extract as a
       different circuit with nothing to refuse it.
     - moderate
     - The isolbox lines read back from the GDS are part of the extracted netlist, which pex matches against
       the schematic. nr3 is labelled so its tie can be read.
     - ``signoff/stack_core.toml`` (pex and the layout fault).

Checked with no fault shown, on the circuit before the crest device: isolbox junctions at 3.6 V under full drive (M2's p-well diode at least 1.23 V
reverse-biased, M3's between 1.05 and 1.44 V, n-region to substrate at most 5.01 V against 10.8 V), nr3 during
power-up (at most 0.22 V forward for about 1 ns, under 1 pA), rectification at nr3 (2 mV), and the bias RC
constants (all within 20 ns).

Cases met while building the model
----------------------------------

The amplifier contains no logic. The range pin drives the bias mirror's legs directly, so no logic testbench,
reset test, synthesis flow or logic fault applies, and the model is the only Verilog in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20
     - Fitted from -30 to +7 dBm, the seventh-order odd polynomial cannot follow both the driver's gain
       expansion (g1 rises 2.6 dB over its small-signal ratio near -10 dBm, as M1's input capacitance grows
       and the interstage tunes to it) and stage 1's slow compression. Single steps are missed by up to
       2.1 dB, and at tt the model's output lies 1.6 dB under the transistors' at -10 dBm.
     - moderate
     - Fits weigh relative error, and the steps are dense around 0 dBm, where the row is judged. The
       residuals there are under 0.27 dB and the agreement is within 0.14 dB at every corner. The departure
       between -15 and -3 dBm is not mended and is recorded with the sweeps.
     - ``model`` (rows ``model_agreement`` and each ``residual_*_db``), ``make sweep-check``.
   * - 21
     - Each step of the block runs starts from the bias state of the step before (g1's feed settles in
       about 13 ns), and a 0.2 ns edge rang the interstage, so a step read too early fits a transient.
     - moderate
     - 1 ns ramps, and holds of 5.5 to 10 ns, longest from -12 to -3 dB (row 26). Each step's window is read
       in two halves, and their difference is held to 0.1 dB.
     - ``model`` (row ``settled_model``).
   * - 22
     - The model is fitted to the circuit at hand, so a slip in a block moves the model and the transistors
       together and the agreement row cannot catch it.
     - moderate
     - The model's own output at 0 dBm is held to the specification's 9 dBm, and a planted slip in the
       interstage (a tenth of the series MIM) must fail it.
     - ``model`` (row ``model_pout``), fault ``interstage_cap_short.patch``.
   * - 23
     - The datasheet must state what an open range pin selects, and no bench left the pin open.
     - minor
     - A third copy in ``bias_op`` leaves the pin on its pad capacitance alone. Its driver current must be
       the low range's within 5%.
     - ``bias_op`` (row ``range_open``).

Review of the crest device
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 24
     - With C3 at the 0.56 pF that ``design/stack_caps.py`` solves for this stack, the extra small-signal gain
       at the fast cold corner takes K to 0.96 at 2.37 GHz.
     - serious
     - C3 is drawn at 17.6 by 17.6 um (0.47 pF). The crest device, not a small C3, holds the balance, so C3
       is bounded by K from above and by output at ss_hot from below.
     - ``stability`` at every corner, both ranges (row ``stability_k``).
   * - 25
     - Into a VSWR of 3 at 3.6 V the crest device lifts g3 further, so part of the excess stress could move
       from M3 to M2, and xd3's own gate oxide sees the gap between d3 and g3.
     - moderate
     - None in this circuit. The specification holds ruggedness to no row. The rerun of ``make rugged`` on
       the drawn values leaves M3 the worst device at the phases of highest stress, with 4.45 to 5.14 V against
       5.07 to 6.77 V before the crest device. M2 leads at 90 and 135 degrees at ff_cold, with up to 4.36 V,
       and the driver's cascode at the mildest phases. xd3's VGS is among
       the voltages that the study reads. The figures are in the studies.
     - ``make rugged`` at tt, ff_cold and ff_hot.
   * - 26
     - After a step of drive, g3's lift follows with the time constant of xrg3 against C3 and M3's gate, so
       the crest protection arrives late and the model's steps could be read before g3 settles.
     - minor
     - xrg3 is 5 kohm (about 5 ns), not 10 kohm. The model's steps from -12 to -3 dB, where g3's lift moves
       most, are held 8 to 10 ns, and each is read in two halves.
     - ``model`` (row ``settled_model``), with its thinnest margin at ff_cold.
   * - 27
     - xd3 sits in M3's p-well, which is d2, and the n-region nr3 follows d3's mean through 10 kohm, so the
       p-well's diode to nr3 is reverse-biased only by the gap between d3's mean and d2's crest.
     - minor
     - None taken: on the circuit with a 1.5 um device and 10 kohm to g3, the review's runs gave a least
       reverse bias of 0.61 V at 50 ohm and 0.25 V into a VSWR of 3. It was not read again on the drawn
       values.
     - None in CI; the review's runs on the earlier values only.
   * - 28
     - The larger C3 and the faster g3 carry the cell's ringing edge onto d2 at power-up while C2 holds g2 at
       ground, and M2 reached 3.301 V at ff_hot.
     - serious
     - A quarter of C2 returns to VBAT (xc2b), so g2 rises with the cell. ``signoff run signoff/pa.toml``
       at commit 6f3b558 gives 3.14 to 3.19 V over the corners, with the worst device in the bias block or
       the driver's cascode, and keeps 9.74 dBm and 25.4% at ss_hot and K of 1.05 at ff_cold.
     - ``powerup`` at every corner (row ``powerup_stress``).
   * - 29
     - A crest device drawn wider than meant lifts g3 so far that M2 takes the excess swing when fast and cold,
       and no fault stood for that slip.
     - moderate
     - A planted fault draws and netlists xd3 at 8 um where 2 um is meant. The core bench must then fail the
       core's balance row.
     - ``signoff/stack_core.toml``, fault ``crest_wide.patch`` (row ``core_vds_balance``).

Review of the work beyond the specification
-------------------------------------------

With every binding row met on the extracted core, the next steps were a bias that holds the gain over the
corners, a guard against a detuned antenna, the driver drawn and a third range. That plan was reviewed from the
specification, the architecture and the project's netlists, benches, configurations and recorded runs. Cases 30
to 34 are its findings. Cases 30 to 32 and 34 belong to the swing guard, which is now built; what it leaves
open is written in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 30
     - A guard that reads d3's peak cannot hold M3. Into a VSWR of 3 the stack's swing spread is 37 to 42%, so
       with d3 held at its normal peak M3 still reaches about 3.8 V, and a threshold low enough for M3 would
       act at 50 ohm. M2 and the driver's cascode are not seen at d3 at all.
     - serious
     - The guard senses the drain-source swings of M3, M2 and M1 in the core and of the cascode in
       ``pa_guard``, through compensated dividers into pMOS sensors whose drains are held near 0.1 V. The
       threshold comes from replicas of the sensors at a quarter of the cell, so it shares their threshold
       voltage. Into VSWR 3 at 225 degrees the sensed current is 1.35 to 1.91 times the threshold at every
       corner, and at 50 ohm the guard is idle (CI run H). Once settled, ss_cold stays at 3.35 V (design failures).
     - Row ``guard_idle`` (``high`` at every corner, 3.6 V) and row ``guard_trips`` (``guard_trip``);
       ``make crossings`` with the guard's benches (trip ratio 1.23 to 3.46) and ``guard_trip`` over ten
       mismatch samples at tt (1.64 to 2.30), in the studies. ``rugged_vswr3`` stays in
       ``signoff/pending``.
   * - 31
     - Pulling vb_drv low puts the cell less vb_drv across the driver's mirror pMOS, which hold the power-up
       row with little to spare, and acting on pbias or vg1 moves the reference, M1's replica and the range
       pull-ups.
     - serious
     - The guard's steering nMOS takes at most three and a half reference units (``glim``) from the
       driver's replica, which keeps at least 10 uA. pbias and vg1 do not reach the guard, whose threshold currents come
       from replicas on a divider of the cell. The cell and temperature terms follow the same rule.
     - ``powerup``, ``startup`` and ``bias_op`` with the guard in place, and ``bias_op`` tripped by 20 uA
       into ``sns`` (rows ``guard_tripped_stress`` and ``guard_tripped_replica``).
   * - 32
     - A loop of about 1 MHz settles in microseconds, so a load-step row at every corner would take 25 to 35
       minutes a corner, where CI has about 5 minutes left under 30.
     - serious
     - The loop's stability is shown by ``guard_loop``: detector runs into the detuned antenna at two held
       levels of the integrator, then the loop gain in AC where the loop settles, with the detector's gain
       from those runs. The crossover is 1.3 to 3.2 MHz and the margin 76 to 91 degrees (CI run H).
       The load step and the antenna cases are ``make rugged``.
     - Row ``guard_margin`` at every corner; the CI wall time in the README.
   * - 33
     - A remedy that sets the resistor's corner against the transistors', or a current that falls as the cell
       rises, rests on the locked corners' pairing. The crossings pair the process and the passives the other
       way, so the low range would rise about 3.5 dB at x_ff_cold_wcs and close the step, and x_ss_cold_bcs,
       whose step is already 5.14 dB, gains at 2.7 V.
     - serious
     - The spread was split one cause at a time (``make split``), and the bias holds the cell and the
       temperature each by its own term, taken from both replicas. The resistor is not set against the
       process. The passive corners still spread the gain 4.6 dB at tt, so the window's lower
       bound stays open, and a cell term strong enough for the range step at ff_cold starves M1 at
       x_ff_cold_wcs (design failures).
     - ``make split``; ``make crossings`` with ``gain``, ``low``, ``high`` and ``stability``; rows
       ``gain_window_low`` and ``gain_window_high`` at every corner, and the fault ``term_wrong_supply.patch``.
   * - 34
     - A loop of microseconds leaves M3 near its breakdown for up to 2 us after a load step or a switch to the
       high range into a detuned load, and the ruggedness study left out the slow corners at 3.6 V, where the
       normal stress is highest.
     - serious
     - Two-diode clamps from d3 to g3 (160 um, with 20 ohm in series with C3) and from d2 to g2 (60 um) and a
       3 um crest device on M2 lift the upper gates within a cycle. ``make rugged`` covers ss_cold and ss_hot
       at 3.6 V and the crossings.
     - Row ``guard_fast`` (``detuned``, a load step from 50 ohm to VSWR 3 at 225 degrees at 50 ns, first
       20 ns) at every corner, 3.74 to 4.08 V in CI run H; ``make rugged`` with the step and range-switch cases run to
       600 ns after the event (Studies outside CI). On 9188c52 every case stays under 4.5 V in its first 20 ns
       (4.46 V at most), and M2 stays at 3.39 to 3.51 V at ss_cold and the slow cold crossing after 600 ns,
       so the case is still open.
   * - 35
     - K of 0.45 near 2.15 GHz at x_ss_cold_bcs, missed by the sweep. C3 and C2b were grounded on the
       board-bonded VBAT.
     - serious
     - Core supply behind 16 ohm and 10.8 pF to ``vss_pa``.
     - ``stability`` at 1000 points a decade and 0 and 30 pH; ``signoff/pa_crossings.toml``.
