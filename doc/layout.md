# bhal OTA core layout

The drawn core is one bhal_ota with its two bhal_load cells, about 66 by 161 um (10540 um2). Both filter instances use its extracted netlist. It is drawn by layout/bhal_ota.tcl, a short Magic script that places the kit's device generators and draws its own wires (`make layout`, which writes build/layout/bhal_ota.gds and then runs the drc, lvs and pex checks of `signoff run signoff/bhal_ota.toml`).

![Layout of bhal_ota](plots/bhal_ota_layout.png)

The plot is drawn from the built GDS by scripts/layout_plot.py with KLayout's Python module (`make datasheet`).

## 1. Floorplan

The core is symmetric about a vertical axis, with the signal flowing from the PMOS rows at the top down to the NMOS mirror. The table lists the rows from top to bottom.

| Row | Devices | Matching |
|---|---|---|
| PMOS mirror | P3, P2 and P1, P1C | P1 and P2 are one two-finger device sharing its source diffusion, with the cascodes outside |
| Tails | T1A T2A T2B T1B | one four-finger device in common centroid, T1A joined to T1B in metal |
| Input pair | dummy, M1 half, M2, M1 half, dummy | M1 split into two halves, each in its own SP well on either side of M2's SN well |
| Loads | XL1 and XL2 | mirror images about the axis, each load's S-side devices in its own well over the shared X well |
| NMOS sinks and cascodes | NA and NB of each load, N4C N1C N2C N3C | sinks under their load gates, cascodes at the heads of the mirror drain trunks |
| NMOS mirror | N4A N1A, N2A N3A, N3B N2B, N1B N4B | four rows in common centroid, each a two-finger cell of 14/14 units on one source diffusion with a short dummy of the unit width at either end |

Every n-well has its own guard ring, tied to its own net (VDD, SP, SN or X), because the input pair and the loads have their bodies at their own sources. The NMOS sinks and cascodes share one substrate ring and each mirror row has its own, so that every device lies within 15 um of a substrate tie, and an outer substrate ring surrounds the core. The node X joins the two load cells on metal 1 across the axis and has no capacitor. Every port is labelled on metal in the top cell.

## 2. Checks

The table gives the checks of the drawn core from `signoff run signoff/bhal_ota.toml` on 2026-12-25, which ended SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS, netgen against the schematic netlist | 38 devices and 9 ports match, dummies dropped |
| Extraction | capacitance only, build/extracted/bhal_ota.spice |
| f0 with both OTAs extracted | 20.26, 19.18 and 19.89 kHz at tt, ss_cold and ff_hot |
| Area | 10540 um2, reported only |
| Planted fault pair_drain_on_sn | caught by lvs |

C1 and C2 are still sized for the earlier core, so f0 and Q (0.745, 0.724 and 0.773 at the same corners) are not yet re-centred.

The planted fault moves the SN strap's first via over the input pair from M2's outer source contact to its first drain contact, which shorts D2 to SN and leaves that source open.

## 3. Extraction against the schematic

The table compares each row of the whole filter on the schematic netlists with the same row with both OTAs from the extracted core. The schematic figures come from `signoff sim signoff/bhal.toml f0 ac thd step noise offset power servo startup ripple --schematic --corner tt,ss_cold,ff_hot` and the extracted ones from `signoff run signoff/bhal.toml`, both on 2026-12-25. In both, the bias and the replica are their schematics. These runs were made on the earlier core, which still had CX and NMOS mirror units of 20/20, and have not been repeated on the present one.

| Row | Corner | Schematic | Extracted core | Shift |
|---|---|---|---|---|
| f0 | tt | 20.00 kHz | 19.93 kHz | -0.07 kHz |
| f0 | ss_cold | 19.57 kHz | 19.51 kHz | -0.06 kHz |
| f0 | ff_hot | 19.54 kHz | 19.47 kHz | -0.08 kHz |
| THD, 400 mVpp at 5 kHz | tt | 0.32% | 0.34% | +0.02% |
| THD, 400 mVpp at 5 kHz | ss_cold | 0.42% | 0.43% | +0.01% |
| THD, 400 mVpp at 5 kHz | ff_hot | 0.31% | 0.33% | +0.02% |
| Output noise, 10 Hz to 200 kHz | tt | 125.9 uV | 125.6 uV | -0.3 uV |
| Step overshoot | tt | 3.60% | 3.62% | +0.02% |
| Step overshoot | ss_cold | 3.29% | 3.30% | +0.01% |
| Step overshoot | ff_hot | 4.07% | 4.11% | +0.04% |
| Output offset, sigma of 30 samples | tt | 2.97 mV | 3.07 mV | +0.09 mV |
| Supply power | tt | 6.53 uW | 6.53 uW | 0.00 uW |
| Gain at 1 kHz | tt | -0.0029 dB | -0.0029 dB | 0.0000 dB |
| Attenuation at 1 MHz | tt | 61.6 dB | 63.5 dB | +1.9 dB |
| Attenuation at 1 MHz | ss_cold | 65.9 dB | 67.7 dB | +1.8 dB |
| Attenuation at 1 MHz | ff_hot | 58.1 dB | 60.3 dB | +2.2 dB |
| Servo phase margin | tt | 64.2 deg | 64.6 deg | +0.4 deg |
| Servo phase margin | ss_cold | 56.6 deg | 57.0 deg | +0.4 deg |
| Servo phase margin | ff_hot | 68.4 deg | 68.8 deg | +0.4 deg |
| Start-up settling | tt | 91.6 us | 92.3 us | +0.7 us |
| Start-up settling | ss_cold | 97.4 us | 98.0 us | +0.7 us |
| Start-up settling | ff_hot | 85.3 us | 85.9 us | +0.6 us |
| Peaking, 100 Hz to 20 kHz | tt | 0.0002 dB | 0.0002 dB | 0.0000 dB |
| Peaking, 100 Hz to 20 kHz | ss_cold | 0.0009 dB | 0.0009 dB | 0.0000 dB |
| Peaking, 100 Hz to 20 kHz | ff_hot | 0.0019 dB | 0.0020 dB | +0.0001 dB |
| OUT shift under 1 MHz ripple | tt | -2.13 mV | -2.25 mV | -0.12 mV |
| OUT shift under 1 MHz ripple | ss_cold | -1.60 mV | -1.67 mV | -0.07 mV |
| OUT shift under 1 MHz ripple | ff_hot | -2.66 mV | -2.84 mV | -0.18 mV |

The extracted wiring adds capacitance at the OTA's inner nodes, which lowers f0 by about 0.35% and leaves Q within 0.001. The offset samples differ because the extracted netlist holds one device for each finger, each with its own mismatch draw. The design review's rows that read device operating points (headroom, load resistance, Gm and the offset split) stay on the schematic, because the extracted netlist keeps no device names (design note 16).
