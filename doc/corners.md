# bhal crossings beyond the sign-off corners

The sign-off corners are tt, ss_cold and ff_hot. The runs below cross the ranges of the specification further. They come from `make codes`, `make crossings` and `make mc-trim` on 2026-12-26, with the arrays of design note 31, and are not part of CI. The filter benches (f0, ac, thd, thd10k, step, servo, codes) ran on the whole filter extracted flat from its top cell. The headroom bench reads device operating points and ran on the schematic netlists (signoff/bhal_review.toml), which the capacitance-only extraction leaves unchanged at DC for the same code, but whose own trim search finds lower codes (section 4).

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

`make mc-trim` runs the f0 bench on 30 fixed-seed mismatch samples at ss_rc_low and at ff_rc_high (seed 7, samples 70001 to 70030). Each sample searches its own code at 27 C and 1.8 V and is then measured at its corner with that code held. The rows of benches/trim_coverage.toml hold a code within 1 to 14 and f0 within 19 to 21 kHz in every sample, and the mean less and plus three sigma of f0 within 19 to 21 kHz. The table gives the spread from the run of 2026-12-26 on the whole extracted filter.

| Corner | Codes found | Code sigma | f0 after trim | f0 mean | f0 sigma | Mean and three sigma | Drift, mean and sigma |
|---|---|---|---|---|---|---|---|
| ss_rc_low | 2 to 5 | 0.81 | 19.15 to 20.22 kHz | 19.68 kHz | 304 Hz | 18.77 to 20.59 kHz | -2.26%, 0.74% |
| ff_rc_high | 10 to 14 | 0.97 | 19.39 to 20.05 kHz | 19.67 kHz | 179 Hz | 19.13 to 20.21 kHz | -2.35%, 0.48% |

Every code lies within 1 to 14 and every f0 within 19 to 21 kHz. The three-sigma row trim_f0_3sigma_rc is met at ff_rc_high and missed at ss_rc_low (18.77 kHz), where it read 19.04 kHz with the core alone extracted (2026-12-25). Before design note 29 eight samples at ss_rc_low ended at 18.47 to 18.99 kHz. The lowest samples are these.

| Corner | Sample | Code | f0 | Drift |
|---|---|---|---|---|
| ss_rc_low | 70024 | 5 | 19.15 kHz | -3.54% |
| ss_rc_low | 70028 | 5 | 19.19 kHz | -3.51% |
| ff_rc_high | 70004 | 10 | 19.39 kHz | -2.73% |

The target exits non-zero through that row and because the configuration includes the f0_hold rows of signoff/bhal.toml, and the nominal part drifts -2.16% at ss_rc_low and -2.36% at ff_rc_high from its trim point (section 3, crossing_f0_hold in signoff/pending).

The review's draw at ss_cold, `signoff sim -j 4 benches/trim_coverage.toml f0 --corner ss_cold --samples 30 --seed 4242` (2026-12-25, core extracted, not repeated on the whole filter), found codes 9 to 12 with a sigma of 0.66, and every sample ended within 19.54 to 20.51 kHz, with the mean less and plus three sigma at 19.21 to 20.55 kHz. Before design note 29 the third review (doc/design_review.rst, section 6) read 18.88 to 19.82 kHz from the same command, with four samples under 19 kHz.

## 3. Crossings

The table gives the main figures of each crossing from `make crossings` on 2026-12-26, on the whole extracted filter. Drift is f0 at the crossing against f0 at 27 C and 1.8 V with the same code, process and passives. A margin is the least Vds - Vdsat of the block, with IN at 0.38 and 0.82 V, read on the schematic netlists with their estimated wire loads at the code that the schematic's own search finds, which is the drawn filter's code at every crossing but ss_rc_low (section 4). The margins come from the headroom runs of section 4 and from the same bench at the three crossings of the sign-off processes (`signoff sim signoff/bhal_review.toml headroom --corner ss_cold --at temp=105`, and likewise, 2026-12-26). The servo PM column comes from the servo bench, which breaks the servo's loop at VCTL (design note 38), at the same codes on the whole extracted filter (`signoff sim signoff/bhal.toml servo --corner ss_cold --at temp=105`, and likewise for the other two, and `signoff sim benches/crossings.toml servo --corner sf_cold,fs_hot,ss_rc_low,ff_rc_high`, 2026-12-27).

