# bhal design notes

Each note records a failure met while the first cut was designed, with its cause and the fix. Figures come from ngspice runs of the block or the whole filter at the corner named.

## 1. Load pair in weak inversion, one replica cell

A single replica cell carried I_T at a drop of about 0.1 V while the OTA loads sit at zero bias. In weak and moderate inversion the inverted-parallel pair conducts like a sinh, so the replica's large-signal R was well below the OTA's zero-bias R. Gm came out at 0.75 to 0.85 of I_T / dV at tt and fell by 8% from -40 to 105 C, because the error scales with the drop over the thermal voltage.

Fix: the replica is two load cells in series carrying I_T / 2, so each cell sees about 50 mV. Four cells were tried too. They cut the nonlinear error, but each cell's gate-bias diodes then draw a larger share of the chain current (7 nA of 67 nA), and Gm fell by 6% at 105 C. Two cells balance both errors: Gm moves by less than 3% from -40 to 105 C at tt (one-OTA sweep). The remaining zero-bias mismatch of about 5% was trimmed out at 27 C until design note 27 found its cause.

## 2. Returning the gate-bias diode current

Each gate-bias diode was first fed back to its node by a PMOS source mirrored from a VCTL-driven sink. In the replica this closed a positive loop: a higher VCTL made the returns push more current into the chain than the diodes drew, which raised RA and VCTL further. The operating point found VCTL at 1.44 V with the sources in triode.

Fix: no return sources. The diodes are two-device stacks of 0.42/20 pfet_01v8_lvt, so they need only about 6 nA (2% of I_T) at tt and 8 nA at 105 C.

## 3. Uncascoded OTA mirrors

With plain diodes and cascodes on the output devices only, the NMOS diode ran at 0.55 V and its copy at 0.19 V. The channel-length mismatch gave a systematic output offset of 7 mV and a second harmonic of 1.4% in Gm(Vid) at 36 mV.

Fix: every mirror in the OTA is a low-voltage cascode (N1C to N4C, P1C and P3 on VBNC and VBPC), so each pair sees the same Vds. The systematic offset fell below 0.1 mV and HD2 below 0.02%.

## 4. Cascode bias deadlock

The first bias block cascoded the trim segments with VBNC, and VBNC came from a PMOS copy of VBP. From a supply ramp with all nodes at zero, no segment conducted, so VBP carried no current and VBNC stayed at zero. OUT sat at 0 V after 800 us.

Fix: the cascode bias is now fed from IREF alone (NPC copies IREF into the VBPC stack, and PN1 and PN2 copy that stack into the VBNC diode). The startup bench settles in 88 to 100 us at the three corners.

## 5. Uncascoded trim mirror and the supply

Without the segment cascodes the base units ran at Vds = VBP, which follows VDD. I_T fell by 4.4% and f0 by 4.2% from 1.8 to 1.62 V at ss, 27 C, and f0 at ss_cold read 18.2 kHz with the 27 C code held.

Fix: cascode units (1/2) under every mirror unit, input and output alike, so the input unit and each segment see the same Vds. f0 at ss_cold is 19.7 kHz.

## 6. Model bins

pfet_01v8 at W = 7 um and L of 10 um or more, and nfet_01v8_lvt with nf above 1 at L = 2 um, fail the model's parameter check at some corners (negative Pclm or Vsat). signoff runs ngspice with the check off, so such a bin would simulate silently with broken parameters. Separate trim units of different widths also fell in different bins and gave trim steps from 1.8% to 4.5%.

Fix: the PMOS units are 7.5/14, every trim and mirror unit is a separate instance of one size, and no kit device uses nf except the input pair and MFA, whose bins pass at all five process corners and three temperatures.

## 7. Feedthrough at 1 MHz

The first filter gave 43 dB at 1 MHz. IN drives OTA1's source node SP as a follower, the loads pass part of it to SN, and the gate capacitance of M2 couples SN into OUT.

Fix: a 2 pF MIM capacitor from the loads' common node X to VSS. X is a virtual ground for the differential signal, so Gm is unchanged, and SN no longer follows SP at 1 MHz. Attenuation was 52.8 to 57.7 dB over the corners before the input prefilter of note 11.

## 8. Input device drain headroom at ff_hot

With NMOS mirror devices of W/L 1/8 the diode sat at a Vgs too close to the input pair's source at IN = 0.38 V. At ff_hot the input devices left saturation (least margin -25 mV) and THD was 4.7%.

Fix: the NMOS mirrors are single 10/20 devices (W/L 1/2), which lowers their Vgs by about 80 mV. THD at ff_hot is 0.48%. The price is more mirror noise, since gm of each mirror rose. The fs hot crossing later needed W/L 2 (note 13).

## 9. Where f0 is read

The mirror poles near 300 kHz move the -90 degree point to 17.4 to 18.0 kHz while the -3 dB point is 21.2 kHz at tt. A fit of the full pole set gave 20.3 to 21.4 kHz for the dominant pair, depending on its order and band.

Fix: f0 is the natural frequency of the second-order magnitude fit of 1/|H|^2 up to 15 kHz. The trim search and the f0 bench use the same fit (three points at 5, 10 and 15 kHz in the search, least squares in the bench), so both read the same f0, and the capacitor arrays are sized for 20 kHz by that reading.

## 10. Control-language pitfalls

Vectors made with let after an analysis belong to that analysis's plot and are gone after the next op, so loops in the benches run over foreach values. A device path built from a loop variable needs braces ({$dev}), because a dot after a variable name is read as part of the name. A bench whose VIN has no AC magnitude breaks the trim search's OUT over IN ratio, so every bench's VIN carries ac 1.

The model's decks met three more. A pulse source with a width of 0 holds its top level to the end of the run (the default width), so the model's Vid ramps give a width of 1 ns. After a noise analysis the current plot holds the integrated noise, and the spectrum is reached with setplot previous. The model's filter deck keeps its code and f0 table in the const plot, which every later analysis can read.

## 11. Rectified ripple

With 400 mVpp at 1 MHz on IN, OUT's mean moved by -22 mV at tt. OUT barely follows the ripple, so OTA1 saw the whole 200 mV peak across its input pair, which cut off on every cycle. The IN-side source node follows IN while the OUT-side one does not, and the uneven clipping left a DC current that the loop turned into an output shift.

Fix: a 200 kOhm res_high_po resistor and a 2 pF MIM capacitor ahead of OTA1's input, a pole near 400 kHz. The shift is -1.7 to -2.7 mV over the corners, the 1 MHz attenuation at ff_hot rose from 52.8 dB to 58.6 dB or more, and f0 and overshoot moved by less than 1%. The resistor adds about 9 uV to the output noise.

## 12. Load gate room at the low input limit

With the input pair at W/L 20 (64/3.2), the source nodes sat only one weak-inversion Vsg above IN. At IN = 0.38 V and ff_hot the load gates were 0.18 V above VSS and the gate-bias sinks had 45.6 mV above Vdsat, under the 50 mV rule.

Fix: the input pair is 48/4.8 (W/L 10, 230 um2), whose larger Vsg lifts SP and SN, and MFA and MFB follow it (24/4.8 and 5.6/4.8, MFB resized so that Gm dV / I_T = 1.000 at tt). The sink margin at ff_hot is 90 mV. The ss hot crossing (1.62 V, 105 C), the tightest, read 51 mV, and 58 mV after the change of note 13 (doc/corners.md). The least OTA margin at ss_cold, where the larger Vsg costs tail room, is still 79 mV.

## 13. Input pair and servo at the fs hot crossing

