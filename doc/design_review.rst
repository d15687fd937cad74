.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the plan's design review and their coverage
.. ----------------------------------------------------------------------------

bhal design review
==================

1. Findings on the plan
-----------------------

The plan was reviewed by reading it against the specification before any design work. The table below keeps each finding with its severity, the fix and the bench that now covers it. Results are from runs of 2026-12-25 at tt, ss_cold and ff_hot. The rows that read device operating points (headroom, rload, well, gm and the offset split) come from ``signoff run signoff/bhal_review.toml`` on the schematic netlists, because the extracted core keeps no device names (design note 16). The others come from ``signoff run signoff/bhal.toml`` with both OTAs from the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 30

   * - Tag
     - Severity
     - Failing case
     - Fix
     - Test and result
   * - DR1
     - critical
     - pfet_01v8 loads need their gates below VSS at IN = 0.40 V, so R follows the common mode.
     - Load pair and gate-bias diodes in pfet_01v8_lvt.
     - headroom bench, row headroom_sink (least sink Vds - Vdsat, IN at 0.38 and 0.82 V): 150 mV at tt, 214 mV at ss_cold, 95 mV at ff_hot. The crossings read 58 mV or more (doc/corners.md).
   * - DR2
     - critical
     - One common tail and a 0.16 V load drop leave the tail in triode at ss_cold on every input crest.
     - Two tails, one load in each source lead, no DC load current.
     - headroom bench, row headroom_ota: least margin 98 mV at tt, 77 mV at ss_cold, 69 mV at ff_hot. The thd and step rows pass at ss_cold. The sf cold crossing, the tightest, reads 55 mV (doc/corners.md).
   * - DR3
     - critical
     - An NMOS-input servo sensing 1.1 to 1.45 V has no gain at ss_cold.
     - nfet_01v8_lvt followers shift both inputs down, and a PMOS-input five-transistor servo drives VCTL.
     - servo bench: phase margin 64.6, 57.0 and 68.8 degrees at tt, ss_cold and ff_hot. headroom rows headroom_servo (187 mV or more) and headroom_replica (165 mV or more). Startup settles in 86 to 98 us. At the sf cold and fs hot crossings the servo margin is 71 and 72 mV (doc/corners.md).
   * - DR4
     - major
     - Degeneration refers each mirror's current mismatch to the input times dV, and 20 um2 devices exceed the offset row.
     - dV of 0.15 V, mirrors and tails of about 200 um2, zero-bias loads.
     - offset bench, 30 fixed-seed samples at tt with the core extracted: total sigma 3.07 mV against 6 mV. The pairs bench splits it on the schematic and holds each pair to the plan's share: input pair 1.08 mV (met), tails 1.31 mV, N1 to N4 2.01 mV, N2 to N3 2.27 mV and P1 to P2 1.59 mV, the last four over their 1.2 mV share and listed in signoff/pending.
   * - DR5
     - major
     - The gate-bias diode current, drawn from the input branch, moves Gm by 2 to 6% at ff_hot.
     - Diode current kept near 2% of I_T (6 nA at tt, 8 nA at 105 C).
     - f0 bench prints I_T at the bias diode and the diode current of a replica load cell (270 nA and 5.9 nA at tt). Row f0_drift, tt with the 27 C code held: 19.82 kHz at -40 C and 19.47 kHz at 105 C against 19.93 kHz at 27 C.
   * - DR6
     - major
     - The bias PMOS diode leaves too little room for the NMOS mirror, cascode and switch at ss_cold.
     - Cascode bias fed from IREF, headroom checked at codes 0 and 15.
     - headroom bench, row headroom_bias: 181 mV at tt, 156 mV at ss_cold, 208 mV at ff_hot.
   * - DR7
     - minor
     - The replica's large-signal R differs from the OTA's zero-bias R by 6 to 9%.
     - Two replica cells in series, each at about 44 mV, wells at their own sources.
     - rload bench: the zero-bias R of an OTA load is 4.6 to 5.8% above the replica cell's R, which misses the 2% row and is listed in signoff/pending. The error is trimmed out at 27 C and moves f0 by less than 2% over temperature. The well row (largest source-to-well drop) reads 44 mV against 100 mV.
   * - DR8
     - minor
     - The cancelled 1/gm1 term was misstated by about 5%.
     - Design equation Gm = I_T / dV, MFB sized to meet it.
     - gm bench, one OTA at tt and code 7: Gm dV / I_T = 0.998.

2. Cases from the second review
-------------------------------

Two further cases were raised by reading the plan. Each was checked by simulation and both held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Test and result
   * - R1
     - f0 had no measurement definition, and the -90 degree point, the -3 dB point and the pole-pair magnitude differ by several percent once the mirror poles add excess phase.
     - f0 is the natural frequency of the second-order magnitude fit of 1/abs(H)^2 up to 15 kHz, in the trim search and in the f0 bench alike. At tt the same response reads 17.7 kHz at -90 degrees and 19.8 kHz at -3 dB, both printed by the f0 bench for the host.
     - f0 row, core extracted: 19.93, 19.51 and 19.47 kHz at tt, ss_cold and ff_hot.
   * - R2
     - No bench applied real ripple, so a DC shift of OUT from ripple rectified in OTA1 could pass the small-signal ripple row.
     - Transient row with 400 mVpp at 1 MHz on IN, holding the shift of OUT's mean within 5 mV. The case held: the shift was -22 mV at tt. A 200 kOhm poly resistor and a 2 pF MIM capacitor now sit ahead of OTA1, a pole near 400 kHz, so OTA1 is no longer overdriven by the ripple.
     - ripple bench, row ripple_dc, core extracted: -2.25, -1.67 and -2.84 mV at tt, ss_cold and ff_hot. The prefilter also raised the 1 MHz attenuation, now 60.3 dB or more.


