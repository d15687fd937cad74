# bhal crossings beyond the sign-off corners

The sign-off corners are tt, ss_cold and ff_hot. The runs below cross the ranges of the specification further. They come from `make crossings` (signoff sim on the schematic netlists, 2026-12-25), which is not part of CI.

The first three crossings keep a sign-off corner's process, passives and trim code, and change the temperature or the supply named. The last four are the corners of benches/crossings.toml, which takes the benches and rows of the sign-off configuration and adds corners that it does not hold:

- sf_cold: sf process (slower PMOS, faster NMOS), 1.62 V, -40 C.
- fs_hot: fs process (faster PMOS, slower NMOS), 1.62 V, 105 C.
- ss_rc_low: ss process with low resistors and capacitors, 1.62 V, -40 C.
- ff_rc_high: ff process with high resistors and capacitors, 1.98 V, 105 C.

Each of these four searches its own trim code at its process and passives, 27 C and 1.8 V, as the sign-off corners do.

The table gives the main figures of each crossing. A margin is the least Vds - Vdsat of the block, with IN at 0.38 and 0.82 V.

| Crossing | Code | f0 | THD 5 kHz | Overshoot | Servo PM | OTA margin | Sink margin | Servo margin | Bias margin |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C (ss hot) | 12 | 19.48 kHz | 0.28% | 4.8% | 72.4 deg | 95 mV | 58 mV | 234 mV | 230 mV |
| ff, 1.98 V, -40 C (ff cold) | 3 | 20.36 kHz | 0.42% | 5.1% | 55.0 deg | 94 mV | 228 mV | 328 mV | 159 mV |
| ff, 1.62 V, 105 C (ff hot, low supply) | 3 | 19.42 kHz | 0.31% | 5.5% | 68.3 deg | 72 mV | 95 mV | 187 mV | 209 mV |
| sf_cold | 6 | 19.27 kHz | 0.47% | 4.8% | 54.3 deg | 55 mV | 228 mV | 71 mV | 153 mV |
| fs_hot | 9 | 19.35 kHz | 0.43% | 5.2% | 72.2 deg | 63 mV | 59 mV | 72 mV | 221 mV |
| ss_rc_low | 1 | 19.43 kHz | 0.44% | 5.0% | 50.6 deg | 96 mV | 231 mV | 223 mV | 164 mV |
| ff_rc_high | 15 | 19.45 kHz | 0.31% | 4.9% | 71.2 deg | 87 mV | 58 mV | 197 mV | 218 mV |

Every figure meets its row, and every margin meets the 50 mV rule. The replica margins are 122 mV or more. The f0 drift row, with each new corner's code held at -40 and 105 C, reads 19.27 to 20.49 kHz.

The tightest points are these:

- The OTA margin at sf_cold, 55 mV, where the slow PMOS input pair needs the most Vsg and the tails have the least room.
- The servo phase margin at ss_rc_low, 50.6 degrees, where low resistors and capacitors and slow transistors raise the servo's bandwidth against its mirror pole.
- The trim codes at the passives-against-transistors corners, 1 and 15, which are at the ends of the range. The trim range just covers these corners, and no step is left beyond them.

The first run of the four new corners missed at fs_hot: THD 1.44%, the OTA margin -1.3 mV and the servo margin 10.8 mV. A second run, with the OTA mirrors changed, still missed the servo margin at fs_hot (10.6 mV) and the sink margin at ff_rc_high (48.2 mV). Design note 13 gives the cause and the fix of both.
