.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the plan's design review and their coverage
.. ----------------------------------------------------------------------------

bhal design review
==================

1. Findings on the plan
-----------------------

The plan was reviewed by reading it against the specification before any design work. The table below keeps each finding with its severity, the fix and the bench that now covers it. Results are from ``signoff run signoff/bhal.toml`` on the schematic netlists, run on 2026-12-25 at tt, ss_cold and ff_hot.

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
     - headroom bench, row headroom_sink (least sink Vds - Vdsat, IN at 0.38 and 0.82 V): 150 mV at tt, 214 mV at ss_cold, 93 mV at ff_hot. The crossings read 58 mV or more (doc/corners.md).
   * - DR2
     - critical
     - One common tail and a 0.16 V load drop leave the tail in triode at ss_cold on every input crest.
     - Two tails, one load in each source lead, no DC load current.
     - headroom bench, row headroom_ota: least margin 102 mV at tt, 79 mV at ss_cold, 68 mV at ff_hot. The thd and step rows pass at ss_cold. The sf cold crossing, the tightest, reads 55 mV (doc/corners.md).
   * - DR3
     - critical
     - An NMOS-input servo sensing 1.1 to 1.45 V has no gain at ss_cold.
     - nfet_01v8_lvt followers shift both inputs down, and a PMOS-input five-transistor servo drives VCTL.
     - servo bench: phase margin 64.2, 56.7 and 68.4 degrees at tt, ss_cold and ff_hot. headroom rows headroom_servo (187 mV or more) and headroom_replica (164 mV or more). Startup settles in 85 to 99 us. At the sf cold and fs hot crossings the servo margin is 71 and 72 mV (doc/corners.md).
   * - DR4
     - major
     - Degeneration refers each mirror's current mismatch to the input times dV, and 20 um2 devices exceed the offset row.
     - dV of 0.15 V, mirrors and tails of about 200 um2, zero-bias loads.
     - offset bench, 30 fixed-seed samples at tt: total sigma 3.65 mV against 6 mV. The split rows hold each pair to the plan's share: input pair 0.99 mV (met), tails 1.32 mV, N1 to N4 2.40 mV, N2 to N3 1.55 mV and P1 to P2 1.38 mV, the last four over their 1.2 mV share and listed in signoff/pending.
   * - DR5
     - major
     - The gate-bias diode current, drawn from the input branch, moves Gm by 2 to 6% at ff_hot.
     - Diode current kept near 2% of I_T (6 nA at tt, 8 nA at 105 C).
     - f0 bench prints I_T and the diode current (266 nA and 5.7 nA at tt). Row f0_drift, tt with the 27 C code held: 19.73 kHz at -40 C and 19.39 kHz at 105 C against 19.84 kHz at 27 C.
   * - DR6
     - major
     - The bias PMOS diode leaves too little room for the NMOS mirror, cascode and switch at ss_cold.
     - Cascode bias fed from IREF, headroom checked at codes 0 and 15.
     - headroom bench, row headroom_bias: 190 mV at tt, 164 mV at ss_cold, 218 mV at ff_hot.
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
     - f0 is the natural frequency of the second-order magnitude fit of 1/abs(H)^2 up to 15 kHz, in the trim search and in the f0 bench alike. At tt the same response reads 17.6 kHz at -90 degrees and 20.6 kHz at -3 dB, both printed by the f0 bench for the host.
     - f0 row: 19.84, 19.52 and 19.73 kHz at tt, ss_cold and ff_hot.
   * - R2
     - No bench applied real ripple, so a DC shift of OUT from ripple rectified in OTA1 could pass the small-signal ripple row.
     - Transient row with 400 mVpp at 1 MHz on IN, holding the shift of OUT's mean within 5 mV. The case held: the shift was -22 mV at tt. A 200 kOhm poly resistor and a 2 pF MIM capacitor now sit ahead of OTA1, a pole near 400 kHz, so OTA1 is no longer overdriven by the ripple.
     - ripple bench, row ripple_dc: -2.13, -1.60 and -2.67 mV at tt, ss_cold and ff_hot. The prefilter also raised the 1 MHz attenuation to 58.4 dB or more.

