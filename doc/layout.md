# bhal layout

The whole filter is one drawn block, bhal, about 249 by 509 um (126712 um2). Its top cell is drawn by layout/bhal.tcl, a short Magic script that places the GDS of the three drawn leaf cells, draws the capacitor array and the prefilter from the kit's generators, and wires them on metal 4 and metal 5. Each leaf cell has its own short script that places the kit's device generators and draws its own wires. `make layout` builds the four GDS files and the LEF abstract build/layout/bhal.lef, then runs the drc, lvs and pex checks of each leaf's configuration and the drc, lvs, pex and lef checks of signoff/bhal_filter.toml. Every row of signoff/bhal.toml is simulated on the whole filter extracted flat from its top cell, apart from the model's rows (section 5).

![Layout of the whole filter](plots/bhal_layout.png)

The plot is drawn from build/layout/bhal.gds by scripts/layout_plot.py with KLayout's Python module (`make datasheet`), with the wells, diffusion, poly, local interconnect, metals 1 to 5 and the MIM layer shown.

## 1. Floorplan

The block is read from the bottom up. The table lists its regions.

| Region | Contents | Placement |
|---|---|---|
| Capacitor array | C1, C2 and the prefilter's CIN as unit MIM capacitors, with a ring of dummies | across the foot of the block, 220 by 168 um |
| Prefilter resistor | RIN, one straight 200 um strip of res_high_po_0p35 in its own substrate guard ring | up the array's left edge, with IN at its foot on the block's left edge |
| Bias | bhal_bias | over the array, right of the rails' risers |
| Channel | fifteen metal 5 lines for the bias and replica nets, the supplies, the references and the trim pins | over the bias |
| Cores and replica | XOTA1, bhal_replica, XOTA2 | the two cores mirrored about the replica, all three level at their feet |

The two cores are mirror images about the replica, with their ports on their inner edges. A gradient across the block reaches both cores alike, and the replica, which sets the load resistance that both cores' loads must match, sits at their mean. Each port shared by both cores (VBPC, VBP, VDD, VCTL, VBNC, VSS and INN) lies at the same height in both, so one metal 5 rail joins them across the replica. N1 runs on the rail level with INP, from the first core's output trunk to the second core's input, and OUT on the INN rail on to the second core's output trunk. Six metal 4 risers in the gap left of the replica carry the shared rails down to the channel. C1 and CIN leave the array by its left side and climb over the first core to N1 and to the first core's INP, and C2 leaves by the right side beyond the second core. The ports of bhal are labelled on metal 5 at the left edge, and OUT on metal 4 at the right edge.

The leaves use metal 1 to 3 only, apart from the replica's MIM capacitors and their metal 4 straps, so metal 4 runs north and south and metal 5 east and west over them with vias only where a net joins. The top script keeps a record of every metal 4 column and stops if two nets' columns come within 1.7 um.

## 2. Blocks and matching

The table gives each drawn cell with its script, size and the configuration that checks it alone. The areas are the bounding boxes that each configuration's run reports.

| Cell | Script | Size | Area | Configuration and its row |
|---|---|---|---|---|
| bhal | layout/bhal.tcl | 249 by 509 um | 126712 um2 | signoff/bhal_filter.toml, f0 on the whole extracted filter |
| bhal_ota | layout/bhal_ota.tcl | 66 by 145 um | 9490 um2 | signoff/bhal_ota.toml, f0 with both cores extracted |
| bhal_replica | layout/bhal_replica.tcl | 91 by 165 um | 15050 um2 | signoff/bhal_replica.toml, the servo's phase margin |
| bhal_bias | layout/bhal_bias.tcl | 114 by 106 um | 12134 um2 | signoff/bhal_bias.toml, f0 with the bias extracted |

The capacitor array and the prefilter take about 38000 um2 of the whole, the leaves 46160 um2 with both cores, and the rest is wiring and space.

### 2.1 OTA core

The core is symmetric about a vertical axis, with the signal flowing from the PMOS rows at the top down to the NMOS mirror. The table lists its rows from top to bottom.

| Row | Devices | Matching |
|---|---|---|
| PMOS mirror | P3, P2 and P1, P1C | P1 and P2 (20/20) are one two-finger device sharing its source diffusion, with the cascodes outside |
| Tails | T1A T2A over T2B T1B | two rows of two 10.85/19.6 fingers in common centroid, with a short dummy at both ends of each row and one well ring per row |
| Input pair | dummy, M1 half, M2, M1 half, dummy | M1 split into two halves, each in its own SP well on either side of M2's SN well |
| Loads | XL1 and XL2 | mirror images about the axis, each load's S-side devices in its own well over the shared X well |
| NMOS sinks and cascodes | NA and NB of each load, N4C N1C N2C N3C | sinks under their load gates, cascodes at the heads of the mirror drain trunks |
| NMOS mirror | N4A N1A, N2A N3A, N3B N2B, N1B N4B | four rows in common centroid, each a two-finger cell of 10/10 units on one source diffusion with a short dummy of the unit width at either end |

