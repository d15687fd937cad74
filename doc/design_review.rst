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
     - headroom bench, row headroom_sink (least sink Vds - Vdsat, IN at 0.38 and 0.82 V): 149 mV at tt, 215 mV at ss_cold, 91 mV at ff_hot. The crossings read 53 mV or more except ff_rc_high, 49.3 mV, which stands in signoff/pending (doc/corners.md).
   * - DR2
     - critical
     - One common tail and a 0.16 V load drop leave the tail in triode at ss_cold on every input crest.
     - Two tails, one load in each source lead, no DC load current.
     - headroom bench, row headroom_ota: least margin 93 mV at tt, 73 mV at ss_cold, 74 mV at ff_hot. The thd and step rows pass at ss_cold. The sf cold crossing, the tightest, reads 54 mV (doc/corners.md).
   * - DR3
     - critical
     - An NMOS-input servo sensing 1.1 to 1.45 V has no gain at ss_cold.
     - nfet_01v8_lvt followers shift both inputs down, and a PMOS-input five-transistor servo drives VCTL.
     - servo bench: phase margin above the 45 degree row at tt, ss_cold and ff_hot and at the crossings, with the loop broken at VCTL (row W8). headroom rows headroom_servo (182 mV or more) and headroom_replica (160 mV or more). Startup settles in 97 to 117 us. At the sf cold and fs hot crossings the servo margin is 61 and 92 mV (doc/corners.md).
   * - DR4
     - major
     - Degeneration refers each mirror's current mismatch to the input times dV, and 20 um2 devices exceed the offset row.
     - dV of 0.15 V, mirrors of about 200 um2, tails and P1, P2 of about 400 um2, zero-bias loads.
     - offset bench, 30 fixed-seed samples at tt with the core extracted: total sigma 2.97 mV against 6 mV. The pairs bench splits it on the schematic and holds each pair to the plan's share: input pair 1.06 mV, tails 0.92 mV and P1 to P2 0.72 mV (met), N1 to N4 2.14 mV and N2 to N3 2.15 mV, over their 1.2 mV share after three recorded attempts (design note 25) and listed in signoff/pending.
   * - DR5
     - major
     - The gate-bias diode current, drawn from the input branch, moves Gm by 2 to 6% at ff_hot.
     - Diode current kept near 2% of I_T (6 nA at tt, 8 nA at 105 C).
     - f0 bench prints I_T at the bias diode and the diode current of a replica load cell. Row f0_drift, tt with the 27 C code held: 19.64 kHz at -40 C and 19.65 kHz at 105 C against 19.96 kHz at 27 C.
   * - DR6
     - major
     - The bias PMOS diode leaves too little room for the NMOS mirror, cascode and switch at ss_cold.
     - Cascode bias fed from IREF, headroom checked at codes 0 and 15.
     - headroom bench, row headroom_bias: 170 mV at tt, 147 mV at ss_cold, 195 mV at ff_hot.
   * - DR7
     - minor
     - The replica's large-signal R differs from the OTA's zero-bias R by 6 to 9%.
     - Two replica cells in series, each at about 44 mV, wells at their own sources, and a 165 kOhm resistor under the replica cells' gate-bias sinks (design note 27).
     - rload bench: the zero-bias R of an OTA load lies -0.95, 1.31 and -1.51% from the replica cell's R at tt, ss_cold and ff_hot, inside the 2% row. It read 4.6 to 5.8% before the sink resistor. The well row (largest source-to-well drop) reads 47 mV or less against 100 mV.
   * - DR8
     - minor
     - The cancelled 1/gm1 term was misstated by about 5%.
     - Design equation Gm = I_T / dV, MFB sized to meet it.
     - gm bench, one OTA at tt and code 7: Gm dV / I_T = 1.004.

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
     - ripple bench, row ripple_dc, core extracted: -2.25, -1.67 and -2.84 mV at tt, ss_cold and ff_hot with that prefilter. Since the prefilter became 200 kOhm and 6.5 pF (W1 below) the shift reads -0.05, -0.03 and -0.09 mV.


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
     - f0 bench, extracted: q = 0.705, 0.695 and 0.717 at tt, ss_cold and ff_hot. Row peaking: 0.0002, 0.0009 and 0.0020 dB. f0 stays centred at code 7 at tt (19.93 kHz). After the changes under W1 and W4 below, C1 is 28 units, q reads 0.704, 0.689 and 0.721 and peaking 0.0043 dB or less.
   * - V3
     - At the passives crossings the trim search found codes 1 (ss_rc_low) and 15 (ff_rc_high), the ends of the range, which left nothing for the bias mirrors' mismatch or the reference current's tolerance.
     - The trim mirror is rescaled to I_T = IREF (31 + code) / 38, still four binary-weighted bits on pins. One step moves f0 by 2.5% at code 7, and codes 0 to 15 span I_T from 0.82 to 1.21 times IREF.
     - ``make codes`` (f0 at every code at 27 C and 1.8 V) found codes 7, 11, 3, 6, 8, 2 and 14 at tt, ss_cold, ff_hot, sf_cold, fs_hot, ss_rc_low and ff_rc_high, all within 1 to 14. The trim was widened again under W5 below.