| Crossing | Code | f0 | Drift | Q | Peaking | THD 5 kHz | THD 10 kHz | Overshoot | 1 MHz | Servo PM | OTA | Sink | Servo | Bias | Replica |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C (ss hot) | 11 | 20.00 kHz | -1.41% | 0.695 | 0.0009 dB | 0.15% | 0.47% | 3.3% | 61.9 dB | 72.5 deg | 93 mV | 55 mV | 228 mV | 170 mV | 333 mV |
| ff, 1.98 V, -40 C (ff cold) | 4 | 20.18 kHz | +0.03% | 0.703 | 0.0004 dB | 0.37% | 0.58% | 3.6% | 58.6 dB | 50.5 deg | 88 mV | 227 mV | 328 mV | 139 mV | 416 mV |
| ff, 1.62 V, 105 C (ff hot, low supply) | 4 | 19.78 kHz | -1.96% | 0.718 | 0.0024 dB | 0.19% | 0.53% | 4.0% | 57.0 dB | 69.4 deg | 77 mV | 88 mV | 182 mV | 125 mV | 285 mV |
| sf_cold | 7 | 19.84 kHz | -1.75% | 0.694 | 0.0010 dB | 0.41% | 0.67% | 3.3% | 61.6 dB | 52.1 deg | 54 mV | 226 mV | 65 mV | 136 mV | 120 mV |
| fs_hot | 8 | 19.77 kHz | -2.81% | 0.706 | 0.0002 dB | 0.34% | 0.51% | 3.6% | 59.4 dB | 71.8 deg | 63 mV | 49.8 mV | 83 mV | 167 mV | 267 mV |
| ss_rc_low | 4 | 20.07 kHz | -2.16% | 0.703 | 0.0004 dB | 0.37% | 0.63% | 3.6% | 58.3 dB | 46.9 deg | 88 mV | 231 mV | 216 mV | 147 mV | 183 mV |
| ff_rc_high | 11 | 19.43 kHz | -2.36% | 0.695 | 0.0010 dB | 0.20% | 0.46% | 3.3% | 62.3 dB | 71.4 deg | 91 mV | 51 mV | 190 mV | 138 mV | 291 mV |

Every locked row is met at every crossing, and THD at 10 kHz stays within its 1% row at 0.67% at most (sf_cold). Each crossing also ran 30 mismatch samples with their own trim search (the configuration's own seed), because signoff/bhal.toml holds the trim_f0_3sigma row. `make crossings` exits 1, because these rows miss:

- f0_hold, the drift from the trim point, at five crossings: -1.96% at ff hot with low supply, -1.75% at sf_cold, -2.81% at fs_hot, -2.16% at ss_rc_low and -2.36% at ff_rc_high, against 1.5%. At the sign-off corners it reads -1.34 and -1.31%. The extra drift appears at 105 C with 1.62 V and with the passives against the process. The study of design note 26 names the OTA tails, whose current falls with their own Vsd, and the load match when hot.
- trim_f0_3sigma at ss_rc_low, 18.93 to 20.54 kHz, and at ff cold, 19.37 to 21.00 kHz, where the upper end lies 3 Hz over the limit. The spread of the drift under mismatch (0.82% sigma at ss_rc_low, 0.84% at ff cold) is the cause. Both stand with crossing_f0_hold.
- The stretch rows f3db (18.93 kHz at ff_rc_high) and thd_10k_low (0.5%, at ff cold, ff hot with low supply and three of the four processes), which gate nothing.

The sink margin at the drawn filter's codes reads 49.8 mV at fs_hot against the 50 mV rule of the design review, and 51.2 mV at ff_rc_high (section 4). It read 46.3 and 49.8 mV with the core alone extracted (2026-12-25). The miss of 0.2 mV stands in signoff/pending as crossing_sink_margin.

The other tight points are these:

- The OTA margin at sf_cold, 54 mV, where the slow PMOS input pair needs the most Vsg and the tails have the least room.
- The servo phase margin at ss_rc_low, 46.9 degrees against the 45 degree row, and at ff cold, 50.5 degrees. Their loops cross unity at 42.2 and 45.5 kHz, against 33.4 kHz at tt.

The first run of the four new corners, before design note 13, missed at fs_hot: THD 1.44%, the OTA margin -1.3 mV and the servo margin 10.8 mV. A second run, with the OTA mirrors changed, still missed the servo margin at fs_hot (10.6 mV) and the sink margin at ff_rc_high (48.2 mV). Design note 13 gives the cause and the fix of both. The trim law went from IREF (38 + code) / 45 to (31 + code) / 38 (design note 15) and then to (24 + code) / 31 (design note 26).

## 4. Codes of the design review's rows

The headroom bench and the other rows of signoff/bhal_review.toml read device operating points by instance name, so they run on the schematic netlists. The schematic's top carries the capacitor array's wiring as estimated wire loads (754 fF from N1 to VSS, 413 fF from OUT to VSS and 111 fF between them, the extracted figures of the whole filter), which the netlist for LVS leaves out. With them the schematic's own trim search finds the drawn filter's codes, 7, 11 and 4 at the sign-off corners and 7, 8 and 11 at sf_cold, fs_hot and ff_rc_high. At ss_rc_low it finds 3 against the drawn filter's 4 (`signoff sim signoff/bhal_review.toml headroom rload gm --corner tt,ss_cold,ff_hot`, `signoff sim benches/crossings_review.toml headroom --corner sf_cold,fs_hot,ss_rc_low,ff_rc_high`, 2026-12-26). Before the loads were added it found codes one or two steps lower (6, 9 and 2 at the sign-off corners, and 5, 6, 2 and 10 at the crossings), and those lower codes read the sink margin high (56.1 mV at ff_rc_high at code 10 against 51.2 mV at code 11 now).