The fs process has the faster PMOS and the slower NMOS. At 1.62 V and 105 C the pfet_01v8_lvt input pair needs only about 0.12 V of Vsg, while the NMOS mirror diode D1 sat at 0.44 V. At IN = 0.38 V the input devices had Vds - Vdsat of -1.3 mV, and THD at 5 kHz was 1.44% against 1%. The replica servo met the same skew. Its PMOS input pair ran at a Vsg of 0.05 V, so its tail node sat only 0.07 V above VCTL, and M2 had 10.6 mV of room against the 50 mV rule. The servo's loop gain fell to 12 dB. The load gate-bias sinks had 48 mV of room at the ff crossing with high passives. These runs used `signoff sim benches/crossings.toml f0 thd step servo headroom --corner sf_cold,fs_hot,ss_rc_low,ff_rc_high` on the schematic netlists, 2026-12-25; the figures after the fix are from `make crossings` and `signoff run signoff/bhal.toml` of the same day.

Fix: the OTA's NMOS mirrors N1 to N4 are 20/10 (W/L 2, the same 200 um2), which lowers D1 to 0.37 V. The load gate-bias sinks NA and NB are 2/5 in place of 1/10 (the same area, W/L 4 times larger), which lowers VCTL by 55 mV at tt and 68 mV at fs hot. The servo mirror N1 and N2 is 8/4 in place of 2/4, so D1 follows VCTL down. At fs hot the least OTA margin is now 63 mV, THD 0.43%, the servo margin 72 mV with 25 dB of loop gain, and the sink margin 59 mV. The price is offset: the N1 to N4 share of the offset sigma rose from 1.97 to 2.40 mV, and N2 to N3 from 1.27 to 1.55 mV, which leaves the total at 3.65 mV against 6 mV. The servo phase margin at ss_cold fell from 61.1 to 56.7 degrees, since the larger servo mirror adds a pole. No device in the change needs a model bin that fails the kit's parameter check at tt, ss, ff, sf or fs and -40, 27 or 105 C (one ngspice op of each size, with the check on).

## 14. Q raised by the OTAs' excess phase

With C1 and C2 sized for f0 alone, the f0 bench's magnitude fit read Q = 0.741 at tt, 0.730 at ss_cold and 0.755 at ff_hot, and the gain rose 0.032, 0.015 and 0.061 dB above its 1 kHz value. The mirror poles lag the integrators' phase, which takes damping out of the loop through OTA2, so Q sits above sqrt(C2 / C1) as f0 sits above Gm / (2 pi sqrt(C1 C2)).

Fix: C1 is 27 units and C2 is 11 units and one 12 um unit, about 8% less C2 / C1. Q reads 0.705, 0.695 and 0.717 with the core extracted, and the largest rise is 0.002 dB at ff_hot. Whole units alone gave 0.693 (27 and 11) or 0.709 with code 9 (28 and 12), so the smaller unit sets the ratio. These runs used `signoff sim signoff/bhal.toml f0 ac --corner tt,ss_cold,ff_hot` on 2026-12-25.

## 15. Trim codes at the ends of the range

With I_T = IREF (38 + code) / 45 the passives crossings found codes 1 (ss_rc_low, low R and C against slow transistors) and 15 (ff_rc_high). f0 at 27 C needs I_T from 0.85 to 1.17 times IREF over the seven process and passives sets, and the range of 0.84 to 1.18 just covered it.

Fix: I_T = IREF (31 + code) / 38. The input and base units keep their size, so only their counts changed (38 input units, 31 base units), and the cascode bias copy went from 11 to 9 units to keep its 64 nA. The step is 2.5% at code 7 and the codes found lie within 1 to 13 (doc/corners.md).

## 16. Device probes on the extracted core

The extracted netlist of bhal_ota names its devices X0 to X45, one line for each finger, so probes such as @m.xdut.xota1.xt1a fail once the filter runs on it. The headroom, load resistance, Gm and offset split benches read Vds - Vdsat, gds, Id and Vth of named OTA devices.

Fix: those rows are judged in signoff/bhal_review.toml on the schematic netlists. The extraction adds capacitance only, so the DC operating points and the 100 Hz Gm that they read are unchanged. The offset bench of the binding row reads node voltages only and runs on the extracted core, and the split by pair moved to its own bench (pairs). The f0 bench reads I_T at the bias diode and the diode current in a replica load cell, both schematic blocks.

## 17. Substrate ties in the NMOS mirror group

The first core drawn had one guard ring around all the NMOS devices, and part of the mirror row lay more than 15 um from a substrate tie, too far for latch-up protection.

Fix: the NMOS devices are in two groups, each in its own ring, so every device lies within 15 um of a tie, and an outer substrate ring surrounds the whole core. The core was then 7863 um2 (`make layout`, 2026-12-25). Design note 25 gives its later size.

## 18. DC sweeps of the OTA under the kit's compatibility mode

The model's first OTA deck swept Iout against Vid and the common level Vc with a nested `dc` sweep. Outside the sign-off tool it took 8 s. Inside it, where ngspice runs with the kit's HSPICE compatibility (ngbehavior=hsa), every point of the sweep fell back to gmin and then source stepping, and one corner took more than 8 minutes. The OTA alone, biased from fixed sources, behaved the same, and a diode-connected test device did not. Setting gminsteps and itl2 did not help.

Fix: benches/model_ota.inc sweeps the transfer in a slow transient. Vc climbs a staircase of 0.05 V levels from 0 to VDD, and at each level Vid ramps from -0.3 to 0.3 V and back, over 400 us each way. The model reads both ramps at every Vid and takes their mean, which cancels the OTA's own lag to first order. In `make model` of 2026-12-25 the ramps differed by 7.1, 7.3 and 5.8 nA at most at tt, ss_cold and ff_hot, at the lowest levels, where the OTA is nearly off. The whole OTA deck now takes about 25 s a corner.

## 19. Model f0 high by the OTAs' pin capacitance

The first model loaded N1 and OUT with each OTA's input capacitance as if it went to ground, and read f0 0.7% above the transistors at tt. Its error grew with the code, from -0.2% at code 0 to +1.25% at code 15, because the excess phase fitted at the held code was used at every code.

Fix: the OTA is a small-signal three-port in the model. Gm(s), the common-mode and output admittances and the current that each input pin draws under Vid, Vc and the output are all measured at the corner, and the biquad is solved as nodal equations. The input capacitance proved mostly differential (0.111 pF under Vid against 0.014 pF under Vc at tt), so it bridges the inputs rather than loading them. Gm(s) is also fitted at every code. The error is now +0.33 to +0.37% at every code at tt, and 0.30, 0.32 and 0.36% at ss_cold, tt and ff_hot at the held codes (`signoff sim signoff/bhal.toml model --corner tt,ss_cold,ff_hot`, 2026-12-25).

## 20. What sets the model's THD

The model reads THD at 5 kHz as 0.26% at tt, against 0.34% on the transistors. Each term was removed in turn from the fitted Iout(Vid, Vc) of the model bench at tt (`signoff sim signoff/bhal.toml model --corner tt`, 2026-12-25), at 400 mVpp, with a short script that is not kept. When the linear Gm is held at its value at 0.6 V for every common level, THD falls to 0.048% at 5 kHz and to 0.25% at 10 kHz, so the swing of Gm with the input common level is the main cause. Holding it in OTA1 alone gives 0.090% at 5 kHz, and in OTA2 alone 0.227%, so OTA1, whose inputs follow IN, sets most of it. The even Vid terms and the Vc dependence of the offset current add less than 0.01%. At 10 kHz the odd Vid terms, mostly the cubic one, add about as much as the Gm swing, because Vid of OTA1 grows with frequency. The transistor points that `make model` ran at tt (2026-12-25) read 0.34% at 5 kHz and 0.93% at 10 kHz for 400 mVpp, against the model's 0.26% and 0.50%, so the model misses a part that grows with frequency. It is not yet traced. The likeliest cause is the load pairs' gate drive, whose diodes carry a few nA, so the gates lag their sources by a few degrees at 10 kHz and R moves with the signal in a way that a static Iout(Vid, Vc) cannot hold. The stretch row on THD at 10 kHz is judged on the model and reads 0.50, 0.66 and 0.46% at tt, ss_cold and ff_hot. The transistors read 0.93, 0.97 and 0.95% at the same points, inside the 1% limit with little to spare. The datasheet prints the transistor points beside the model curves so that the gap stays in view. Design notes 21 and 22 later traced the gap to the X capacitor, not to the gate drive.