4. Planted faults
-----------------

Each planted fault is a slip that a designer could make, kept as a patch in tests/faults and applied by ``signoff run`` to a copy of the project. The table gives the slip and the row that must catch it. The design is the same with or without these entries. The figures with the faults come from ``signoff run signoff/bhal.toml`` on the whole extracted filter and ``signoff run signoff/bhal_ota.toml``, both on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 22 40 14 24

   * - Fault
     - Slip
     - Caught by
     - Figure with the fault
   * - swapped_capacitors
     - The C1 and C2 arrays are swapped between N1 and OUT, in the drawn array of layout/bhal.tcl and in spice/bhal.spice alike, so Q becomes about sqrt(C1 / C2).
     - spec:overshoot
     - overshoot 49.7 to 62.1% over the three corners, against 3.0 to 4.0%
   * - mfb_sized_as_mfa
     - The replica follower MFB in xschem/bhal_replica.sch is drawn at MFA's size (51/4.8 in four fingers, in place of 5.6/4.8), as if the follower pair had been copied without resizing. The followers then no longer set the designed replica drop, the servo sets a higher load R, and Gm falls by about half, beyond the trim's reach. This entry is in signoff/bhal_ota.toml, which simulates the replica from its schematic.
     - spec:f0
     - f0 13.05 to 15.77 kHz over the three corners
   * - pair_drain_on_sn
     - In layout/bhal_ota.tcl the SN strap over the input pair takes its first via on contact 1 of M2, a D2 drain, in place of contact 0, an off-by-one slip in the contact index. D2 is shorted to SN and M2's outer source is left open. This entry is in signoff/bhal_ota.toml.
     - lvs
     - LVS reports the mismatch
   * - injection_sum
     - bhal/measure.py combines the servo bench's two injections without the 2 in the denominator, T = (Tv Ti - 1) / (Tv + Ti). This entry is in signoff/bhal_replica.toml (``signoff run signoff/bhal_replica.toml --only faults``, 2026-12-27).
     - spec:servo_known
     - 80.1 deg on the known loop against the exact 59.27 deg, an error of 20.8 deg at every corner

The second fault must also move a figure of the model. The table compares the model bench's figures with and without it, from runs on 2026-12-25 with both OTAs extracted, when the fault was judged in signoff/bhal.toml. The run without it is that of ``signoff run signoff/bhal.toml``, and the run with it used ``signoff sim signoff/bhal.toml model f0 --corner tt,ss_cold,ff_hot`` in a copy of the project with the patch applied. The trim search of the faulty copy stops at code 15 at every corner. Since the whole filter is simulated from its layout, a schematic slip no longer reaches signoff/bhal.toml, so the entry moved to signoff/bhal_ota.toml; the model comparison was not repeated.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model f0, without the fault
     - 19.94 kHz (code 7)
     - 19.92 kHz (code 11)
     - 19.98 kHz (code 4)
   * - model f0, with the fault
     - 13.68 kHz
     - 12.40 kHz
     - 14.98 kHz
   * - model THD at 5 kHz, without and with
     - 0.24% and 0.65%
     - 0.35% and 0.99%
     - 0.19% and 0.53%
   * - model THD at 10 kHz against the transistors, with the fault
     - -15.3%
     - -14.5%
     - -14.8%
   * - model f0 error against the transistors, with the fault
     - 0.008%
     - 0.008%
     - 0.008%

