# bhal crossings beyond the sign-off corners

The sign-off corners are tt, ss_cold and ff_hot. The runs below cross the ranges of the specification further. They come from `make codes`, `make crossings` and `make mc-trim` on 2026-12-25, which are not part of CI. The filter benches (f0, ac, thd, thd10k, step, servo) ran with both OTAs from the extracted core and the bias and replica from their schematics. The headroom bench reads device operating points and ran on the schematic netlists (signoff/bhal_review.toml), which the capacitance-only extraction leaves unchanged at DC.

The first three crossings keep a sign-off corner's process, passives and trim code, and change the temperature or the supply named. The last four are the corners of benches/crossing_corners.toml, which the sign-off configuration does not hold:

- sf_cold: sf process (slower PMOS, faster NMOS), 1.62 V, -40 C.
- fs_hot: fs process (faster PMOS, slower NMOS), 1.62 V, 105 C.
- ss_rc_low: ss process with low resistors and capacitors, 1.62 V, -40 C.
- ff_rc_high: ff process with high resistors and capacitors, 1.98 V, 105 C.

Each of these four searches its own trim code at its process and passives, 27 C and 1.8 V, as the sign-off corners do.

## 1. Trim range

The trim sets I_T = IREF (24 + code) / 31 with four binary-weighted bits on pins, so codes 0 to 15 span I_T from 0.77 to 1.26 times IREF. At tt one step moves f0 by 663 Hz (3.3%) at code 7, and the codes span 15.28 to 25.26 kHz. The table gives, for each process and passives set, the code that the search finds at 27 C and 1.8 V and f0 at that code, from `make codes` with the core extracted.

| Corner | Code found | f0 at the code | f0 at code 0 | f0 at code 15 |
|---|---|---|---|---|
| tt | 7 | 19.91 kHz | 15.28 kHz | 25.26 kHz |
| ss_cold | 10 | 19.75 kHz | 13.77 kHz | 22.77 kHz |
| ff_hot | 4 | 20.00 kHz | 17.06 kHz | 28.17 kHz |
| sf_cold | 7 | 20.25 kHz | 15.52 kHz | 25.71 kHz |
| fs_hot | 8 | 20.17 kHz | 15.01 kHz | 24.73 kHz |
| ss_rc_low | 3 | 20.02 kHz | 17.73 kHz | 29.23 kHz |
| ff_rc_high | 12 | 20.28 kHz | 13.29 kHz | 22.06 kHz |

The codes found at the corners and crossings lie within 3 to 12, which leaves three codes at each end for mismatch and the reference current's tolerance.

## 2. Trim under mismatch

`make mc-trim` runs the f0 bench on 30 fixed-seed mismatch samples at ss_rc_low and at ff_rc_high (seed 7, samples 70001 to 70030). Each sample searches its own code at 27 C and 1.8 V and is then measured at its corner with that code held. The aim is a code within 1 to 14 and f0 within 19 to 21 kHz in every sample, which the rows trim_code and trim_f0 of benches/trim_coverage.toml hold for each sample. The table gives the spread.

| Corner | Codes found | Code sigma | f0 after trim | f0 sigma | Misses |
|---|---|---|---|---|---|
| ss_rc_low | 2 to 4 | 0.62 | 18.47 to 19.74 kHz | 304 Hz | 8 of 30, all f0 |
| ff_rc_high | 10 to 13 | 0.78 | 19.27 to 20.00 kHz | 180 Hz | none |

Every code found lies within 1 to 14. Eight samples at ss_rc_low end below 19 kHz at -40 C and 1.62 V. The table lists them.

| Sample | Code | f0 |
|---|---|---|
| 70004 | 3 | 18.77 kHz |
| 70005 | 3 | 18.94 kHz |
| 70010 | 4 | 18.91 kHz |
| 70011 | 3 | 18.47 kHz |
| 70016 | 3 | 18.82 kHz |
| 70018 | 3 | 18.94 kHz |
| 70022 | 3 | 18.99 kHz |
| 70025 | 3 | 18.82 kHz |