## 21. The X capacitor and the 10 kHz distortion

The filter's THD for 400 mVpp at 10 kHz read 0.93, 0.98 and 0.95% at tt, ss_cold and ff_hot with the core extracted, inside the 1% stretch limit by a few hundredths. The cause was CX, the 2 pF from the loads' common node X to VSS of design note 7. X follows OTA1's input common level, which swings about 0.18 V peak at 10 kHz, so CX drew about 24 nA peak through the loads from both input devices. That is about 5% of each device's current, in quadrature with the signal, and it modulated Gm. The second review's runs on the extracted core showed the trade. With CX at half size THD was 0.61, 0.72 and 0.60% and the 1 MHz attenuation 58.5, 62.3 and 55.5 dB. At a quarter it was 0.50, 0.65 and 0.47% with 55.0, 58.6 and 52.2 dB, and without CX 0.46, 0.62 and 0.42% with 51.1, 54.4 and 48.4 dB, which misses the 50 dB row at ff_hot.

Fix: CX is removed and the ripple prefilter takes the whole 1 MHz attenuation. The attempts below ran `signoff sim signoff/bhal.toml thd10k ac --corner tt,ss_cold,ff_hot --schematic` on 2026-12-25, each with the netlists edited in a scratch build that is not kept. Figures are at tt, ss_cold and ff_hot.

| Attempt | THD at 10 kHz | Attenuation at 1 MHz |
|---|---|---|
| CX 2 pF, prefilter 200 kOhm and 2 pF (before) | 0.84, 0.92, 0.82% | 61.6, 65.9, 58.1 dB |
| No CX, prefilter as before | 0.47, 0.61, 0.44% | 49.8, 53.6, 46.6 dB |
| No CX, 200 kOhm and 4 pF | 0.46, 0.61, 0.44% | 55.2, 59.1, 51.8 dB |
| No CX, 400 kOhm and 2 pF | 0.47, 0.62, 0.45% | 55.4, 59.2, 52.0 dB |
| No CX, 200 kOhm and eight 20 um units (6.5 pF) | 0.46, 0.61, 0.44% | 59.5, 63.4, 55.9 dB |

The last is kept. Its pole sits near 120 kHz, which lowers the fitted Q by about 0.005 and leaves f0 within 0.1%. OUT's mean under 400 mVpp of 1 MHz ripple now moves by less than 0.01 mV, against about 2 mV before, because OTA1 sees about 10 dB less ripple. The resistor's noise is unchanged. At the crossings (`signoff sim benches/crossings.toml thd thd10k ac --schematic` and the three crossings of `make crossings`, same day) THD at 10 kHz is 0.67% or less, with the highest at sf_cold, and the attenuation 55.9 dB or more. The degeneration ratio dV was not changed, because a larger dV with a larger I_T moves the host's VREF and IREF levels. What remains at 10 kHz is the swing of Gm with OTA1's input common level and the cubic term of design note 20, so the 0.5% stretch row on transistors is missed at ss_cold and the cold crossings.

## 22. Model THD at 10 kHz and the loads' common node

Design note 20 left the model's THD at 10 kHz low by a part that grows with frequency. It was the current of CX (design note 21) drawn through the loads from both input devices, which a static Iout(Vid, Vc) cannot hold. With CX still drawn, the model read 0.50% against 0.93% on the transistors at tt.

Fix: X is a state of the model. The OTA deck brings X out as a pin of a copy of the cells, reads its admittance, and sweeps the transfer with no current at X, with 20 nA drawn and with 20 nA fed in. From these come Vx0(Vid, Vc), the resistance Rx seen at X, the share K of an X current that reaches the output, and Cx, which holds whatever capacitance the extracted netlist puts on X. The model solves Cx dVx/dt = (Vx0 - Vx) / Rx beside the two integrators and adds K Ix to each OTA's output current. With CX drawn the model read 0.946, 0.996 and 0.988% against 0.925, 0.970 and 0.949% on the transistors at tt, ss_cold and ff_hot (`signoff sim signoff/bhal.toml model --corner tt,ss_cold`, then `--corner ff_hot`, 2026-12-25). The bench now runs the transistor point itself and prints the error as thd10k_error_pct, which a project row holds within 20%.

## 23. Model f0 and the OTA's common-mode admittance

With X in the model the f0 error stayed at 0.32, 0.30 and 0.36%. The current that CX drew returns to OUT through the two mirror paths, which cancel at DC but not once the slower path lags, so the OTA's output current under Vc has a term in s^2. Read at one frequency as G + sC, it gave G = -2.58 nS against -0.54 nS at DC at tt, and the model's f0 came out high.

Fix: every OTA admittance in the model is G + sC + s^2 D, fitted from 100 Hz to 30 kHz, the band where f0 and Q are read. The f0 error fell to 0.059, 0.045 and 0.082% at tt, ss_cold and ff_hot with CX drawn (same runs as design note 22).

## 24. Datasheet THD points and the model's offset

The datasheet interpolated the model's THD curve log-log to each transistor amplitude, and at 1 kHz and 1.2 Vpp printed 4.67% where the model gives 5.37%. Its model offset was the offset bench's own samples set beside the offset row of the same bench.

Fix: `make model` runs the model at exactly the transistor amplitudes and writes both to the model file, and the datasheet fails if the amplitudes differ. The datasheet states that the model holds no mismatch, so the offset it carries is the transistor offset bench's.

## 25. Mirror area against the 10 kHz distortion

The design review's offset shares held N1 to N4, N2 to N3, P1 to P2 and the tails to 1.2 mV each, and with 200 um2 devices they read 2.01, 2.27, 1.59 and 1.31 mV. Degeneration refers a pair's current mismatch to the input times dV, and W/L must stay near 2 for the input devices' room at the fs hot crossing (design note 13), so only area lowers the NMOS shares. Three sizes of the NMOS mirror devices were tried, each split into two units for the common-centroid rows. Shares are sigmas over 30 samples at tt on the schematic (`signoff sim signoff/bhal_review.toml pairs --corner tt --samples 30`, and for the last two `signoff run signoff/bhal_review.toml`). THD is for 400 mVpp at 10 kHz at tt, ss_cold and ff_hot without CX, and the model error is the model's THD at 10 kHz against the transistors' (`signoff sim signoff/bhal.toml thd10k model`). All runs are of 2026-12-25.

| Attempt | Each NMOS mirror device | n14, n23 | THD at 10 kHz | Model THD error | Capacitors |
|---|---|---|---|---|---|
| 1 | two 20/20 units (800 um2) | 1.10, 0.94 mV | 0.88, 0.81, 1.08% (schematic) | not run | C1 33 units |
| 2 | two 14/14 units (392 um2) | 1.53, 1.53 mV | 0.55, 0.59, 0.62% (core extracted) | -10.7, +8.1, -26.5% | C1 30 units |
| 3, kept | two 10/10 units (200 um2) | see the README | see the README | see the README | C1 28 units |

Attempt 1 met both shares, but the D1 and D2 poles fell from about 450 kHz to 110 kHz. A diode-connected mirror in weak inversion draws C d(n Vt ln I)/dt, which is nonlinear in its current, so the mirror lag became the largest source of 10 kHz distortion and missed the 1% row at ff_hot. Before the capacitors were re-centred it also raised Q to 0.82, 0.78 and 0.88 and overshoot to 10.5% at ff_hot. Attempt 2 kept the THD row, but the model, which holds each OTA's mirrors as a linear Gm(s), read the 10 kHz distortion 26.5% low at ff_hot against the 20% row. Attempt 3 returns to the original area. It keeps the poles, the lowest THD and the model row, and leaves the n14 and n23 shares open in signoff/pending. The total offset sigma, which the specification holds to 6 mV, is given in the README. The first attempt also needed the tails at 10.85/19.6 (in place of 7.5/14, so that they copy the 7.5/14 bias diode exactly, gm row 1.000) and P1 and P2 at 20/20, and these are kept, so the tail and P1 to P2 shares are met. The redrawn core is 9490 um2.