The model follows the fault, because it fits Gm against code from one OTA with the faulty replica, so its f0 tracks the transistors' to 0.02%. The binding row f0 catches the fault at all three corners, and f0_drift misses with it as well (14.13 and 13.11 kHz at -40 and 105 C at tt).


5. Findings of the second review of the built filter
----------------------------------------------------

The built filter was reviewed a second time, on the extracted core with the reviewers' own decks and trim search, and by reading the drawn core, the model and the datasheet. The findings concern the margins that a user meets first and a model that missed what sets them. The table keeps each finding with its failing case, the fix and the run that shows it. Runs are of 2026-12-25 and, unless named, come from ``signoff run`` of signoff/bhal.toml, signoff/bhal_ota.toml and signoff/bhal_review.toml, with figures at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Case
     - Failing case
     - Fix
     - Test and result
   * - W1
     - CX, 2 pF from the loads' common node X to VSS, drew the input common level's current through the loads, about 5% of each input device's current at 10 kHz, and modulated Gm. THD for 400 mVpp at 10 kHz read 0.93, 0.98 and 0.95%, and the model, which left X out, read 0.50, 0.66 and 0.46%.
     - CX is removed, and the prefilter ahead of OTA1 is 200 kOhm with 6.5 pF, which holds the 1 MHz attenuation (design note 21). X is a state of the model, with its capacitance and resistance from the extracted OTA at the corner (design notes 22 and 23). The model bench runs the transistor point itself.
     - Rows thd_10k (1%) and its 0.5% stretch row: 0.43, 0.53 and 0.45%. ripple_1m: 60.2, 64.0 and 56.9 dB. ripple_dc: -0.05, -0.03 and -0.09 mV. Row model_thd_10k, model against transistors within 20%: -5.4, -7.2 and -6.1% (design notes 22 and 28). At the crossings THD at 10 kHz reads 0.58% or less (doc/corners.md).
   * - W2
     - The model's dynamic range took the 1 kHz input at 1% THD, about 1 Vpp, so IN swung to 0.09 and 1.11 V, beyond the rated 0.38 to 0.82 V.
     - The rated input range stays 0.38 to 0.82 V, where the headroom rows are checked at every corner. The model bench prints dr_db by the specification's definition and dr_in_range_db with the input held within the rated range, and the datasheet shows both.
     - Stretch rows dynamic_range_model and dynamic_range_in_range: 69.0, 70.0 and 66.0 dB by the specification's definition, and 61.7, 63.2 and 60.3 dB within the rated range, which misses 62 dB at tt and ff_hot.
   * - W3
     - The datasheet interpolated the model's THD curve between amplitudes, and printed 4.67% at 1 kHz and 1.2 Vpp where the model gives 5.37%.
     - ``make model`` evaluates the model at every transistor amplitude, and the datasheet fails if the amplitudes differ (design note 24).
     - tests/test_model.py and tests/test_datasheet.py hold the evaluated points and the amplitude check.
   * - W4
     - The NMOS mirror row was drawn N4 N1 N2 N3, so a linear gradient gave errors of opposite sign in N1 and N4 and in N2 and N3, which add at OUT. The tail array had no end dummies.
     - N1 to N4 are each two 10/10 units in four rows (N4A N1A, N2A N3A, N3B N2B, N1B N4B), so every pair shares its centroid. The tails are two rows (T1A T2A over T2B T1B) with dummies at both ends of each row. The tails (10.85/19.6) and P1, P2 (20/20) were enlarged for their offset shares, and larger NMOS units were tried and not kept (design note 25).
     - signoff/bhal_ota.toml: SIGNOFF PASS, 38 devices match, 9490 um2. Offset shares: tails 0.92 and P1 to P2 0.72 mV, met. N1 to N4 2.14 and N2 to N3 2.15 mV, in signoff/pending after three attempts. Total offset sigma 2.97 mV.
   * - W5
     - Mismatch moved the trim code found with a sigma of 1.4 codes, so at the passives crossings about 8% of parts needed a code beyond 0 to 15.
     - The servo's input pair, mirror and followers are larger, its loop capacitor doubled, and the trim is I_T = IREF (24 + code) / 31 (design note 26). ``make mc-trim`` runs 30 fixed-seed samples at ss_rc_low and ff_rc_high, each with its own trim search.
     - ``make mc-trim`` (seed 7): codes 2 to 4 and 10 to 13, every one within 1 to 14. Eight samples at ss_rc_low end at 18.47 to 18.99 kHz at -40 C and 1.62 V, listed in doc/corners.md and standing as trim_coverage in signoff/pending. Before the fix the same run missed 21 of 60 samples.
   * - W6
     - Lesser findings. bhal_replica.sch carried stale size comments. The trim range found was given three ways in three documents. doc/layout.md named an extraction file that no target writes. The datasheet's model offset compared the mismatch run with itself. The pending row on the servo's port name was settled.
     - The replica and servo comments give the simulated sizes and currents. The trim range is stated once, in doc/corners.md, and the README cites it. doc/layout.md names the netlist that ``signoff run`` simulates. The datasheet states that the model holds no mismatch. The port-name row is removed.
     - Read again after the changes. The rload row, which the stale comments sat beside, is met (design note 27).
   * - W7
     - The model file, fitted before the array's wire loads, read f0 4.6 to 6.0% above the whole extracted filter.
     - The model holds the wire loads and was fitted again (design note 37).
     - Row model_file_f0: +0.06, +0.07 and +0.04% (2026-12-27).
   * - W8
     - T = H/(1 - H) from VREF left out the servo mirror's lag and read the margin 9 degrees high.
     - Loop broken at VCTL by double injection (design note 38).
     - servo_known 0.000 deg; servo_pm 62.6, 54.6 and 68.7 deg (2026-12-27).