Each NMOS mirror device is two units, one in an upper and one in a lower row, placed so that N1 and N4, and N2 and N3, share their centroid on the axis. Every n-well has its own guard ring, tied to its own net (VDD, SP, SN or X), because the input pair and the loads have their bodies at their own sources. The node X joins the two load cells on metal 1 across the axis and has no capacitor (design note 21).

### 2.2 Replica

The nine load cells (XLR0 to XLR2 and the six dummy cells XLD) stand in a column of mirrored pairs, each cell drawn by the same procedure as the core's loads (loadCell in layout/draw.tcl), with the same generator calls, sizes and orientation, so that the replica's R is the R that the cores' loads carry. Each working cell has a mirror twin beside it and load cells above and below. The X well of a pair is split at its axis, because a replica cell's X is the next cell's S. The sinks NA and NB of all nine cells sit in one deep n-well, split by an n-well stripe into two p-wells tied to LSINK and LSINK2, because their bodies are on those nets in the schematic. The followers, MFA and the two compensation capacitors form a column on the right. TR and the three TA units are one row of the bias diode's 7.5/14 unit between short dummies, and the bleeders BR and BA one row of 2/16 units, so that TR's current and TA's track. The servo's input pair is M1 split in halves either side of M2 (ABBA) between dummies, in the tail's well.

### 2.3 Bias

Every mirror unit (2/16) and cascode (1/2) of the input mirror, the VBP array and the ISR sink array, with NPC and DVN, is one array of 4 rows by 33 columns of unit devices, each turned a quarter with its cascode on the drain side. Each row is the image of its partner row through the array's centre, so every group has its centroid on the centre column and every even group on the centre row as well. The groups of odd size (MI, NPC and the one-unit segments MO1 and RO1) meet on the centre column, up to 9.1 um off the centre row. The placement is meant to keep the 1, 2, 4 and 8 unit steps of both trim arrays monotonic under a linear gradient in either direction; no gradient was simulated. Every row has dummy units on VSS at both ends. The switches MS and RS form their own row above the array with end dummies, and the PMOS diodes PDA, PDB and PV share one well.

### 2.4 Capacitor array

C1 (27 units of 20 by 20 um), C2 (10 units and one of 16 by 16 um) and CIN (8 units) are unit MIM capacitors on a 22 by 21 um pitch over one metal 3 bottom plate on VSS. C1 and C2 fill five rows of eight about a common centre: every slot's image through the centre holds the same capacitor, so a linear gradient moves C1 and C2 alike and their ratio, which sets Q, holds. Both count odd, so the two slots either side of the centre hold one of each, and two inner corners are dummies. CIN fills the sixth row. A ring of dummy units, top plate tied to the bottom plate, surrounds them so that every unit has the same neighbours. Each working unit takes its via3 array over half its top plate and a via4 over the other half, because the kit allows no via on a MIM contact, and metal 5 lines over each row join C1's units to the left bus and C2's to the right bus.

## 3. Checks

The table gives the drawn checks of each configuration from its own run on 2026-12-26.

