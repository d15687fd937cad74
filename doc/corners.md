# bhal crossings beyond the sign-off corners

The sign-off corners are tt, ss_cold and ff_hot. The runs below cross the ranges of the specification further. They come from `make codes`, `make crossings` and `make mc-trim` on 2026-12-25, with the replica of design note 29, and are not part of CI. The filter benches (f0, ac, thd, thd10k, step, servo) ran with both OTAs from the extracted core and the bias and replica from their schematics. The headroom bench reads device operating points and ran on the schematic netlists (signoff/bhal_review.toml), which the capacitance-only extraction leaves unchanged at DC.

The first three crossings keep a sign-off corner's process, passives and trim code, and change the temperature or the supply named. The last four are the corners of benches/crossing_corners.toml, which the sign-off configuration does not hold:

- sf_cold: sf process (slower PMOS, faster NMOS), 1.62 V, -40 C.
- fs_hot: fs process (faster PMOS, slower NMOS), 1.62 V, 105 C.
- ss_rc_low: ss process with low resistors and capacitors, 1.62 V, -40 C.
- ff_rc_high: ff process with high resistors and capacitors, 1.98 V, 105 C.

Each of these four searches its own trim code at its process and passives, 27 C and 1.8 V, as the sign-off corners do.

## 1. Trim range

The trim sets I_T = IREF (24 + code) / 31 with four binary-weighted bits on pins, so codes 0 to 15 span I_T from 0.77 to 1.26 times IREF. The search picks the code whose f0 lies nearest 20.13 kHz (design note 30). At tt one step moves f0 by 666 Hz (3.3%) at code 7, and the codes span 15.26 to 25.25 kHz. The table gives, for each process and passives set, the code that the search finds at 27 C and 1.8 V and f0 at that code, from `make codes` with the core extracted.

| Corner | Code found | f0 at the code | f0 at code 0 | f0 at code 15 |
|---|---|---|---|---|
| tt | 7 | 19.91 kHz | 15.26 kHz | 25.25 kHz |
| ss_cold | 11 | 20.22 kHz | 13.65 kHz | 22.63 kHz |
| ff_hot | 4 | 20.12 kHz | 17.15 kHz | 28.30 kHz |
| sf_cold | 7 | 20.14 kHz | 15.41 kHz | 25.58 kHz |
| fs_hot | 8 | 20.29 kHz | 15.08 kHz | 24.82 kHz |
| ss_rc_low | 4 | 20.47 kHz | 17.42 kHz | 28.91 kHz |
| ff_rc_high | 11 | 19.84 kHz | 13.44 kHz | 22.17 kHz |

The codes found at the corners and crossings lie within 4 to 11, which leaves four codes at each end for mismatch and the reference current's tolerance.

## 2. Trim under mismatch

`make mc-trim` runs the f0 bench on 30 fixed-seed mismatch samples at ss_rc_low and at ff_rc_high (seed 7, samples 70001 to 70030). Each sample searches its own code at 27 C and 1.8 V and is then measured at its corner with that code held. The rows of benches/trim_coverage.toml hold a code within 1 to 14 and f0 within 19 to 21 kHz in every sample, and the mean less and plus three sigma of f0 within 19 to 21 kHz. The table gives the spread from the run of 2026-12-25.

| Corner | Codes found | Code sigma | f0 after trim | f0 mean | f0 sigma | Mean and three sigma | Drift, mean and sigma |
|---|---|---|---|---|---|---|---|
| ss_rc_low | 2 to 5 | 0.97 | 19.23 to 20.13 kHz | 19.74 kHz | 232 Hz | 19.04 to 20.43 kHz | -2.19%, 0.76% |
| ff_rc_high | 10 to 14 | 1.00 | 19.35 to 20.06 kHz | 19.69 kHz | 177 Hz | 19.16 to 20.22 kHz | -2.41%, 0.48% |

Every code lies within 1 to 14 and every f0 within 19 to 21 kHz, and the three-sigma row trim_f0_3sigma_rc is met at both crossings. Before design note 29 eight samples at ss_rc_low ended at 18.47 to 18.99 kHz. The lowest samples are these.

| Corner | Sample | Code | f0 | Drift |
|---|---|---|---|---|
| ss_rc_low | 70006 | 5 | 19.23 kHz | -3.72% |
| ss_rc_low | 70008 | 5 | 19.32 kHz | -3.92% |
| ff_rc_high | 70014 | 10 | 19.35 kHz | -3.25% |

The target still exits non-zero, because the configuration includes the f0_hold rows of signoff/bhal.toml, and the nominal part drifts -2.23% at ss_rc_low and -2.44% at ff_rc_high from its trim point (section 3, crossing_f0_hold in signoff/pending).

The review's draw at ss_cold, `signoff sim -j 4 benches/trim_coverage.toml f0 --corner ss_cold --samples 30 --seed 4242` (2026-12-25), found codes 9 to 12 with a sigma of 0.66, and every sample ended within 19.54 to 20.51 kHz, with the mean less and plus three sigma at 19.21 to 20.55 kHz. Before design note 29 the third review (doc/design_review.rst, section 6) read 18.88 to 19.82 kHz from the same command, with four samples under 19 kHz.

