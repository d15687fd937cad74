# bhal crossings beyond the sign-off corners

The sign-off corners are tt, ss_cold and ff_hot. The runs below cross the ranges of the specification further. They come from `make codes` and `make crossings` on 2026-12-25, which are not part of CI. The filter benches (f0, ac, thd, step, servo) ran with both OTAs from the extracted core and the bias and replica from their schematics. The headroom bench reads device operating points and ran on the schematic netlists (signoff/bhal_review.toml), which the capacitance-only extraction leaves unchanged at DC.

The first three crossings keep a sign-off corner's process, passives and trim code, and change the temperature or the supply named. The last four are the corners of benches/crossing_corners.toml, which the sign-off configuration does not hold:

- sf_cold: sf process (slower PMOS, faster NMOS), 1.62 V, -40 C.
- fs_hot: fs process (faster PMOS, slower NMOS), 1.62 V, 105 C.
- ss_rc_low: ss process with low resistors and capacitors, 1.62 V, -40 C.
- ff_rc_high: ff process with high resistors and capacitors, 1.98 V, 105 C.

Each of these four searches its own trim code at its process and passives, 27 C and 1.8 V, as the sign-off corners do.

## 1. Trim range

The trim sets I_T = IREF (31 + code) / 38 with four binary-weighted bits on pins, so codes 0 to 15 span I_T from 0.82 to 1.21 times IREF. At tt one step moves f0 by 503 Hz (2.5%) at code 7, and the codes span 16.33 to 23.89 kHz. The table gives, for each process and passives set, the code that the search finds at 27 C and 1.8 V and f0 at that code, from `make codes` with the core extracted.

| Corner | Code found | f0 at the code | f0 at code 0 | f0 at code 15 |
|---|---|---|---|---|
| tt | 7 | 19.90 kHz | 16.33 kHz | 23.89 kHz |
| ss_cold | 11 | 19.97 kHz | 14.86 kHz | 21.79 kHz |
| ff_hot | 3 | 19.80 kHz | 18.10 kHz | 26.44 kHz |
| sf_cold | 6 | 19.83 kHz | 16.66 kHz | 24.49 kHz |
| fs_hot | 8 | 19.87 kHz | 15.95 kHz | 23.22 kHz |
| ss_rc_low | 2 | 20.27 kHz | 19.07 kHz | 27.96 kHz |
| ff_rc_high | 14 | 20.18 kHz | 14.11 kHz | 20.61 kHz |

Every code found lies within 1 to 14. The two passives crossings sit about 0.95 of a step inside the points where the search would move to code 0 or 15, which is the margin left for mismatch and the reference current's tolerance. Mismatch alone moves the code found by 1.4 codes (sigma) at tt, over the 30 samples of `make mc SEED=7` (codes 5 to 10). At the two passives crossings a part whose mismatch takes it more than 2 codes further out (about 8% of parts, from that sigma) needs a code beyond the range, and its f0 at 27 C then lies more than half a step from 20 kHz. No mismatch run was made at the crossings. On the schematic netlists the same two crossings find codes 1 and 13, because the extracted wiring lowers f0 by about 0.35%.

## 2. Crossings

The table gives the main figures of each crossing. A margin is the least Vds - Vdsat of the block, with IN at 0.38 and 0.82 V.

| Crossing | Code | f0 | Q | Peaking | THD 5 kHz | Overshoot | Servo PM | OTA margin | Sink margin | Servo margin | Bias margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C (ss hot) | 11 | 19.48 kHz | 0.704 | 0.0003 dB | 0.31% | 3.5% | 72.7 deg | 98 mV | 58 mV | 233 mV | 220 mV |
| ff, 1.98 V, -40 C (ff cold) | 3 | 20.07 kHz | 0.706 | 0.0001 dB | 0.44% | 3.8% | 55.3 deg | 92 mV | 230 mV | 327 mV | 151 mV |
| ff, 1.62 V, 105 C (ff hot, low supply) | 3 | 19.16 kHz | 0.717 | 0.0020 dB | 0.34% | 4.1% | 68.6 deg | 73 mV | 97 mV | 187 mV | 199 mV |
| sf_cold | 6 | 19.27 kHz | 0.700 | 0.0005 dB | 0.48% | 3.5% | 54.7 deg | 55 mV | 228 mV | 71 mV | 146 mV |
| fs_hot | 8 | 19.12 kHz | 0.709 | 0.0000 dB | 0.45% | 3.8% | 72.5 deg | 63 mV | 61 mV | 72 mV | 211 mV |
| ss_rc_low | 2 | 19.55 kHz | 0.706 | 0.0001 dB | 0.44% | 3.7% | 51.0 deg | 94 mV | 232 mV | 225 mV | 156 mV |
| ff_rc_high | 14 | 19.63 kHz | 0.703 | 0.0004 dB | 0.32% | 3.6% | 71.5 deg | 89 mV | 60 mV | 197 mV | 208 mV |

Every figure meets its row, and every margin meets the 50 mV rule. The replica margins are 122 mV or more. The f0 drift row, with each new corner's code held at -40 and 105 C, reads 19.12 to 20.71 kHz, and Q stays within 0.695 to 0.719.

The tightest points are these:

- The OTA margin at sf_cold, 55 mV, where the slow PMOS input pair needs the most Vsg and the tails have the least room.
- The servo phase margin at ss_rc_low, 51.0 degrees, where low resistors and capacitors and slow transistors raise the servo's bandwidth against its mirror pole.
- The sink margin at the ss hot crossing, 58 mV, where the load gates sit lowest.

The first run of the four new corners, before design note 13, missed at fs_hot: THD 1.44%, the OTA margin -1.3 mV and the servo margin 10.8 mV. A second run, with the OTA mirrors changed, still missed the servo margin at fs_hot (10.6 mV) and the sink margin at ff_rc_high (48.2 mV). Design note 13 gives the cause and the fix of both. With the earlier trim of I_T = IREF (38 + code) / 45 the passives crossings found codes 1 and 15 (design note 15).