At ss_rc_low the nominal part loses 4.4% of f0 between 27 C and 1.8 V, where it is trimmed, and -40 C and 1.62 V, where it is measured. Most of this comes from the replica's tail TR, whose Vds falls to about 0.25 V there and which then copies the bias diode's current low (design note 26). Half a code step and the mismatch spread then take about a quarter of the samples under 19 kHz. This stands as the row trim_coverage in signoff/pending.

Before the changes of design note 26 the same run missed 21 of 60 samples, 17 of them by a code of 0 or 15. The mismatch sigma of the code found at tt is now 0.76 codes, against 1.4 before (`signoff sim benches/crossings.toml f0 --corner tt --samples 30 --seed 7`).

## 3. Crossings

The table gives the main figures of each crossing. A margin is the least Vds - Vdsat of the block, with IN at 0.38 and 0.82 V.

| Crossing | Code | f0 | Q | Peaking | THD 5 kHz | THD 10 kHz | Overshoot | 1 MHz | Servo PM | OTA | Sink | Servo | Bias | Replica |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C (ss hot) | 10 | 19.44 kHz | 0.701 | 0.0006 dB | 0.15% | 0.49% | 3.4% | 61.9 dB | 73.4 deg | 95 mV | 57 mV | 226 mV | 207 mV | 343 mV |
| ff, 1.98 V, -40 C (ff cold) | 4 | 20.11 kHz | 0.706 | 0.0002 dB | 0.37% | 0.51% | 3.7% | 58.5 dB | 54.4 deg | 88 mV | 229 mV | 328 mV | 142 mV | 425 mV |
| ff, 1.62 V, 105 C (ff hot, low supply) | 4 | 19.49 kHz | 0.721 | 0.0044 dB | 0.19% | 0.47% | 4.1% | 57.0 dB | 67.0 deg | 78 mV | 94 mV | 182 mV | 186 mV | 297 mV |
| sf_cold | 7 | 19.48 kHz | 0.697 | 0.0008 dB | 0.42% | 0.58% | 3.4% | 61.7 dB | 56.9 deg | 54 mV | 229 mV | 61 mV | 136 mV | 115 mV |
| fs_hot | 8 | 19.55 kHz | 0.710 | 0.0000 dB | 0.34% | 0.46% | 3.8% | 59.4 dB | 70.6 deg | 63 mV | 53 mV | 92 mV | 198 mV | 262 mV |
| ss_rc_low | 3 | 19.14 kHz | 0.705 | 0.0002 dB | 0.39% | 0.55% | 3.7% | 58.4 dB | 51.6 deg | 88 mV | 233 mV | 212 mV | 147 mV | 178 mV |
| ff_rc_high | 12 | 19.93 kHz | 0.700 | 0.0006 dB | 0.19% | 0.41% | 3.5% | 62.1 dB | 71.6 deg | 91 mV | 49 mV | 190 mV | 195 mV | 303 mV |

Every filter row is met at every crossing. The f0 drift row, with each new corner's code held at -40 and 105 C, reads 19.14 to 20.59 kHz. THD at 10 kHz stays within its 1% row and reads 0.58% at most (sf_cold). `make crossings` exits 1, because one margin misses the 50 mV rule:

- The sink margin at ff_rc_high, 49.3 mV with IN at 0.38 V and the code found on the schematic (11). High resistors raise the replica's RSINK (design note 27), so VCTL and the OTA sinks' current rise and the load gates sit lower. This stands as the row crossing_sink in signoff/pending.

The other tight points are these:

- The OTA margin at sf_cold, 54 mV, where the slow PMOS input pair needs the most Vsg and the tails have the least room.
- The servo phase margin at ss_rc_low, 51.6 degrees, where low resistors and capacitors and slow transistors raise the servo's bandwidth against its mirror pole.
- The sink margin at fs_hot, 53 mV.

The first run of the four new corners, before design note 13, missed at fs_hot: THD 1.44%, the OTA margin -1.3 mV and the servo margin 10.8 mV. A second run, with the OTA mirrors changed, still missed the servo margin at fs_hot (10.6 mV) and the sink margin at ff_rc_high (48.2 mV). Design note 13 gives the cause and the fix of both. The trim law went from IREF (38 + code) / 45 to (31 + code) / 38 (design note 15) and then to (24 + code) / 31 (design note 26).