3. Repairs from the review of the first build
---------------------------------------------

The first build, which met every binding row on the schematic netlists, was reviewed before its OTA core was drawn. Three repairs came out of that review. The table keeps each with its fix and the run that shows it. Runs are of 2026-12-25. Figures marked extracted come from ``signoff run signoff/bhal.toml`` with both OTAs from the drawn core's extracted netlist and the bias and replica from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Fix
     - Test and result
   * - V1
     - The schematics were typed out by a script and joined their devices by scattered labels, with no wire between any two devices, so the circuit could not be read from them.
     - The script is retired. Each block's schematic is drawn and kept by hand, with supplies at the top and bottom, the signal from left to right, wires between the devices that connect, labels only on ports and bias rails, and the reason for each size beside its device.
     - The netlists that xschem writes from the schematics before and after the redraw were compared for bhal_bias, bhal_ota and bhal_replica, which hold bhal_load and bhal_servo as subcircuits. Continuation lines were joined, comments and the subcircuit lines dropped, and the device lines sorted and compared with diff, as were the .subckt port lines. Every diff was empty.
   * - V2
     - The specification sets Q at 0.707 so that the filter does not peak. The f0 bench's magnitude fit read Q = 0.741 at tt and code 7, and the gain rose 0.032 dB above its 1 kHz value near 6 kHz (0.015 dB at ss_cold and 0.061 dB at ff_hot). The OTAs' excess phase raises Q as it raises f0 (design note 9).
     - C1 is 27 units of 0.81 pF and C2 is 11 units and one 12 um unit of 0.29 pF, which lowers C2 / C1 by about 8%. The f0 bench prints q from its fit, and the project row peaking holds the largest gain from 100 Hz to 20 kHz to 0.01 dB above the 1 kHz gain at every corner.
     - f0 bench, extracted: q = 0.705, 0.695 and 0.717 at tt, ss_cold and ff_hot. Row peaking: 0.0002, 0.0009 and 0.0020 dB. f0 stays centred at code 7 at tt (19.93 kHz).
   * - V3
     - At the passives crossings the trim search found codes 1 (ss_rc_low) and 15 (ff_rc_high), the ends of the range, which left nothing for the bias mirrors' mismatch or the reference current's tolerance.
     - The trim mirror is rescaled to I_T = IREF (31 + code) / 38, still four binary-weighted bits on pins. One step moves f0 by 2.5% at code 7, and codes 0 to 15 span I_T from 0.82 to 1.21 times IREF.
     - ``make codes`` (f0 at every code at 27 C and 1.8 V) finds codes 7, 11, 3, 6, 8, 2 and 14 at tt, ss_cold, ff_hot, sf_cold, fs_hot, ss_rc_low and ff_rc_high, all within 1 to 14. The step, the range and f0 at each corner and crossing are in doc/corners.md.


4. Planted faults
-----------------

Each planted fault is a slip that a designer could make, kept as a patch in tests/faults and applied by ``signoff run`` to a copy of the project. The table gives the slip and the row that must catch it. The design is the same with or without these entries. The figures with the faults come from ``signoff run signoff/bhal.toml --only faults`` and ``signoff sim signoff/bhal.toml f0 thd --corner tt,ss_cold,ff_hot`` on a patched copy, with both OTAs extracted, and from ``signoff run signoff/bhal_ota.toml`` for the layout fault, all on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault
   * - swapped_capacitors
     - The C1 and C2 arrays are swapped between N1 and OUT in spice/bhal.spice, so Q becomes about sqrt(C1 / C2).
     - spec:overshoot
     - overshoot 46.8 to 54.7%, against 3.3 to 4.1%
   * - mfb_sized_as_mfa
     - The replica follower MFB in xschem/bhal_replica.sch is drawn at MFA's size (24/4.8 in two fingers, in place of 5.6/4.8), as if the follower pair had been copied without resizing. With equal current densities the replica cells take the whole of VREF - VCM, the servo sets a higher load R, and Gm falls by about a third, beyond the trim's reach.
     - spec:f0
     - f0 15.68, 13.93 and 17.23 kHz at code 15
   * - pair_drain_on_sn
     - In layout/bhal_ota.tcl the SN strap over the input pair takes its first via on contact 1 of M2, a D2 drain, in place of contact 0, an off-by-one slip in the contact index. D2 is shorted to SN and M2's outer source is left open. This entry is in signoff/bhal_ota.toml.
     - lvs
     - LVS reports the mismatch

The second fault must also move a figure of the model. The table compares the model bench's figures with and without it. Both runs used ``signoff sim signoff/bhal.toml model f0 --corner tt,ss_cold,ff_hot`` on 2026-12-25 with both OTAs extracted, the faulty one in a copy of the project with the patch applied. The trim search of the faulty copy stops at code 15 at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model f0, without the fault
     - 19.99 kHz (code 7)
     - 19.57 kHz (code 11)
     - 19.54 kHz (code 3)
   * - model f0, with the fault
     - 15.72 kHz
     - 13.97 kHz
     - 17.28 kHz
   * - model THD at 5 kHz, without and with
     - 0.26% and 0.51%
     - 0.38% and 0.81%
     - 0.23% and 0.41%
   * - model f0 error against the transistors, with the fault
     - 0.28%
     - 0.27%
     - 0.28%

The model follows the fault, because it fits Gm against code from one OTA with the faulty replica, so its f0 tracks the transistors' to 0.3%. The binding row f0 catches the fault at all three corners, and f0_drift misses with it as well (13.65 to 18.23 kHz).
