# bhal OTA core layout

The drawn core is one bhal_ota with its two bhal_load cells, about 66 by 145 um (9490 um2). Both filter instances use its extracted netlist. It is drawn by layout/bhal_ota.tcl, a short Magic script that places the kit's device generators and draws its own wires (`make layout`, which writes build/layout/bhal_ota.gds and then runs the drc, lvs and pex checks of `signoff run signoff/bhal_ota.toml`).

![Layout of bhal_ota](plots/bhal_ota_layout.png)

The plot is drawn from the built GDS by scripts/layout_plot.py with KLayout's Python module (`make datasheet`).

## 1. Floorplan

The core is symmetric about a vertical axis, with the signal flowing from the PMOS rows at the top down to the NMOS mirror. The table lists the rows from top to bottom.

| Row | Devices | Matching |
|---|---|---|
| PMOS mirror | P3, P2 and P1, P1C | P1 and P2 (20/20) are one two-finger device sharing its source diffusion, with the cascodes outside |
| Tails | T1A T2A over T2B T1B | two rows of two 10.85/19.6 fingers in common centroid, with a short dummy at both ends of each row and one well ring per row |
| Input pair | dummy, M1 half, M2, M1 half, dummy | M1 split into two halves, each in its own SP well on either side of M2's SN well |
| Loads | XL1 and XL2 | mirror images about the axis, each load's S-side devices in its own well over the shared X well |
| NMOS sinks and cascodes | NA and NB of each load, N4C N1C N2C N3C | sinks under their load gates, cascodes at the heads of the mirror drain trunks |
| NMOS mirror | N4A N1A, N2A N3A, N3B N2B, N1B N4B | four rows in common centroid, each a two-finger cell of 10/10 units on one source diffusion with a short dummy of the unit width at either end |

Each NMOS mirror device is two units, one in an upper and one in a lower row, placed so that N1 and N4, and N2 and N3, share their centroid on the axis. A linear gradient in either direction then moves both devices of a pair alike. Every n-well has its own guard ring, tied to its own net (VDD, SP, SN or X), because the input pair and the loads have their bodies at their own sources. The NMOS sinks and cascodes share one substrate ring and each mirror row has its own, so that every device lies within 15 um of a substrate tie, and an outer substrate ring surrounds the core. The node X joins the two load cells on metal 1 across the axis and has no capacitor (design note 21). Every port is labelled on metal in the top cell.

## 2. Checks

The table gives the checks of the drawn core from `signoff run signoff/bhal_ota.toml` on 2026-12-25, which ended SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS, netgen against the schematic netlist | 38 devices and 9 ports match, dummies dropped |
| Extraction | capacitance only, the netlist that the run simulates is left in build/signoff/bhal_ota/netlists/bhal_ota.spice |
| f0 with both OTAs extracted | 19.94, 19.92 and 19.97 kHz at tt, ss_cold and ff_hot |
| Area | 9490 um2, reported only |
| Planted fault pair_drain_on_sn | caught by lvs |

The planted fault moves the SN strap's first via over the input pair from M2's outer source contact to its first drain contact, which shorts D2 to SN and leaves that source open.

## 3. Extraction against the schematic

The table compares each row of the whole filter on the schematic netlists with the same row with both OTAs from the extracted core. The schematic figures come from `signoff sim signoff/bhal.toml f0 ac thd thd10k step noise power servo startup ripple --schematic --corner tt,ss_cold,ff_hot --samples 0` and the extracted ones from `signoff run signoff/bhal.toml`, both on 2026-12-25 with the replica of design note 29. In both, the bias and the replica are their schematics. The offset row's mismatch samples were not repeated on the schematic, and its extracted figure is in the README.

| Row | Corner | Schematic | Extracted core | Shift |
|---|---|---|---|---|
| f0 | tt | 20.02 kHz | 19.94 kHz | -0.08 kHz |
| f0 | ss_cold | 20.00 kHz | 19.92 kHz | -0.08 kHz |
| f0 | ff_hot | 20.07 kHz | 19.97 kHz | -0.09 kHz |
| THD, 400 mVpp at 5 kHz | tt | 0.23% | 0.24% | +0.00% |
| THD, 400 mVpp at 5 kHz | ss_cold | 0.35% | 0.35% | +0.00% |
| THD, 400 mVpp at 5 kHz | ff_hot | 0.19% | 0.19% | +0.00% |
| THD, 400 mVpp at 10 kHz | tt | 0.47% | 0.45% | -0.02% |
| THD, 400 mVpp at 10 kHz | ss_cold | 0.55% | 0.55% | +0.00% |
| THD, 400 mVpp at 10 kHz | ff_hot | 0.53% | 0.48% | -0.06% |
| Output noise, 10 Hz to 200 kHz | tt | 127.9 uV | 127.5 uV | -0.4 uV |
| Step overshoot | tt | 3.51% | 3.54% | +0.03% |
| Step overshoot | ss_cold | 3.14% | 3.16% | +0.02% |
| Step overshoot | ff_hot | 4.05% | 4.11% | +0.06% |
| Supply power | tt | 6.98 uW | 6.98 uW | +0.00 uW |
| Gain at 1 kHz | tt | -0.0031 dB | -0.0031 dB | +0.0000 dB |
| Attenuation at 1 MHz | tt | 59.5 dB | 60.2 dB | +0.7 dB |
| Attenuation at 1 MHz | ss_cold | 63.4 dB | 63.7 dB | +0.4 dB |
| Attenuation at 1 MHz | ff_hot | 55.7 dB | 56.8 dB | +1.1 dB |
| Servo phase margin | tt | 69.4 deg | 69.7 deg | +0.2 deg |
| Servo phase margin | ss_cold | 62.7 deg | 62.9 deg | +0.2 deg |
| Servo phase margin | ff_hot | 75.7 deg | 75.9 deg | +0.2 deg |
| Start-up settling | tt | 113.2 us | 114.3 us | +1.1 us |
| Start-up settling | ss_cold | 122.0 us | 123.0 us | +1.0 us |
| Start-up settling | ff_hot | 102.8 us | 103.7 us | +0.9 us |
| Peaking, 100 Hz to 20 kHz | tt | 0.0004 dB | 0.0003 dB | 0.0000 dB |
| Peaking, 100 Hz to 20 kHz | ss_cold | 0.0012 dB | 0.0012 dB | 0.0000 dB |
| Peaking, 100 Hz to 20 kHz | ff_hot | 0.0043 dB | 0.0048 dB | +0.0005 dB |
| OUT shift under 1 MHz ripple | tt | 0.00 mV | -0.05 mV | -0.05 mV |
| OUT shift under 1 MHz ripple | ss_cold | 0.01 mV | -0.02 mV | -0.03 mV |
| OUT shift under 1 MHz ripple | ff_hot | 0.00 mV | -0.09 mV | -0.09 mV |

The extracted wiring adds capacitance at the OTA's inner nodes, which lowers f0 by about 0.4% and leaves Q within 0.001. The 1 MHz attenuation rises by up to 1.1 dB. The design review's rows that read device operating points (headroom, load resistance, Gm and the offset split) stay on the schematic, because the extracted netlist keeps no device names (design note 16).