## 26. Trim range against mismatch

Mismatch moved the trim code found with a sigma of 1.4 codes at tt, so at the passives crossings some parts needed a code beyond 0 to 15. Splitting the f0 spread of 30 samples at tt by source showed the servo's input offset as the largest part (3.65 mV from a 20 um2 PMOS pair, 0.67% of Gm a mV), then the follower pair FP and FN (2.0 mV), MFA and MFB (1.8 mV), and the OTA loads against the replica cells (2.0% of R). f0 had a sigma of 3.15% at code 7.

Fix: the servo input pair is 24/4.8 in two fingers, its mirror 16/8, the followers 12/12, and a second 30 um MIM unit on VCTL holds the loop's phase margin. A first try with 16/8 followers left the servo 47.5 mV of room at sf_cold, under the 50 mV rule. The f0 sigma at code 7 fell to 2.27%, and the code sigma at tt to 0.76. The trim step was then widened to I_T = IREF (24 + code) / 31, 3.1% at code 7, so that the passives crossings stay inside codes 1 to 14 under mismatch. `make mc-trim` (30 samples with seed 7 at ss_rc_low and ff_rc_high, each with its own trim search) went from 21 misses to 5 with these changes, and to 8 once the sink resistor of design note 27 was added, which moves f0's cold drift by about 0.25%. What remains is at ss_rc_low, where f0 drifts 3.9% from 27 C and 1.8 V to -40 C and 1.62 V, mostly because the replica's tail TR loses current against the bias diode as its Vds falls to 0.25 V. Together with half a step and the mismatch spread this leaves about a quarter of the samples just under 19 kHz (doc/corners.md, trim_coverage in signoff/pending). A cascode on TR does not fit in 0.25 V. Drawing TR and TA at the tails' 10.85/19.6 in place of 7.5/14 was tried in a scratch netlist of the replica, with the core extracted, and made it worse, with f0 at ss_cold falling from 19.10 to 19.02 kHz and at tt, -40 C from 19.64 to 19.49 kHz (`signoff sim signoff/bhal.toml f0 --corner ss_cold,tt`, 2026-12-25), so TR keeps the bias diode's size. The same drift leaves f0 at ss_cold 0.5% above its lower limit.

The drift from 27 C and 1.8 V to each corner was then taken apart in scratch netlists of the f0 deck with the core extracted, codes 10, 4 and 7 held, f0 from the full fit, one suspect idealised at a time (2026-12-25). The netlists are not kept. The table gives the drift as drawn and, for each suspect, the points that it carries, which is the drift as drawn less the drift with that suspect ideal. The rows do not add up, because the tails act only through the pair's 1/gm and RSINK is part of the load match. The pair rows are calculated from the operating point and the measured Gm, Gm = 2 / (R_L + 1/gm_p + 1/gm_n), which holds within 0.1% at every point. The others are simulated.

| Suspect, how it was idealised | ss_cold | ff_hot | tt, -40 C | tt, 105 C |
|---|---|---|---|---|
| Drift as drawn | -3.55% | -1.14% | -1.58% | -1.56% |
| TR and TA as currents held at their trim-point value | -2.25 | +1.43 | -1.31 | +0.90 |
| OTA load R held at its trim-point ratio to the replica R | +0.04 | -1.08 | +0.27 | -0.94 |
| RSINK at its trim-point value, part of the above | -0.09 | +0.17 | -0.10 | +0.17 |
| Pair 1/gm held (calculated) | +3.52 | -3.79 | +4.01 | -4.21 |
| Pair 1/gm and the MFA, MFB Vsg difference both held (calculated) | -1.36 | -1.76 | -0.46 | -1.75 |
| OTAs as ideal Gm of their 100 Hz value, bounding the mirrors' excess phase | -0.42 | +0.30 | -0.38 | +0.30 |
| MIM capacitors as ideal C | 0.00 | 0.00 | 0.00 | 0.00 |
| Prefilter resistor at its trim-point value | +0.05 | -0.03 | +0.03 | -0.05 |
| OTA tails as currents held, part of the pair's 1/gm | -1.01 | +1.08 | -0.68 | +0.74 |
| PV as a current held | 0.00 | 0.00 | 0.00 | 0.00 |

TR's current copy carries most of the cold drift. Its Vsd falls from 0.55 to 0.24 V at ss_cold, gds rises from 7.2 to 13.0 nS and I_TR falls from 97.4% to 94.4% of the bias diode's current, which itself holds within 0.14%. When hot it gains 1.6 to 2.4% and hides part of the hot losses, which come from the load match and from the pair's 1/gm that the followers cancel only in part. The kit's MIM model has no temperature coefficient, and the passives carry less than 0.05 points. Design note 29 gives the changes that followed.

## 27. Replica sinks above the OTA loads

The load-resistance row read the OTA load's zero-bias R 4.7 to 5.8% above the replica cell's. About 1.3 points came from the 43 mV drop across each replica cell. The rest came from the cells' gate-bias sinks NA and NB. The replica cells sit up to 0.15 V above the OTA loads, so their sinks saw 0.55 V of Vds against 0.40 V, drew 5.94 nA against 5.73 nA, and drove the replica's load gates 3.5 mV harder. Four replica cells at 31 mV each were tried first. rload fell only to 4.1%, and with half the chain current f0 fell from 19.96 to 16.80 kHz at code 7 and moved +4.7% and -5.6% at -40 and 105 C with the code held.

Fix: a res_high_po resistor of 165 kOhm (RSINK) under the sources of the replica cells' sinks lowers their Vgs by about 4 mV, and MFA is 21.6/4.8 to keep Gm dV / I_T at 1.00 at tt. A 147 kOhm res_xhigh_po resistor met the row first, but that device loses its temperature coefficient in ngspice, so it was replaced. rload reads -0.62, 1.61 and -1.16% at tt, ss_cold and ff_hot (`signoff sim signoff/bhal_review.toml rload gm --corner tt,ss_cold,ff_hot`, 2026-12-25), and gm 1.004 at tt. At the passives crossings the resistor's own spread moves the match by several percent, which the trim absorbs at 27 C. The resistor costs the OTA's load gate-bias sinks some room. With high resistors RSINK is larger, so VCTL and the OTA sinks' current rise and the load gates sit lower, and at the ff_rc_high crossing with IN at 0.38 V the sink margin reads 49.3 mV against the 50 mV rule (`make crossings`, 2026-12-25). No fix is in yet. At the drawn filter's codes the margin reads 51.2 mV at ff_rc_high and 49.8 mV at fs_hot, which stands in signoff/pending as crossing_sink_margin (design note 32).

Since design note 29 the replica has three cells with six sinks over RSINK, now 95 kOhm, and MFA is 51/4.8 in four fingers.

## 28. Model THD at 10 kHz and the mirrors' own lag

With CX gone and P1 and P2 at 20/20, the model read THD for 400 mVpp at 10 kHz 15.6, 23.1 and 1.0% above the transistors at tt, ss_cold and ff_hot, and the 20% row missed at ss_cold. OTA1 was replayed on the transistor filter's waveforms at INF, N1 and OUT at tt, with scratch decks that are not kept, and its current, read as C1 dV(N1)/dt, was compared with the model's on the same waveforms. The third harmonic agreed within 15%. The second harmonic was 0.28% of the fundamental at +69 degrees on the transistors against 0.32% at -69 degrees from the static Iout(Vid, Vc), so about 0.56% in quadrature was missing. A diode mirror in weak inversion draws C d(n Vt ln I)/dt. The D1 and D2 terms cancel between the two paths, but the D2 path also passes the PMOS diode P1, whose pole sits at 202 kHz at tt and gives about that quadrature part. The rest of the OTA's excess delay (215 ns of 870 ns at tt) had been folded into the transient's integrators rather than lagging the OTA's current.

