Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and it was
reviewed again later from the plan and the specification alone. Each finding below is a failing case worked by
hand. The table gives the fix taken into the design and the bench or run that covers it. Findings 1 to 5 and 7
and the second review's cases are covered by runs that exist now. Where a test belongs to a part that is not
built yet, the row says so, and the part is listed in ``signoff/pending``.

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
     - ``design/stack_caps.py`` solves the real-part condition again with gmb, gds, Csb and Cdb from the
       operating point. C2 is set at the rule's value and C3 somewhat above it (M3 has spare DC headroom).
     - ``stack_balance`` prints each device's small-signal swing against the mean for the low-frequency rule,
       the published rule, the rule with body terms and the chosen values at all corners; ``high`` prints
       ``vds_spread_pct`` at 3.6 V (row ``vds_balance``).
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
     - Not built yet: the power-up bench (1 ns VBAT step at ff_cold) is listed in ``signoff/pending``.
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
     - Not built yet: the model bench is listed in ``signoff/pending``.
   * - 9
     - At the class-AB bias fT is 12 to 17 GHz, so 2.45 GHz is fT/5 to fT/7, and the balance moves if gm
       departs from the value the capacitors were sized at.
     - moderate
     - Capacitors sized at the large-signal gm, which the constant-gm bias holds.
     - ``stack_balance`` at every corner. The run at plus and minus 25% gm is not built yet.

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
     - Not built yet: the drawn core is listed in ``signoff/pending``.