6. Findings of the third review of the built filter
---------------------------------------------------

A third review ran the filter on the extracted core with its own decks. It agreed with the project on the trim code at ss_cold, the 10 kHz distortion, the noise and the dynamic range, and its findings concern the first row of the specification, f0 held from the trim point. Runs are of 2026-12-25 and come from ``signoff run signoff/bhal.toml`` unless named, with figures at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 32 30 32

   * - Case
     - Failing case
     - Fix
     - Test and result
   * - X1
     - f0 fell 3.3% from 27 C and 1.8 V to -40 C and 1.62 V at ss_cold and 1.6% at both of tt's temperature ends, against a trim step of 3.2%. At ss_cold the part read 19.10 kHz, and in the review's run 30 samples with seed 4242, each with its own trim, read a mean of 19.30 kHz with a sigma of 273 Hz, so four samples and the mean less three sigma (18.48 kHz) fell under 19 kHz.
     - The drift was taken apart by suspect (design note 26). The replica's current no longer follows TR's Vsd. A second trimmed NMOS array in the bias sinks I_T from the follower MFA, bleeders take TA's excess, and a copy of one bleeder takes the same excess off TR. Dummy load cells on SA make TR also supply the chain's gate-bias sink current, and three replica cells at I_T / 3 cut the cells' sinh error (design note 29). The trim aims at 20.13 kHz, which centres f0 over temperature (design note 30).
     - Rows f0_hold and f0_hold_ends, drift within 1.5%: 0, -1.31 and -1.28% at the corners and -0.69 and -1.38% at -40 and 105 C. Row f0: 19.94, 19.92 and 19.97 kHz. Row trim_f0_3sigma, 30 samples each with its own trim: 19.29 to 20.47 kHz at ss_cold and 19.26 to 20.60 kHz at ff_hot. The review's draw at ss_cold (seed 4242) and the crossings, where the drift still exceeds 1.5%, are in doc/corners.md and signoff/pending.
   * - X2
     - Design note 26 put the cold drift on TR's Vsd and found no room for a cascode, but no study had measured the share of each source.
     - Scratch netlists idealised each suspect in turn. TR carried -2.25 points of -3.55% at ss_cold and -1.31 of -1.58% at tt, -40 C. When hot the load match and the pair's 1/gm pulled f0 down by about 1 to 1.8 points each, and TR's gain hid part of that.
     - The table of design note 26. The passives carry under 0.05 points, and the kit's MIM model has no temperature coefficient.
   * - X3
     - The -3 dB frequency sits under f0 wherever Q is under 0.707. At ss_cold it read 18.50 kHz against f0 of 19.10 kHz, and no row or README figure gave it.
     - The f0 bench's f3db_hz is a stretch row, f3db, within 19 to 21 kHz, and the README gives it beside f0.
     - Stretch row f3db: 19.69, 19.30 and 20.18 kHz, met.