Fix: the OTA deck brings out D1, D2 and P1 and reads each node's capacitance and conductance at bias and with 20 nA more and less in the diode. The model carries each mirror as a state, dI/dt = g(I)(Iin - I)/C with g linear in I as in weak inversion, and the part of the fitted excess delay that the mirrors do not hold is one linear lag on the output current. The transient's capacitors are fitted from INF to OUT, and OTA1 is driven from INF. With `signoff sim signoff/bhal.toml model --corner tt,ss_cold` and `--corner ff_hot` on 2026-12-25 the model reads 0.407, 0.491 and 0.427% against 0.430, 0.529 and 0.455% on the transistors (-5.4, -7.2 and -6.1%). The f0 error is unchanged at about 0.02%.

## 29. The replica's current held against its own Vsd

The f0 row at ss_cold was met only 0.5% inside its limit, because f0 fell 3.3 to 3.6% from the trim point to -40 C and 1.62 V (design note 26). The replica's copies TR and TA, uncascoded pfet_01v8 on VBP, lost 3.1% of their current as their Vsd fell to 0.24 V, and there is no room for a cascode. Attempts 1 to 6 were made in scratch netlists of the f0 deck with the core extracted and the codes held, and read f0 from the three-point fit of the trim search. Attempts 7 to 10 were made in the schematics and read f0 from the f0 bench's full fit (`signoff sim signoff/bhal.toml f0 --corner tt,ss_cold,ff_hot`, whose tt run includes -40 and 105 C). Drift is f0 at the corner against f0 at the trim point with the same code.

| Attempt | Change | ss_cold | ff_hot | tt, -40 C | tt, 105 C |
|---|---|---|---|---|---|
| as drawn | | -3.52% | -1.18% | -1.54% | -1.60% |
| 1 | TR and TA at 10.7/20 | -4.23% | -0.59% | -2.33% | -1.05% |
| 2 | an ideal sink under MFB sets the chain current, a bleeder at RA takes TR's excess | -7.75% | +4.03% | -7.35% | +5.73% |
| 3 | a cascoded copy of VBP into an NMOS diode sets MFA's current, BA and BR bleed TA and TR | -2.77% | -1.46% | -1.67% | -1.47% |
| 4 | a second trimmed NMOS array sinks I_T from MFA, BA and BR bleed TA and TR | -1.11% | -2.61% | -0.12% | -2.57% |
| 5 | 4, with dummy gate-bias stacks at SA for the chain's sink current | -3.67% | -0.20% | -2.89% | -0.29% |
| 6 | 5, with three cells at I_T / 3 | -0.38% | -2.04% | +0.35% | -2.01% |
| 7 | 6, with six dummy cells over 100 kOhm, C1 and C2 re-centred | -1.37% | -0.83% | -0.76% | -1.00% |
| 8 | 7, with MFA 50/4.8, the dummy cells over 115 kOhm and the capacitors as before | -1.36% | -1.23% | -0.74% | -1.31% |
| 9 | 8, with RSINK at 95 kOhm, the dummy cells over 108 kOhm and MFA 51/4.8 | -1.31% | -1.29% | -0.68% | -1.38% |
| 10, kept | 9, with TR and TA at 7.5/14 and the bleeders at 2/16 | -1.31% | -1.28% | -0.69% | -1.38% |

A longer TR did not help, because its gds hardly falls with L in this kit's bins. Setting the chain current at its bottom (attempt 2) turned the cells' gate-bias sink currents from a loss into a gain for the mean cell current, and their temperature slope swung the drift by about 5 points. A cascoded copy of VBP (attempt 3) has the same fault as TR, since its own Vsd is only 0.2 V. Copies of different widths also fall into different model bins, so a 3.5 um copy of the 7.5 um diode carried 23% more than its ratio.

Attempt 4 is the fix. The bias block holds a second copy of its trimmed segment array, cascoded NMOS devices whose current does not follow the supply, and sinks I_T from MFA's drain (ISR). TA is three units of TR. The bleeders BA, one a TA unit, take whatever TA gives beyond the sink, and BR, a copy of one of them, takes the same excess off TR, so TR delivers exactly a third of the sink current into RA whatever its Vsd. The cells' mean current was then still I_T / 3 less their gate-bias sinks, which draw 3 to 7 nA each and rise with temperature, so f0 fell 2.6% when hot. Dummy load cells on SA (S and X tied) make TA, and so TR, also supply that current (attempt 5). The cold slope that remained is the cells' sinh law. The replica cell's R at its drop lies below its zero-bias R by an amount that grows as the drop over nVt grows when cold. Three cells at a third of the current, about 37 mV each against 43 mV, cut that error (attempt 6). The dummy cells' resistor then balances the slope. Attempt 7 re-centred f0 with C1 and C2, and the gm row read 0.959, so attempt 8 re-centred it with MFA at 50/4.8 and kept the capacitors. The load-match row (rload) then read -1.43, +0.10 and -2.04% at tt, ss_cold and ff_hot, because the three cells' sinks sat over 110 kOhm. With RSINK at 95 kOhm (attempt 9) it reads -0.75, +0.67 and -1.30%, and the dummy cells over 108 kOhm and MFA at 51/4.8 restore the slope and Gm dV / I_T, 1.003 at tt. A try at 85 kOhm with 102 kOhm and 52/4.8 met both rows too but left 0.07 points at tt, 105 C. Six dummy cells over 108 kOhm draw a little more than the chain's sinks, which levels the cold slope.

With attempt 10 the trim codes are 7, 11 and 4 at tt, ss_cold and ff_hot, f0 at ss_cold reads 19.92 kHz, and the f0_hold rows hold with at least 0.12 points to spare (`signoff run signoff/bhal.toml`, 2026-12-25). Attempts 8 to 10 were also run at the crossings, where the drift is larger (doc/corners.md, section 3). Attempts 4 to 9 drew TR and TA at 8.5/14 and the bleeders at 1/4, so the bleed was about a third of TR's current, and the bleeders' threshold mismatch passed into the chain current. Thirty samples at tt found codes with a sigma of 1.18 (`signoff sim signoff/bhal_review.toml pairs --corner tt --samples 30 --seed 7`) against 0.70 before the change. In attempt 10 TR and TA are the bias diode's 7.5/14 unit, which leaves a bleed near a tenth of I_T at tt and still covers the chain's sinks at ff_rc_high, and the bleeders are 2/16. At 4/8 they read a code sigma of 0.96 (`signoff sim signoff/bhal.toml f0 --corner tt --samples 30 --seed 7`, 2026-12-25), but the lower bleed let ISR fall, and the bias row's margin, which includes the sink array under ISR, read 54 mV at ff_hot. At 2/16, the same area with a higher Vgs, it reads 131 mV there, and `make mc SEED=7` reads a code sigma of 0.97 (2026-12-25). What remains is TR against the mean of the TA units. The chain carries only about two thirds of TR's current, so that mismatch weighs 1.5 times more than TR's own did before. The bleeders add about 0.1 uA and the sink array 39 units of 2/16 and 1/2. TA, BA and the dummy cells are vector instances, which no probe reaches, so the headroom bench reads TR and BR in their place. Their gates and, with RA held on SA, their drains are shared.

## 30. Trim target against the temperature drift

With attempt 8 of design note 29 every corner's drift from the trim point was negative. At tt f0 fell 0.74% at -40 C and 1.31% at 105 C, so it spanned 0 to -1.31% over the temperature range, and a part trimmed to 20 kHz at 27 C spent the whole range below 20 kHz. Thirty mismatch samples at ss_cold, each with its own trim search (`signoff sim signoff/bhal.toml f0 --corner tt,ss_cold,ff_hot`, 2026-12-25), read f0 after trim with a mean of 19.80 kHz and a sigma of 275 Hz, so the mean less three sigma was 18.97 kHz, under the 19 kHz limit. The sigma is the trim step's quantisation (about 0.9%) and the spread of the drift under mismatch (0.71%).

