# bhal crossings beyond the sign-off corners

The sign-off corners are tt, ss_cold and ff_hot. The runs below cross the ranges of the specification further, with `make crossings` (signoff sim on the schematic netlists, 2026-12-25). Each crossing keeps its corner's process, passives and trim code, and changes the temperature or the supply named.

The table gives the main figures of each crossing.

| Crossing | Code | f0 | THD 5 kHz | Overshoot | Servo PM | Least OTA margin | Least sink margin | Least bias margin |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C (ss hot) | 12 | 19.69 kHz | 0.28% | 5.1% | 75.5 deg | 105 mV | 51 mV | 230 mV |
| ff, 1.98 V, -40 C (ff cold) | 2 | 20.10 kHz | 0.43% | 5.5% | 59.6 deg | 81 mV | 228 mV | 159 mV |
| ff, 1.62 V, 105 C (ff hot, low supply) | 2 | 19.19 kHz | 0.37% | 5.9% | 72.0 deg | 98 mV | 93 mV | 209 mV |

Every figure meets its row, and every margin meets the 50 mV rule. The ss hot crossing holds the load-gate sinks with the least room, 51 mV at IN = 0.38 V.

The sf cold and fs hot crossings and the runs of passives against transistors were not run, because the configuration defines no such corners. They are listed in signoff/pending.