7. Findings on the lock's plan
------------------------------

The plan of the lock to the bench clock was reviewed by reading before any of it was designed, and its findings DR9 to DR13 were fixed in the plan. The table keeps each finding with its fix and the run that covers it. The lock's blocks are a first cut, and where a run is not yet made or a row is not yet met, the entry says so and signoff/pending holds it. Runs are of 2026-12-26 at tt unless the entry names a corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Tag
     - Failing case
     - Fix
     - Test and result
   * - DR9
     - Up and down halves measured apart and a split pair counted as balanced leave a dead band as wide as the master's offset, and f0 after lock at mean less three sigma near 18.8 kHz.
     - C_M's plates exchange while the master's inputs swap, so the offset cancels inside each measurement, and the comparator auto-zeroes during the hold. The controller never combines decisions.
     - A lock run with 10 mV built into the master's input held codes 7.2 and 7.3 against 7.0 to 7.3 without it (design note 35), within one fine step; f0 was not read at its code, which stands in signoff/pending as dr9_offset_run. Row f0_lock_3sigma misses (13.85 kHz), because the balance bench weighs the master's DC current and C_M is sized on its clocked measurement (design note 34).
   * - DR10
     - The master against the slaves carried the mirrors' gains, and the large-signal Gm at V_A = 150 mV lay 1.6 to 2.6% under the small-signal Gm.
     - V_A = dV / 2 from a divider tap, and the master's mirrors and tails at four times the area with the same W/L.
     - ``cd benches && ngspice -b master_gm.sp``: the large-signal Gm at +-V_A lies +0.12, -0.19 and -0.37% from the small-signal Gm at -40, 27 and 105 C. The four-times master settled too slowly at the plate exchange (0.28 of Gm T_I / C_M), so the master is the filter's own OTA cell, and its mismatch share is the slaves' (design note 34). f0_lock reads 20.12, 19.24 and 22.69 kHz at tt, ss_cold and ff_hot in CI's run, so ff_hot misses and the row stands in signoff/pending.
   * - DR11
     - F held at 8 during the coarse search cannot cover the coarse step, and a plain carry drops the current across a coarse boundary.
     - F is 0 during the coarse search, and tracking past an end of F moves the coarse code by one and reloads F from a table.
     - The logic bench sweeps a target across every coarse boundary (F ends within 1 to 14, no step over one fine step) and tracks across each boundary both ways; row logic_failures is met, and the planted fault fine_carry, a plain carry, fails it. A lock run with IREF at 262 nA held 8.1 to 8.3 and raised LOCKED at 700 us, but ended before 0.5 ms of wander, so dr11_iref_run stands in signoff/pending.
   * - DR12
     - A clocked run at 60 to 100 timepoints a period takes 12 to 20 minutes, and 37 such runs exceed CI's 30 minutes.
     - One clocked run a corner, the 30 mismatch samples on the quasi-static balance bench, and the run timed on one measurement.
     - One measurement costs about 15 s of CPU at 75 timepoints a period and 15.6 ms a timepoint at reltol 1e-4, so the clocked decks take reltol 1e-3 (design note 35). Even so a 1.1 ms lock run takes 25 to 45 minutes of one core beside the other benches, the tracking's measurements cost 30 to 38 timepoints a microsecond against 10 to 22 in the search in a run whose clock had no breakpoints (design note 36), and CI runs past 30 minutes (signoff/pending, ci_time). The balance bench's secant search takes three weighs a sample in place of ten. The README gives CI's wall time and each configuration's spec time.
   * - DR13
     - With CLK stopped during the search, LOCK low could not restore the trim without a clock edge.
     - LOCK low, like RSTN low, forces CODE to {TRIM, 0000} without a clock and releases synchronously.
     - The reset test stops the clock mid-search and drops LOCK (unknowns 0, failures 0). Row lock_stop: the stopped-clock bench freezes CODE at 0xC0 at 60 us and reads 0x70, code 7 on TRIM, after LOCK falls at 80 us with no further edge.