| Configuration | DRC (Magic full rules and the kit's KLayout deck) | LVS | Extraction | LEF | Verdict |
|---|---|---|---|---|---|
| signoff/bhal_filter.toml | pass, no violation | pass, 468 devices and 11 ports match | pass, 6526 fF and 0 resistors of wiring in build/signoff/bhal_filter/netlists/bhal.spice | pass, 0 pieces of metal under no PIN or OBS; 11 pins; 248.99 by 508.975 um | SIGNOFF PASS |
| signoff/bhal_ota.toml | pass, no violation | pass, 38 devices and 9 ports match | pass, 922.3 fF and 0 resistors of wiring in build/signoff/bhal_ota/netlists/bhal_ota.spice | not listed | SIGNOFF PASS |
| signoff/bhal_replica.toml | pass, no violation | pass, 96 devices and 8 ports match | pass, 1770 fF and 0 resistors of wiring in build/signoff/bhal_replica/netlists/bhal_replica.spice | not listed | SIGNOFF PASS |
| signoff/bhal_bias.toml | pass, no violation | pass, 249 devices and 12 ports match | pass, 1058 fF and 0 resistors of wiring in build/signoff/bhal_bias/netlists/bhal_bias.spice | not listed | SIGNOFF PASS |

Antenna and density rules were not run. The planted fault pair_drain_on_sn of signoff/bhal_ota.toml is caught by lvs, cin_row_on_n1 of signoff/bhal_filter.toml, which gives the array's CIN row to N1 in layout/bhal.tcl, is caught by lvs, and swapped_capacitors of signoff/bhal.toml, which swaps C1 and C2 in the drawn array and in the schematic alike, is caught by the overshoot row.

## 4. Extraction against the schematic

The table sets each row of the filter on three netlists. The schematic column is `signoff sim signoff/bhal.toml f0 ac thd thd10k step noise power servo startup ripple --schematic --corner tt,ss_cold,ff_hot --samples 0`, with every cell and the top from its schematic. The core column is `signoff sim benches/core_extracted.toml` with the same benches and corners, with both OTAs from the extracted core and the bias, the replica and the top from their schematics. The whole filter column is `signoff run signoff/bhal.toml`, with the filter extracted flat from its top cell. All three ran on 2026-12-26 on the same circuit. Each view searches its own trim code, and the codes at tt, ss_cold and ff_hot were 6, 9 and 2 on the schematic, 6, 9 and 3 with the core extracted and 7, 11 and 4 on the whole filter, so the f0 rows differ by whole trim steps as well as by the wiring. The servo rows are the servo bench's, which breaks the loop at VCTL (design note 38), from the same three commands with the bench alone on 2026-12-27 (`signoff sim signoff/bhal.toml servo --schematic`, `signoff sim benches/core_extracted.toml servo` and `signoff sim signoff/bhal.toml servo`, each at tt, ss_cold and ff_hot); their codes were 6, 9 and 2 on the schematic and 7, 11 and 4 with the core extracted and on the whole filter.

| Row | Corner | Schematic | Core extracted | Whole filter extracted | Shift, core | Shift, whole filter |
|---|---|---|---|---|---|---|
| f0 | tt | 20.40 kHz | 20.31 kHz | 19.97 kHz | -0.09 kHz | -0.44 kHz |
| f0 | ss_cold | 19.79 kHz | 19.71 kHz | 20.01 kHz | -0.08 kHz | +0.22 kHz |
| f0 | ff_hot | 19.65 kHz | 20.31 kHz | 19.91 kHz | +0.66 kHz | +0.26 kHz |
| THD, 400 mVpp at 5 kHz | tt | 0.23% | 0.23% | 0.24% | +0.00% | +0.01% |
| THD, 400 mVpp at 5 kHz | ss_cold | 0.35% | 0.36% | 0.36% | +0.00% | +0.00% |
| THD, 400 mVpp at 5 kHz | ff_hot | 0.19% | 0.19% | 0.20% | +0.00% | +0.01% |
| THD, 400 mVpp at 10 kHz | tt | 0.47% | 0.44% | 0.48% | -0.02% | +0.01% |
| THD, 400 mVpp at 10 kHz | ss_cold | 0.55% | 0.55% | 0.58% | +0.01% | +0.03% |
| THD, 400 mVpp at 10 kHz | ff_hot | 0.60% | 0.48% | 0.51% | -0.12% | -0.09% |
| Output noise, 10 Hz to 200 kHz | tt | 131.7 uV | 131.3 uV | 127.8 uV | -0.4 uV | -4.0 uV |
| Step overshoot | tt | 3.24% | 3.27% | 3.41% | +0.03% | +0.18% |
| Step overshoot | ss_cold | 2.86% | 2.88% | 3.02% | +0.02% | +0.16% |
| Step overshoot | ff_hot | 3.75% | 3.84% | 3.98% | +0.08% | +0.23% |
| Supply power | tt | 6.79 uW | 6.79 uW | 6.98 uW | +0.00 uW | +0.20 uW |
| Gain at 1 kHz | tt | -0.0036 dB | -0.0035 dB | -0.0034 dB | +0.0000 dB | +0.0002 dB |
| Attenuation at 1 MHz | tt | 59.0 dB | 59.8 dB | 60.3 dB | +0.8 dB | +1.3 dB |
| Attenuation at 1 MHz | ss_cold | 63.0 dB | 63.4 dB | 63.8 dB | +0.4 dB | +0.8 dB |
| Attenuation at 1 MHz | ff_hot | 55.5 dB | 56.5 dB | 57.0 dB | +1.0 dB | +1.6 dB |
| Servo phase margin | tt | 66.1 deg | 66.5 deg | 62.6 deg | +0.4 deg | -3.5 deg |
| Servo phase margin | ss_cold | 59.1 deg | 59.9 deg | 54.6 deg | +0.8 deg | -4.5 deg |
| Servo phase margin | ff_hot | 71.2 deg | 71.6 deg | 68.7 deg | +0.4 deg | -2.5 deg |
| Start-up settling | tt | 113.5 us | 114.7 us | 113.6 us | +1.2 us | +0.1 us |
| Start-up settling | ss_cold | 125.4 us | 126.5 us | 123.8 us | +1.1 us | -1.7 us |
| Start-up settling | ff_hot | 106.6 us | 104.1 us | 102.2 us | -2.5 us | -4.4 us |
| Peaking, 100 Hz to 20 kHz | tt | 0.0009 dB | 0.0008 dB | 0.0006 dB | +0.0000 dB | -0.0002 dB |
| Peaking, 100 Hz to 20 kHz | ss_cold | 0.0019 dB | 0.0019 dB | 0.0015 dB | +0.0000 dB | -0.0003 dB |
| Peaking, 100 Hz to 20 kHz | ff_hot | 0.0002 dB | 0.0005 dB | 0.0019 dB | +0.0003 dB | +0.0016 dB |
| OUT shift under 1 MHz ripple | tt | 0.00 mV | -0.05 mV | -0.05 mV | -0.05 mV | -0.05 mV |
| OUT shift under 1 MHz ripple | ss_cold | 0.01 mV | -0.03 mV | -0.02 mV | -0.03 mV | -0.03 mV |
| OUT shift under 1 MHz ripple | ff_hot | 0.00 mV | -0.09 mV | -0.09 mV | -0.09 mV | -0.08 mV |

The top-plate wiring of the capacitor array adds 754 fF from N1 to VSS, 413 fF from OUT to VSS and 111 fF between them, about 3% of C1 and 4% of C2 (design note 31). That lowers f0 by about one trim step against the core alone, which the trim restores, and the arrays are sized on the whole filter so that the codes at the three corners are those of the design with the core alone extracted. The extra capacitance on OUT raises the attenuation at 1 MHz by up to 1.6 dB. The trim codes that rise by one or two steps raise the supply current, by 0.2 uW at tt, and the whole filter's extracted wiring lowers the servo's phase margin by 2.5 to 4.5 degrees. The offset row's mismatch samples were not repeated on the schematic. On the whole filter the offset sigma of 30 samples reads 3.93 mV with the configuration's seed against 2.12 mV with the core extracted (2026-12-25), and 2.48 mV with seed 7 against 2.80 mV (`signoff sim signoff/bhal.toml offset --corner tt --samples 30 --seed 7`, 2026-12-26), because the flat netlist numbers its devices anew and so draws each sample afresh. With 100 samples (seed 101) both netlists read about 3.4 mV, 3.40 mV on the whole extracted filter and 3.34 mV with the core alone extracted, so the 30-sample figures scatter by about 13% of sigma about the same spread (design note 33).

## 5. Views simulated

Every bench of signoff/bhal.toml that places bhal simulates the whole filter extracted flat from its top cell, as the cells.spice of each run shows. The servo bench takes that netlist and only moves the drains of the servo's M2 and N2 from VCTL to a port of their own, to break the loop there (servo_cells.spice of each run, design note 38). Two kinds of bench do not.

- The model bench fits the model to bhal_ota, bhal_bias and bhal_replica, each extracted alone, and compares it with a filter that it builds from those cells and the top of spice/bhal.spice. It needs the OTA on its own with its inner nodes X, D1, D2 and P1 brought out, which the flat netlist cannot give. The top carries the array's top-plate wiring as estimated wire loads, which the model holds too, so that filter finds the whole extracted filter's codes, 7, 11 and 4. Row model_file_f0 holds the model file to the whole extracted filter at that filter's own code, within 0.07% (`signoff sim signoff/bhal.toml model_file --corner tt,ss_cold,ff_hot`, 2026-12-27, design note 37).
- The design review's rows in signoff/bhal_review.toml (headroom, load resistance, Gm and the offset split) read device operating points by instance name, which the extracted netlists do not keep, so they stay on the schematics (design note 16).

signoff/bhal_ota.toml, signoff/bhal_bias.toml and signoff/bhal_replica.toml each extract their own leaf and keep the other cells on their schematics, so that each row hangs on its own block.

## 6. Abstract

`make layout` writes build/layout/bhal.lef with Magic's `lef write -hide`, as CLASS BLOCK with the outline, each labelled port as a PIN and the rest of the metal as obstruction. The lef check of signoff/bhal_filter.toml judges it. The locked configuration signoff/bhal.toml is of kind models, which has no drawn checks, so the drawn checks of the whole filter and the abstract's check run in signoff/bhal_filter.toml. The abstract is not committed.