Fix: the trim search aims at 20.13 kHz, 0.65% above 20 kHz, the middle of that span, so f0 at tt is centred on 20 kHz between -40 and 105 C. The drift itself is unchanged, because the f0_hold rows read f0 against the trim point at the same code. With attempt 10 the span at tt is 0 to -1.38%, and row trim_f0_3sigma reads 19.29 to 20.47 kHz at ss_cold and 19.26 to 20.60 kHz at ff_hot (`signoff run signoff/bhal.toml`, 2026-12-25).

## 31. The whole filter drawn

Four faults came up while the top cell was drawn and first checked.

A via4 placed on a working MIM unit's top plate sat over the generator's own via3 array, which Magic refused ("can't overlap those layers"), because the kit allows no via stacked on a MIM contact. Fix: each working unit takes its via3 array over half of its top plate (the generator's ccov 50), and an m4 tab over the other half carries the via4. A first tab on the plate's right edge came within 0.06 um of the generator's m4 over the bottom-plate contact strip, which is VSS, so the tab sits inside the plate's left half.

A port of the bias that rises to its channel line met one of the rails' risers in the gap left of the replica. Fix: the bias is placed right of that gap, and the top script keeps a record of every m4 column and stops when columns of two nets come within 1.7 um.

The first whole-filter run moved the trim codes from 7, 11 and 4 to 9, 13 and 5, and row f0_hold_ends read -1.61% at tt and 105 C against its 1.5% limit. The extracted top-plate wiring (the m4 plates and tabs and the m5 lines over the m3 plate on VSS) adds 754 fF from N1 to VSS, 413 fF from OUT to VSS and 111 fF between them, about 3% of C1 and 4% of C2. The hot drift grows with the code, by about 0.12 points a code at tt, a dependence that was not split by device. Fix: the arrays were re-centred on the whole extracted filter. The table gives each attempt with its codes at tt, ss_cold and ff_hot (all on 2026-12-26).

| Attempt | C1 | C2 | Codes | f0_hold_ends, tt 105 C | Peaking, ff_hot | Run |
|---|---|---|---|---|---|---|
| 1 | 28 units | 11 units and a 12 um unit | 9, 13, 5 | -1.61% | 0.0073 dB | `signoff run signoff/bhal.toml` |
| 2 | 27 units | 11 units | 8, 11, 4 | -1.49% | 0.0127 dB | `signoff run signoff/bhal.toml` |
| 3 | 27 units and a 12 um unit | 11 units | 8, 12, 5 | -1.49% | 0.0064 dB | `signoff sim signoff/bhal.toml f0 ac --corner tt,ss_cold,ff_hot --samples 0` |
| 4, kept | 27 units | 10 units and a 16 um unit | 7, 11, 4 | -1.38% | 0.0019 dB | `signoff run signoff/bhal.toml` |

Attempt 2 lowered C1 and C2 by the wiring's share but raised Q, and attempt 3 restored Q at code 8, where the hot drift left 0.01 points. Attempt 4 takes 0.29 pF more off C2 than off C1, which brings back the codes that the filter had with the core alone extracted and lowers Q at ff_hot to 0.717. Every row of signoff/bhal.toml holds on the whole extracted filter with it. The design review's rows, which run on the schematic, then found codes one or two steps lower, because the schematic's top had none of the array's wiring (design note 32).

## 32. Wire loads on the schematic top

The design review's rows read device operating points by name, so they run on the schematic netlists. The schematic's top had none of the capacitor array's wiring, and its own trim search found codes one or two steps below the drawn filter's (6, 9 and 2 against 7, 11 and 4 at the sign-off corners). The rows were judged at a lower I_T than the drawn filter runs at, and the lower codes read the load sinks' margin high.

Fix: spice/bhal.spice carries the extracted wiring as estimated wire loads (CW_N1 0.75 pF and CW_OUT 0.41 pF to VSS, CW_N1O 0.11 pF from N1 to OUT), and the netlist for LVS drops them (scripts/netlist_top.py). The schematic's search now finds 7, 11 and 4 at the sign-off corners and 7, 8, 3 and 11 at sf_cold, fs_hot, ss_rc_low and ff_rc_high, the drawn filter's codes but for ss_rc_low, where it finds one step lower (`signoff sim signoff/bhal_review.toml headroom rload gm --corner tt,ss_cold,ff_hot` and `signoff sim benches/crossings_review.toml headroom --corner sf_cold,fs_hot,ss_rc_low,ff_rc_high`, 2026-12-26). Every row of the review holds at the sign-off corners. The sink margin reads 51.2 mV at ff_rc_high and 49.8 mV at fs_hot against the review's 50 mV rule, so fs_hot misses by 0.2 mV. That crossing lies outside sign-off and stands in signoff/pending as crossing_sink_margin. A VBP probe of the headroom bench named the bias line inside bhal and failed once VBP became a pin, and now names the top-level net.

## 33. Offset sigma on 100 samples

The offset row's sigma of 30 samples moved from 2.12 mV with the core alone extracted to 3.93 mV on the whole extracted filter (design note 31), and the same bench read 2.80 and 2.48 mV with seed 7. The flat netlist numbers its devices anew, so each sample draws afresh, and the question was how much of the move was the draw.

The design review ran both netlists with 100 samples at tt and seed 101 on 2026-12-26. The whole extracted filter read 3.40 mV (`signoff sim -j 3 signoff/bhal.toml offset --corner tt --samples 100 --seed 101`) and the core-extracted filter 3.34 mV (the same bench through signoff/bhal_ota.toml). Those two runs are the review's and were not repeated here. The offset sigma is therefore about 3.4 mV on either netlist, against the 6 mV row, and the 30-sample figures (2.12, 2.48, 2.80 and 3.93 mV) scatter by about 13% of sigma about it, as a sigma of 30 samples does.

The pairs bench splits the offset by device pair, and its shares in signoff/pending are 30-sample figures too. It ran once on 100 samples outside CI (`signoff sim -j 2 signoff/bhal_review.toml pairs --corner tt --samples 100 --seed 101`, 2026-12-26).

| Share | Budget | 30 samples, CI's draw | 100 samples, seed 101 |
|---|---|---|---|
| Input pair | 1.1 mV | 1.13 mV | 1.04 mV |
| Tails | 1.2 mV | 0.92 mV | 0.92 mV |
| N1 to N4 | 1.2 mV | 1.44 mV | 2.06 mV |
| N2 to N3 | 1.2 mV | 1.74 mV | 1.99 mV |
| P1 to P2 | 1.2 mV | 1.18 mV | 0.93 mV |

The mirror shares N1 to N4 and N2 to N3 read higher on 100 samples, about 2 mV each, so the misses in signoff/pending are wider than CI's draw shows. The input pair's share meets its budget on 100 samples. Its row stays in signoff/pending, because CI judges the 30-sample draw.

## 34. The master's measurement and the OTA's own delay

The architecture, section 8.2, holds that the master's inputs never step during an integration, so that the OTA's delay does not enter T_I. The inputs do step at the plate exchange, where they swap, and the OTA's output current must then reverse through its mirrors. The charge lost while it reverses is about 2 I tau, where tau is the OTA's settling time constant, and tau moves with the corner.

Attempt 1 drew the master OTA as the architecture asks (DR10), with the mirrors and tails at four times the area and the same W/L, and C_M sized for balance at code 7 at tt. The mirrors' poles fell near 110 kHz, the clocked measurement reached only 0.28, 0.32 and 0.23 of Gm T_I / C_M at tt, ss_cold and ff_hot, and C_M for balance at code 7 came out at 2.0 pF. That spread moves f0 after lock by about -12% at ss_cold and +22% at ff_hot against tt. The first measurement after the 32 held periods also read 16 to 25% above back-to-back ones, so the search and the tracking would settle on different codes. The tails of 39.2 um length lie outside the continuous models that sign-off loads (their longest bin ends at 20.2 um), so that cell could not run there at all. These figures come from plain ngspice runs of benches/master.sp with the kit's own corner libraries (2026-12-26).

Attempt 2, kept for the first cut, takes the filter's own OTA cell as the master, so the master is the slaves' circuit and netlist, with poles near 440 kHz. The measurement then reaches 0.75, 0.83 and 0.72 of Gm T_I / C_M at tt, ss_cold and ff_hot, with no dependence on the hold before it (0.16%), and C_M is six 20 um units and one of 13.5 um (5.3 pF), sized for balance at code 7 at tt on the clocked bench (plain ngspice, 2026-12-26). The master's share of f0's mismatch is then the slaves' share and not half of it, against DR10. The large-signal Gm at +-V_A lies +0.12%, -0.19% and -0.37% from the small-signal Gm at -40, 27 and 105 C (`cd benches && ngspice -b master_gm.sp`, tt, 2026-12-26), so the divider tap meets DR10's large-signal part. The corner spread of the dynamic error, +10% at ss_cold and -4% at ff_hot, is still outside the +-4.5% budget, and the balance bench, which weighs the master's DC current, places every sample near code 0 (section 8.5 of the architecture leaves the switching errors to the lock bench).

In the clocked lock runs of CI (`signoff run signoff/bhal.toml`, 2026-12-26) f0 after lock reads 20.12, 19.24 and 22.69 kHz at tt, ss_cold and ff_hot, -4.4% and +12.8% from tt, so the spread over the corners is larger in the whole locked filter than the master's own clocked bench suggested.

The next attempt must keep the OTA's current settled during both halves. One way is a park phase: after the first half C_M is opened from the OTA and keeps its charge, the inputs swap and the OTA settles into the hold switch for several periods, and the plates are exchanged before the second half connects. That needs a park output from the controller and a series switch at C_M, and it lengthens each measurement. It is not built, and the lock's rows at the corners and f0_lock_3sigma stand in signoff/pending until it is.

## 35. The clocked lock run

The lock bench runs the whole extracted filter with bhal_tune and the master from their schematics, and the controller in Icarus through d_cosim (`python3 -m bhal.lock lock`, through `signoff sim signoff/bhal.toml lock --corner tt`). Its first cuts were run at tt on 2026-12-26 from the sign-off header and netlist of that bench, in folders of their own.

The plan's timing figure was taken first (DR12). The stopped-clock bench, which runs the same deck for 100 us with one whole measurement in it, took 118 s of CPU for 7552 timepoints at the configuration's reltol of 1e-4, about 15.6 ms a timepoint and 75 timepoints a clock period, against the plan's 10 ms and 30. One measurement of 13 periods therefore costs about 15 s, and a 1.1 ms lock run about 22 minutes of one core, past the bench's 30-minute limit once three corners share the machine with the other benches. The first full lock run at reltol 1e-4 was stopped by that limit. At reltol 1e-3 the same 100 us took 39 s for 4728 timepoints, with the same codes, so the clocked decks take reltol 1e-3. Note that 1e-3 of the master's 0.6 V output is 0.6 mV, about one fine step of its 150 mV comparison, so the decisions near balance carry that much numerical noise.

| Run | Change | Result |
|---|---|---|
| 1 | as planned, R = 4 | the search ended two coarse codes high, tracking walked down to 7.2 by 630 us and dithered over 7.0 to 7.3, and LOCKED never rose in 1.1 ms |
| 2 | R = 16 | the search ended at 10.x and tracking reached 7.12 only at 1030 us |
| 3 | R = 36, every hold as long as the search's | the search ended at 7.2 at 473 us, but from about 1 ms the code climbed to 7.11 |
| 4 | 10 mV offset built into the master's input (DR9) | LOCKED at 836 us with codes 7.2 and 7.3, then the code climbed after 990 us |
| 5 | IREF 262 nA (DR11) | LOCKED at 700 us with codes 8.1 to 8.3, which makes up the 3% less IREF, and the run ended before 0.5 ms of wander |
| 6 | largest timestep 100 ns | decisions every 13 periods to the end, LOCKED at 570 us after RSTN (the logic bench's figure), but it fell at 1.2 ms when tracking touched 7.0 |
| 7 | largest timestep 25 ns | from 1 ms on, 10 or 11 periods between decisions and the code ran away |

In runs 1 to 5 and 7 the controller counted fewer periods between decisions than the 13 (or 45) that fall, from about 1 ms on, while a stand-in deck with the same controller and no analog part kept exact intervals to 1.5 ms. The clock reaches d_cosim through an adc_bridge whose inputs between 0.35 and 0.65 VDD read as unknown, and a clock edge that passes through unknown is two rising edges to Verilog (0 to x and x to 1), so an edge counts twice wherever a timepoint falls inside that band. Fix: the bridges' two thresholds are both 0.5 VDD, so that no input reads unknown. With it, LOCKED rose 622, 570 and 596 us after RSTN at tt, ss_cold and ff_hot in CI's run (`signoff run signoff/bhal.toml`, 2026-12-26), against 570 periods in the logic bench, and row lock_time is met at every corner.

The held code of 7.2 at tt lies where the f0 bench trims the filter (code 7 at 20.13 kHz), because C_M was sized for balance there (design note 34). The tracking's dither over four fine codes in runs 1 and 6 is wider than the window of three codes that LOCKED needs, which the decision noise above would explain. In CI's run LOCKED fell again at tt and ff_hot, so lock_wander has a figure only at ss_cold (0.74%), and it stands in signoff/pending. The spur row reads 40.7, 35.7 and 128.7 uV at tt, ss_cold and ff_hot over the last 0.5 ms, so ff_hot misses its 50 uV; its sources (the master's switching on the shared bias lines and the code's dither) have not been split.


## 36. The lock run's cost, the tracking vote and the wander window

The three clocked lock runs of a sign-off run at 1.1 ms each passed the bench's 30-minute limit (`signoff run signoff/bhal.toml --only spec` on a clean clone, 2026-12-26), so the lock's rows gave no figure and the configuration failed. The circuit of that run has 5271 equations, most of them the extracted filter's 586 devices and their internal nodes. The first 100 us of the tt deck were timed in plain ngspice with the sign-off header and netlist (2026-12-26). Runs 1 to 3 ran side by side beside the last benches of a sign-off run, and runs 3 to 5 side by side on a machine otherwise idle, so the times compare within each group. The iteration counts do not depend on the load.

| Run | Change | Timepoints | Iterations | Analysis time |
|---|---|---|---|---|
| 1 | as in CI, pulse clock, largest step 50 ns | 6252 | 28974 | 227 s |
| 2 | clock a tanh of a sine, with no breakpoints | 2817 | 16694 | 158 s |
| 3 | run 2 with a largest step of 200 ns | 1330 | 12640 | 132 s, and 76 s in the second group |
| 4 | run 3 with gear integration | 3088 | 29378 | 166 s |
| 5 | run 3 with the KLU solver | 1241 | 11423 | 58 s |

A pulse puts four breakpoints in every clock period, and ngspice restarts its step from a tenth of the edge at each, so the clock costs more timepoints than the circuit's own edges. Over 500 us the same deck took 380 s with KLU and 448 s without (wall time, two runs side by side), with 10164 timepoints. The search's periods cost 10 to 22 timepoints a microsecond and the tracking's 30 to 38, because each measurement's switching (HOLD, the plate exchange and the strobe) costs 50 to 100 timepoints at each event, 250 of them around the comparator's strobe. Icarus in d_cosim took about as much CPU as ngspice itself in its own thread. A 1.2 ms run with run 5's settings and the three corners side by side still passed 30 minutes (`signoff sim -j 3 signoff/bhal.toml lock --corner tt,ss_cold,ff_hot`, 2026-12-26), so the lock bench is allowed 90 minutes. In CI's run on a clean clone the same runs then ended after about 45 minutes, and each stopped on an error of d_cosim's Icarus shim, a time reversal of under 1 ns (for example 650.254976 to 650.254248 us at tt) a few nanoseconds after a clock edge. Without breakpoints ngspice steps across an edge, passes the event to Icarus and then rejects the step, and the shim cannot go back. The clocked decks therefore went back to the pulse clock and the 50 ns step, which ran every earlier lock run without such an error. With the KLU solver, the tracking vote below and 1.2 ms, the three corners side by side on an idle machine then passed 50 minutes and were stopped (`signoff sim -j 3 signoff/bhal.toml lock --corner tt,ss_cold,ff_hot`, 2026-12-26), against about 25 minutes for 1.1 ms in CI's earlier run. The cause was not split between the solver, the vote and the length. The clocked decks are back to the first cut's settings, 1.1 ms at reltol 1e-3 with the default solver, and the lock bench is allowed 90 minutes. CI runs past its 30 minutes (signoff/pending, ci_time).

The balance bench took 150 s a sample, ten weighs of two operating points each, every one with gmin stepping. It now steps by secant on the tail current, with I_T taken as (24 + c)(256 + F). A weigh at code 80h, a step to the code where Gm would balance if it followed I_T, one secant step and the neighbour towards balance take 42 s at tt. With C_M f_CLK / M raised by 25% so that balance lies inside the range, the first step landed on code 65 at a ratio of 0.9998, and the neighbour read 1.0037.

In the lock runs of design note 35 tracking dithered over up to four fine codes, and the comparator's decision near balance carries about one fine step of numerical noise at reltol 1e-3. The controller was tried with a vote, in which a decision moves the code only when the decision before it pointed the same way. A single decision is stored as a vote, and one against the vote replaces it. The window of three codes and LOCKED count measurements, so LOCKED still rises 16 measurements after the search when no move breaks the window, 570 periods after release in the logic bench. With a decision noise of one fine step the logic bench held the code within two fine steps (0.76%) with LOCKED high, where the single-decision rule reached three and LOCKED fell. In the one transistor-level run it had, CI's run with the clock without breakpoints (2026-12-26), the code still moved every two measurements and walked over four to six fine codes (0x69 to 0x6C at tt, 0x92 to 0x97 at ss_cold, 0x74 to 0x79 at ff_hot). LOCKED rose at 897 us at tt and 611 us at ff_hot and fell again, and never rose at ss_cold. The decisions are therefore not dominated by independent noise. A move that switches several of bhal_tune's bits lifts the tail current by 1.3 to 1.6% for 20 to 30 us in either direction (F 7 to 8 and back, schematic netlists at tt and reltol 1e-4, 2026-12-26), and the next measurement begins inside that transient. The tail probe's period means in that run also swing by several percent around each measurement's HOLD, exchange and strobe edges, whether the code moves or not. The vote was taken out, since its effect could not be told apart from those two, and the next attempts are a settle after every tracking move and a quieter switching of bhal_tune.

Wander was read only where LOCKED rose before the last 0.5 ms of the run. LOCKED rose 632 us after time zero at tt in CI's earlier run, past the 600 us at which that window opened, so tt could not give a figure even with LOCKED held. Wander, the held code, the spur and the power are now read from LOCKED's rise to the end of the run where it stays up for at least 0.5 ms, and otherwise over the last 0.5 ms. A 1.1 ms run leaves that much only where LOCKED rises by 600 us.

## 37. The model file and the array's wiring

The model file of 2026-12-26 read f0 4.6 to 6.0% above the whole extracted filter at that filter's own codes. It was fitted before the schematic top gained the capacitor array's estimated wire loads (design note 32), so its C1 and C2 (21.9 and 8.6 pF at tt) left out 0.75 and 0.41 pF. The model bench's transistor reference was built on the same top, so row model_f0 compared the model with an unwired filter and read 0.014 to 0.019%. `make check` fits the file again in CI, but the refitted file was not committed after the loads went in.

Row model_file_f0 now reads the committed model file's f0 by code at the code that the whole extracted filter's own trim search holds, against that filter's f0 at the same corner, both from |H| at 5, 10 and 15 kHz. The table gives the old file against the filter (`signoff sim signoff/bhal.toml model_file --corner tt,ss_cold,ff_hot`, 2026-12-27).

| Corner | Code | Model file | Whole extracted filter | Error |
|---|---|---|---|---|
| tt | 7 | 20.95 kHz | 19.91 kHz | +5.23% |
| ss_cold | 11 | 20.88 kHz | 19.96 kHz | +4.63% |
| ff_hot | 4 | 21.03 kHz | 19.85 kHz | +5.97% |

Fitting again with the code as it stood took the loads to VSS into C1 and C2 but left out the 0.11 pF from N1 to OUT. The model then read 0.91% above its own reference at tt (`signoff sim signoff/bhal.toml model --corner tt`, 2026-12-27). That capacitance adds about Cc (1/C1 + 1/C2) / 2 to the relative capacitance, 0.85% at tt. Fix: the model's nodal equations carry the capacitance from N1 to OUT, read from spice/bhal.spice with the loads to VSS, and a wire load between any other pair of nodes stops the fit. With it the model bench's filter finds codes 7, 11 and 4, the model reads 0.013, 0.015 and 0.016% from that filter, and row model_file_f0 reads +0.06, +0.07 and +0.04% on the new file (`make model` and the model_file bench, 2026-12-27). CI's run on a clean clone the same day read the same figures, and the model file that it fitted is the one committed.

## 38. The servo's phase margin, read with the loop broken at VCTL

The servo bench drove VREF and took the loop gain from the closed-loop ratio H = RA/SA as T = H/(1 - H). That identity holds only where the reference and the fed-back signal reach the amplifier's output by the same path. In the five-transistor servo they do not: RA's follower FP drives M1, whose current reaches VCTL through the N1 to N2 mirror and its pole at D1, while SA's follower FN drives M2 straight into VCTL. The ratio left most of the mirror's lag out of T and read the margin 8.7 to 9.8 degrees high.

Fix: bhal.loop moves the drains of the servo's M2 and N2 from VCTL to a node of their own, VCTLS, brought out of bhal, in the netlist that the bench is given (flat or hierarchical, and the widths must add up to the schematic's). VCTL keeps the load gates, the loop capacitors and the wiring, so both sides of the break keep their loads. servo.sp places VLX in series from VCTLS to VCTL and ILX into VCTL, and the loop gain follows from the two injections as Middlebrook's double injection gives it, T = (Tv Ti - 1) / (Tv + Ti + 2). The bench first runs the same injections and reading on a loaded two-pole loop whose margin is known in closed form (benches/servo_known.sp, 59.27 degrees), which it reads within 0.001 degree; row servo_known holds that within 1 degree. On that loop a voltage injection alone never crosses unity, because its far side carries three quarters of the capacitance.

The table gives the margin on the same netlists both ways: the ratio from `signoff run` in CI's run of 2026-12-27, the loop broken at VCTL from `signoff sim CONFIG servo --corner tt,ss_cold,ff_hot` (2026-12-27), at codes 7, 11 and 4.

| Netlist | Corner | H/(1 - H) from VREF | Loop broken at VCTL | Unity gain |
|---|---|---|---|---|
| Whole filter extracted | tt | 71.3 deg | 62.6 deg | 33.4 kHz |
| Whole filter extracted | ss_cold | 63.7 deg | 54.6 deg | 42.8 kHz |
| Whole filter extracted | ff_hot | 78.5 deg | 68.7 deg | 27.1 kHz |
| Replica extracted | tt | 70.2 deg | 61.7 deg | 34.2 kHz |
| Replica extracted | ss_cold | 62.8 deg | 53.9 deg | 43.8 kHz |
| Replica extracted | ff_hot | 77.1 deg | 67.6 deg | 27.8 kHz |

At the crossings of doc/corners.md the least margins are 46.9 degrees at ss_rc_low and 50.5 degrees at ff with 1.98 V and -40 C, so the 45 degree row holds everywhere and no circuit was changed. The ratio had also read the extracted replica's wiring as raising the margin; broken at VCTL, the whole filter's wiring lowers it by 2.5 to 4.5 degrees against the schematic (doc/layout.md, section 4).