## 3. Crossings

The table gives the main figures of each crossing from `make crossings` on 2026-12-25. Drift is f0 at the crossing against f0 at 27 C and 1.8 V with the same code, process and passives. A margin is the least Vds - Vdsat of the block, with IN at 0.38 and 0.82 V.

| Crossing | Code | f0 | Drift | Q | Peaking | THD 5 kHz | THD 10 kHz | Overshoot | 1 MHz | Servo PM | OTA | Sink | Servo | Bias | Replica |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C (ss hot) | 11 | 19.90 kHz | -1.44% | 0.701 | 0.0005 dB | 0.15% | 0.46% | 3.5% | 61.8 dB | 78.0 deg | 93 mV | 55 mV | 228 mV | 170 mV | 333 mV |
| ff, 1.98 V, -40 C (ff cold) | 4 | 20.24 kHz | +0.01% | 0.707 | 0.0001 dB | 0.36% | 0.54% | 3.7% | 58.4 dB | 59.1 deg | 88 mV | 227 mV | 328 mV | 139 mV | 416 mV |
| ff, 1.62 V, 105 C (ff hot, low supply) | 4 | 19.84 kHz | -1.93% | 0.723 | 0.0056 dB | 0.19% | 0.50% | 4.1% | 56.8 dB | 76.8 deg | 77 mV | 88 mV | 182 mV | 125 mV | 285 mV |
| sf_cold | 7 | 19.88 kHz | -1.72% | 0.698 | 0.0007 dB | 0.40% | 0.62% | 3.4% | 61.5 dB | 61.4 deg | 54 mV | 226 mV | 65 mV | 136 mV | 120 mV |
| fs_hot | 8 | 19.69 kHz | -2.75% | 0.710 | 0.0000 dB | 0.34% | 0.48% | 3.8% | 59.3 dB | 79.5 deg | 63 mV | 50 mV | 83 mV | 167 mV | 267 mV |
| ss_rc_low | 3 | 19.45 kHz | -2.23% | 0.706 | 0.0002 dB | 0.38% | 0.60% | 3.7% | 58.2 dB | 55.3 deg | 88 mV | 231 mV | 216 mV | 147 mV | 183 mV |
| ff_rc_high | 12 | 19.82 kHz | -2.44% | 0.700 | 0.0006 dB | 0.20% | 0.42% | 3.5% | 62.2 dB | 78.1 deg | 93 mV | 46 mV | 192 mV | 138 mV | 292 mV |

Every locked row is met at every crossing, and THD at 10 kHz stays within its 1% row at 0.62% at most (sf_cold). Because signoff/bhal.toml now holds the trim_f0_3sigma row, each crossing also ran 30 mismatch samples with their own trim search (the configuration's own seed). Every sample ended within 19.05 to 20.35 kHz. `make crossings` exits 1, because these rows and margins miss:

- f0_hold, the drift from the trim point, at five crossings: -1.93% at ff hot with low supply, -1.72% at sf_cold, -2.75% at fs_hot, -2.23% at ss_rc_low and -2.44% at ff_rc_high, against 1.5%. At the sign-off corners it reads -1.31 and -1.28%. The extra drift appears at 105 C with 1.62 V and with the passives against the process. The study of design note 26 names the OTA tails, whose current falls with the supply, and the pair's 1/gm among the hot items, but no study was run at these crossings. Attempts 8 to 10 of design note 29 read -2.22, -2.23 and -2.23% at ss_rc_low and -2.35, -2.45 and -2.44% at ff_rc_high. This stands as crossing_f0_hold in signoff/pending.
- trim_f0_3sigma at ss_rc_low, 18.76 to 20.72 kHz with the configuration's seed, while the same row at the same crossing read 19.04 to 20.43 kHz with seed 7 in `make mc-trim` (section 2). The spread of the drift under mismatch, 0.76% there, is the cause. It stands with crossing_f0_hold.
- The sink margin at ff_rc_high, 46.3 mV, and at fs_hot, 49.8 mV, with IN at 0.38 V. High resistors raise the replica's RSINK (design note 27), so VCTL and the OTA sinks' current rise and the load gates sit lower. The margin at ff_rc_high read 49.3 mV before design note 29. This stands as crossing_sink in signoff/pending.
- The stretch row thd_10k_low (0.5%) at ff cold, ff hot with low supply and sf_cold, which gates nothing.

The other tight points are these:

- The OTA margin at sf_cold, 54 mV, where the slow PMOS input pair needs the most Vsg and the tails have the least room.
- The servo phase margin at ss_rc_low, 55.3 degrees.

The first run of the four new corners, before design note 13, missed at fs_hot: THD 1.44%, the OTA margin -1.3 mV and the servo margin 10.8 mV. A second run, with the OTA mirrors changed, still missed the servo margin at fs_hot (10.6 mV) and the sink margin at ff_rc_high (48.2 mV). Design note 13 gives the cause and the fix of both. The trim law went from IREF (38 + code) / 45 to (31 + code) / 38 (design note 15) and then to (24 + code) / 31 (design note 26).
