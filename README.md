# bhal

bhal is a microwatt second-order gm-C lowpass on SKY130 with its natural frequency at 20 kHz. It cleans switching ripple from a current-sense or telemetry signal ahead of a slow ADC and runs from 1.62 to 1.98 V over -40 to 105 C. It carries the source-degenerated OTA biquad of Peterson and Geiger (1984) to a 1.8 V process: each OTA's input pair has an inverted-parallel pair of triode MOS loads in its source leads, which cancels the even-order terms, lowers Gm and widens the differential range.

The IP is delivered as bhal_locked (spice/bhal_locked.spice), which locks f0 to a 1 MHz bench clock. A master transconductor on the filter's own bias lines integrates a known voltage onto a capacitor C_M for eight clock periods, with its plates exchanged and its inputs swapped halfway so that its offset cancels, and an auto-zeroed comparator tells whether Gm lies above or below C_M f_CLK / M. A controller in SystemVerilog (rtl/bhal_lock.sv) searches an 8-bit bias code and then tracks it. The coarse four bits drive the filter's trim pins and the fine four bits drive bhal_tune, which feeds the filter's IREF pin with IREF (1 + F / 256). With LOCK low the part is the trimmed filter of the first release, with its code on TRIM3 to TRIM0. The filter bhal is drawn whole. The lock's blocks are schematics, and the lock is a first cut: it holds f0 at tt, but its master's measurement carries a dynamic error that moves with the corner (section 1.1).

```
 CLK  RSTN  LOCK  TRIM[3:0]                                  LOCKED
  |     |     |      |                                          ^
 +v-----v-----v------v------------------------------------------+---+
 | bhal_lock (SystemVerilog, d_cosim in the benches)                 |
 +--+------------------+-----------------------------+--------^-----+
    | CODE[7:4]        | CODE[3:0] (F)               | phases | COMP
    v                  v                             v        |
 +--+----------+    +--+--------+            +-------+--------+----+
 | bhal        |<---| bhal_tune |<--- IREF   | bhal_master          |
 | TRIM3..0    |IREF| x(1+F/256)|    (pin)   | bhal_ota, C_M 5.3 pF |
 | (drawn)     |    +-----------+            | hold, exchange and   |
 |             |---- VBP VBPC VBNC VCTL ---->| swap switches,       |
 +-------------+                             | clocked comparator   |
                                             +----------------------+
```

Inside bhal the bias block sets the OTAs' tail current from IREF and the trim code, and the replica servo holds Gm = I_T / dV.

```
            VREF  VCM                     IREF  TRIM[3:0]
              |    |                        |      |
        +-----v----v------+           +-----v------v-----+
        |  bhal_replica   |<--VBP-----|    bhal_bias     |
        | 3 loads + servo |<--ISR-----| cascode mirror,  |
        +-------+---------+           | 4-bit trim       |
                | VCTL                +--+------+--------+
                |                        | VBP, VBPC, VBNC
     +----------+----------+-------------+------+
     |                     |                    |
IN --R--+-->[+ bhal_ota 1 ]---+-- N1 --+-->[+ bhal_ota 2 ]---+-- OUT
     200k|  +-->[-        ]   |        +-->[-            ]   |
       6.5p |                C1                            C2
            +-------------------------------------------------+ (OUT to both - inputs)
```

C1 is 27 MIM units of 20 by 20 um and C2 is 10 such units and one of 16 by 16 um, about 23 pF and 10.2 pF at their nodes with the array's wiring.

## 1. Results

### 1.1 Locked filter

The lock's rows come from `signoff run signoff/bhal.toml` on 2026-12-26, the run of CI's clean clone (section 4), which ended SIGNOFF OPEN. The lock bench runs the whole filter extracted flat from its top cell, with the master and bhal_tune from their schematics and the controller in Icarus through d_cosim, for 1.1 ms with RSTN rising at 10 us and a 1 MHz clock fed through 1 kOhm with 2 ns edges. Lock time is read where LOCKED rises. Where LOCKED then stays up for at least 0.5 ms, wander, the held code, the spur and the power are read from its rise to the end of the run, and otherwise the last 0.5 ms gives all but wander. Wander is the peak to peak of one OTA tail's current averaged over each clock period, and f0 is read by an AC run at the held code. The balance bench searches each of 30 mismatch samples' code quasi-statically on the same netlists, and the logic rows come from the controller's own testbenches in Icarus.

The table gives each row with its limit and the figure at each corner. A dash marks a figure that the run did not produce, and the last column says whether the row is met.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| f0 after lock | 19 to 21 kHz | 20.12 kHz | 19.24 kHz | 22.69 kHz | extracted filter, schematic lock | open, in signoff/pending |
| Lock time from RSTN rising | 2000 us max | 622 us | 570 us | 596 us | extracted filter, schematic lock | met |
| Wander of an OTA tail after LOCKED, peak to peak of its period means | 1% max | - | 0.74% | - | extracted filter, schematic lock | open, in signoff/pending |
| f0 at the master's DC balance, 30 samples, mean less and plus three sigma | 19 to 21 kHz, tt | 13.85 kHz at mean less three sigma |  |  | extracted filter, schematic lock | open, in signoff/pending |
| Spurs at OUT with IN at VCM, rms (project row) | 50 uV max | 40.7 uV | 35.7 uV | 128.7 uV | extracted filter, schematic lock | open, in signoff/pending |
| Supply power in lock, 1.9 uW of it the logic's estimate (project row) | 18 uW max, tt | 11.62 uW |  |  | extracted filter, schematic lock | met |
| f0 with LOCK low against the filter alone at code 7 (project row) | -1 to 1%, tt | +0.35% |  |  | extracted filter, schematic lock | met |
| CODE other than {TRIM, 0000} after LOCK falls with CLK stopped (project row) | 0, tt | 0 |  |  | extracted filter, schematic lock | met |
| bhal_tune gain error at F = 0 (project row) | -1 to 1% | -0.05% | -0.06% | -0.21% | bhal_tune schematic | met |
| bhal_tune span, F = 15 over F = 0 (project row) | 4.2% min | 5.88% | 5.68% | 6.19% | bhal_tune schematic | met |
| bhal_tune largest fine step (project row) | 0.5% max | 0.393% | 0.380% | 0.414% | bhal_tune schematic | met |
| Room for the IREF source below VDD (project row) | 300 mV min | 927 mV | 585 mV | 1281 mV | bhal_tune schematic | met |
| Controller testbench and reset test, failures | 0 | 0 |  |  | logic | met |
| Reset test, unknown outputs | 0 | 0 |  |  | logic | met |

The lock is a first cut. C_M was sized for balance at code 7 on the master's clocked measurement at tt, so f0 after lock at tt lies where the trim puts it, by that sizing, and the other corners read -4.4% (ss_cold) and +12.8% (ff_hot) from it. The master's output current reverses slowly at the plate exchange, and the share of Gm T_I / C_M that the measurement reaches (0.75 at tt) moves with the corner, so f0 after lock moves too (design note 34). The balance bench, which weighs the master's DC current as the architecture asks, leaves that dynamic error out and finds every sample near code 0. Tracking dithers over up to four fine codes, wider than the three that LOCKED needs (design note 35). A tracking rule that moves the code only on two agreeing decisions did not narrow the dither in its one transistor-level run and was taken out, and the moves of bhal_tune that switch several bits lift the tail current for 20 to 30 us (design note 36). Every row not met stands in signoff/pending with its reason, and the next attempt, a park phase that lets the master's current settle before each half, is described in design note 34.

When the search drives the code to 0x00 or 0xFF, the code holds at that limit and LOCKED stays low, which the logic bench shows at both ends. With LOCK low, CODE is {TRIM, 0000} at once, without a clock edge, so a stopped clock never leaves the filter at a half-searched code.

### 1.2 Filter

The filter is drawn whole (doc/layout.md), and every figure below is simulated on the whole filter extracted flat from its top cell (capacitance only), from the first release's `signoff run signoff/bhal.toml` on 2026-12-26, which ended SIGNOFF PASS, unless the table says otherwise. The run of section 1.1 repeats these rows on the same netlists, and doc/datasheet.md gives its figures. The model figures come from the model file bhal/coefficients.json, which `make check` fitted in CI's run of 2026-12-27 (section 4) at each corner from runs of the OTA, the bias and the replica, each extracted alone, and of a filter built from them and the schematic's top with the capacitor array's estimated wire loads (doc/layout.md, section 5). The trim code is searched once per process at 27 C and 1.8 V and then held.

The table gives each row of the specification with its limit and the figure at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| f0 (natural frequency) | 19 to 21 kHz | 19.97 kHz | 20.01 kHz | 19.91 kHz | extracted filter |
| -3 dB frequency, f3db_hz of the f0 bench (stretch) | 19 to 21 kHz | 19.58 kHz | 19.24 kHz | 20.00 kHz | extracted filter |
| THD, 400 mVpp at 5 kHz | 1% max | 0.24% | 0.36% | 0.20% | extracted filter |
| Output noise, 10 Hz to 200 kHz | 150 uVrms max, tt | 127.8 uV | | | extracted filter |
| Step overshoot, 0.4 to 0.8 V | 10% max | 3.4% | 3.0% | 4.0% | extracted filter |
| Output offset sigma, 30 samples | 6 mV max, tt | 3.93 mV | | | extracted filter |
| Supply power at 1.8 V, bhal alone | 18 uW max, tt | 7.0 uW | | | extracted filter |
| Passband gain at 1 kHz | -0.5 to 0.5 dB, tt | -0.003 dB | | | extracted filter |
| Attenuation at 1 MHz | 50 dB min | 60.3 dB | 63.8 dB | 57.0 dB | extracted filter |
| Servo phase margin, loop broken at VCTL, `signoff sim signoff/bhal.toml servo`, 2026-12-27 | 45 deg min | 62.6 deg | 54.6 deg | 68.7 deg | extracted filter |
| Start-up settling | 1000 us max | 114 us | 124 us | 102 us | extracted filter |
| f0 of the whole drawn filter, `signoff run signoff/bhal_filter.toml` | 19 to 21 kHz | 19.97 kHz | 20.01 kHz | 19.91 kHz | extracted filter |
| f0 with both cores extracted, `signoff run signoff/bhal_ota.toml` | 19 to 21 kHz | 20.31 kHz | 19.71 kHz | 20.31 kHz | extracted core |
| OTA area | reported | 9490 um2 | | | layout |
| Model f0 against transistors | 3% max | 0.013% | 0.015% | 0.016% | model |
| THD, 400 mVpp at 10 kHz (stretch) | 1% max | 0.41% | 0.49% | 0.44% | model |
| Dynamic range, 1 kHz at 1% THD over the noise (stretch) | 62 dB min | 69.0 dB | 70.0 dB | 66.1 dB | model |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives low). The trim codes found were 7, 11 and 4. The model bench's filter finds the same codes, and the model's f0 there is 19.98, 20.02 and 19.91 kHz with Q 0.700, 0.686 and 0.718. The -3 dB frequency lies under f0 wherever Q is under 0.707, and the prefilter's pole near 120 kHz lowers it a little more, so a user who reads the corner as the -3 dB point finds 19.24 kHz at ss_cold. The trim aims at 20.13 kHz, which centres f0 over the temperature range at tt (design note 30). doc/layout.md sets each row on the schematic beside the extracted core and the whole extracted filter. The power row is bhal's alone. bhal_locked keeps the master's OTA and bhal_tune biased with LOCK low too, so it draws more, and no bench reads its power with LOCK low. In lock its analog part drew 9.72 uW of the 11.62 uW of section 1.1 (power_analog_uw of the lock bench, `signoff run signoff/bhal.toml`, tt, 2026-12-27, extracted filter with the lock's blocks from their schematics).

The project's own rows follow. They run on the whole extracted filter in signoff/bhal.toml, and the model rows come from the model file above. The model file's f0 row reads the committed model file at the code that the whole extracted filter's own trim search holds, in `signoff run signoff/bhal.toml` of the same CI run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| THD, 400 mVpp at 10 kHz | 1% max | 0.48% | 0.58% | 0.51% | extracted filter |
| THD, 400 mVpp at 10 kHz (stretch) | 0.5% max | 0.48% | 0.58% | 0.51% | extracted filter |
| Model THD at 10 kHz against transistors | 20% max | -8.6% | -10.9% | -6.5% | model |
| Model file's f0 at the whole extracted filter's code against that filter | -3 to 3% | +0.06% | +0.07% | +0.04% | model, extracted filter |
| Dynamic range within the rated IN range (stretch) | 62 dB min | 61.7 dB | 63.2 dB | 60.4 dB | model |
| Peaking, 100 Hz to 20 kHz over the 1 kHz gain | 0.01 dB max | 0.0006 dB | 0.0015 dB | 0.0019 dB | extracted filter |
| f0 at -40 and 105 C, tt, 27 C code held | 19 to 21 kHz | 19.83 and 19.69 kHz | | | extracted filter |
| f0 held, drift from the trim point with the code held | 1.5% max | 0 | -1.34% | -1.31% | extracted filter |
| f0 held at -40 and 105 C, tt | 1.5% max | -0.69 and -1.38% | | | extracted filter |
| f0 after each sample's own trim, mean less and plus three sigma, 30 samples | 19 to 21 kHz | | 19.24 to 20.65 kHz | 19.25 to 20.57 kHz | extracted filter |
| Shift of OUT's mean under 400 mVpp at 1 MHz | 5 mV max | -0.05 mV | -0.02 mV | -0.09 mV | extracted filter |
| Servo phase margin with the replica extracted, `signoff sim signoff/bhal_replica.toml servo`, 2026-12-27 | 45 deg min | 61.7 deg | 53.9 deg | 67.6 deg | extracted replica |
| Servo bench's margin on its known loaded two-pole loop less the exact 59.27 deg, same runs | -1 to 1 deg | 0.000 deg | 0.000 deg | 0.000 deg | bench |
| f0 with the bias extracted, `signoff run signoff/bhal_bias.toml` | 19 to 21 kHz | 20.40 kHz | 19.79 kHz | 19.65 kHz | extracted bias |
| Area of the whole filter, replica and bias | reported | 126712, 15050 and 12134 um2 | | | layout |

The design review's rows that read device operating points are judged on the schematic netlists in signoff/bhal_review.toml, because the extracted netlists keep no device names. Three of them stand in signoff/pending. The N1 to N4 and N2 to N3 shares of the offset (sigma of 30 samples 1.44 and 1.74 mV against 1.2 mV each in this draw, 2.06 and 1.99 mV with 100 samples) are missed after three recorded attempts (design note 25). The input pair's share (1.13 against 1.1 mV with 30 samples, 1.04 mV with 100) was met before the replica of design note 29 gave the mismatch run a new draw and is missed now, with no attempt yet. The total offset sigma of 30 samples is 3.93 mV against 6 mV on the whole extracted filter, against 2.12 mV with the core alone extracted, because the flat netlist numbers its devices anew and draws each sample afresh (with seed 7 it reads 2.48 mV against 2.80 mV). With 100 samples both netlists read about 3.4 mV (design note 33). The model's dynamic range is given two ways. dr_db follows the specification, from the largest 1 kHz input at 1% THD, which lies beyond the rated input range. dr_in_range_db holds the input within the rated 0.38 to 0.82 V and misses 62 dB at tt and ff_hot.

The whole filter is drawn as one block of 249 by 509 um (126712 um2), the OTA core twice, the replica, the bias, a common-centroid MIM array for C1, C2 and the prefilter, and RIN, and its LEF abstract is written by `make layout`. Its drawn checks and abstract pass in `signoff run signoff/bhal_filter.toml` (2026-12-26, SIGNOFF PASS), and doc/layout.md gives the floorplan, the matching of each block and every row on the schematic, the extracted core and the whole extracted filter.

![Layout of the whole filter](doc/plots/bhal_layout.png)

## 2. Pins

The table lists the pins of the subcircuit bhal_locked in spice/bhal_locked.spice.

| Pin | Use |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| IN | filter input, rated 0.38 to 0.82 V, where the headroom rows are checked at every corner |
| OUT | filter output, for a load of 0.5 pF |
| VCM | common-mode reference, 0.60 V; every figure here holds with it driven through 1 kOhm, as in every bench |
| VREF | degeneration reference, 0.75 V (dV = VREF - VCM = 0.15 V); every figure here holds with it driven through 1 kOhm, as in every bench |
| IREF | reference current, 270 nA into the pin, which sits at up to 1.04 V (ss_cold), so the source needs 0.58 V of room below VDD at 1.62 V |
| TRIM3 to TRIM0 | trim code with LOCK low, held at 0 or VDD by the host |
| CLK | bench clock, 1 MHz |
| RSTN | reset, active low; the search starts when RSTN and LOCK are both high |
| LOCK | high to lock f0 to CLK, low for the trimmed filter |
| LOCKED | high while the code has stayed within one fine step either side for 16 measurements |

The drawn filter bhal has the pins above from VDD to TRIM0, and VBP, VBPC, VBNC and VCTL, its bias lines, which the master takes. bhal alone draws no DC current from VCM or VREF, but the master of bhal_locked does, with LOCK low too: its two dividers of 1 MOhm from VREF to VCM carry about 0.3 uA, and its OTA's hold current returns through the second of them. Through the benches' 1 kOhm this lowers dV by about 0.4%, and the lock_off row of section 1.1 reads f0 with LOCK low 0.35% above bhal alone at the same code. The fall of dV, and the rise of f0 at a held code with it, grows in proportion to the sources' impedance, so VCM and VREF need sources of about 1 kOhm or less, and a resistor divider of tens of kOhm moves f0 by several percent.

## 3. Changes from the published design

The table lists what differs from the published OTA and biquad, with the reason.

| Change | Reason |
|---|---|
| Gate-biased pfet_01v8_lvt load pairs in place of depletion devices | SKY130 has no depletion device, and the standard pfet_01v8 threshold would need load gates below VSS |
| One load in each source lead, two tails, no DC load current | the 1.8 V supply leaves no room for a stack or a load drop |
| Q near 0.707 | the filter must not peak |
| Load gates referenced to their own terminals through diodes | keeps R independent of the input common mode, as the depletion pair's gate-source tie did |
| Replica of three load cells with a follower pair and a servo, its current set by a trimmed NMOS sink | sets Gm = I_T / dV over temperature and supply, so one trim at 27 C holds (design note 29) |
| 200 kOhm and 6.5 pF ahead of OTA1, a pole near 120 kHz | carries the 1 MHz attenuation and keeps ripple from overdriving OTA1, with no capacitor on the loads' common node, which would modulate Gm with the input common level |
| C1 and C2 at about 23 pF and 10.2 pF node totals, drawn as one common-centroid array | the OTAs' excess phase and the array's own wiring raise f0 and Q, so the arrays are sized on the whole extracted filter with the trim range centred and Q near 0.72 at ff_hot (design note 31) |
| Trim code on pins with LOCK low, and f0 locked to a bench clock with LOCK high | the host's register or fuses hold the code, and the lock removes the dependence on IREF, process and temperature that the trim leaves (design notes 34 and 35 give the first cut's state) |

## 4. Use

The project needs ngspice 45, xschem, Magic, Netgen and KLayout, the sky130A kit under PDK_ROOT, Python 3 with numpy, matplotlib and pytest, and the sign-off command `signoff`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending, the run ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | AC, step and 5 kHz THD of the whole filter at one corner |
| `make trim` | the trim search at each corner, read from the f0 bench |
| `make codes` | f0 at every trim code at the sign-off corners and the crossings' processes |
| `make corners` | the main benches at tt, ss_cold and ff_hot |
| `make crossings` | the crossings of the ranges beyond CI, recorded in doc/corners.md |
| `make mc SEED=7` | 30 fixed-seed mismatch samples of the offset and pairs benches; without SEED, the sign-off tool's own draw |
| `make mc-trim` | 30 fixed-seed mismatch samples at ss_rc_low and ff_rc_high, each with its own trim search, judged by benches/trim_coverage.toml (`TRIM_SEED=` picks another draw) |
| `make layout` | the leaf cells and the whole filter from layout/, with the LEF abstract build/layout/bhal.lef, then the drc, lvs and pex checks of each leaf's configuration and the drc, lvs, pex and lef checks of signoff/bhal_filter.toml |
| `make model` | the model bench at tt, ss_cold and ff_hot, the 30 offset samples and nine transistor THD points at tt, fitted and written to bhal/coefficients.json |
| `make datasheet` | doc/datasheet.md and its curves from the last `signoff run` of every configuration and from bhal/coefficients.json (`COEFFICIENTS=` names another model file), with the layout plots of the core and the whole filter from KLayout's Python module |
| `make check` | netlists, then pytest beside layout and `signoff run` on every configuration (three at a time), the model file fitted from the model and offset benches of that run of signoff/bhal.toml, then `make datasheet` |
| `make plots` | the same as `make datasheet` |
| `make lock CORNER=tt` | the clocked lock run, the stopped-clock run, the fine step and the balance search at one corner |
| `make logic` | the controller's testbench and reset test in Icarus |

bhal/coefficients.json and doc/datasheet.md are generated files and say so at their head. `make datasheet` fails while bhal/coefficients.json is missing, and the head of doc/datasheet.md names the model file that it was made from. `make mc SEED=7` (tt, 2026-12-25) drew an offset sigma of 2.80 mV against 6 mV with the core extracted. Its pair shares, read on the schematic, were input 0.75, tail 0.77, n14 2.24, n23 1.93 and p12 0.94 mV against 1.1, 1.2, 1.2, 1.2 and 1.2 mV, so n14 and n23 miss in this draw too, and the target exits non-zero. Over the same samples the trim code found ranged from 5 to 9 (sigma 0.97 codes), because mismatch in the bias, replica and loads moves Gm. Before design note 29 the same draw gave a sigma of 0.70 codes. Design note 29 discusses the replica's share of that spread, which was not split by device.

The trim sets I_T = IREF (24 + code) / 31, and the search aims at 20.13 kHz (design note 30). One code moves f0 by 3.3% at code 7 at tt on the whole extracted filter, and the codes found at the sign-off corners and the crossings are given in doc/corners.md. `make mc-trim` runs 30 fixed-seed mismatch samples at the passives crossings ss_rc_low and ff_rc_high, each with its own trim search, and the rows of benches/trim_coverage.toml judge every sample (code within 1 to 14, f0 within 19 to 21 kHz) and the mean less and plus three sigma of f0. On 2026-12-26 (seed 7), on the whole extracted filter, every code lay within 2 to 14 and every f0 within 19.15 to 20.22 kHz, and the three-sigma row was met at ff_rc_high (19.13 kHz) and missed at ss_rc_low (18.77 kHz), which doc/corners.md records. The target exits non-zero while a row misses.

CI runs `.ci/run`, which installs numpy, matplotlib, pytest and Icarus Verilog where they are missing and calls `make check`, whose pytest runs beside the sign-off runs. CI does not keep to the 30 minutes that it must keep to (signoff/pending, ci_time), and CI of the first release took 966 s. On 2026-12-27 `.ci/run` on a clean clone of 2a5acb5, with the shared folder beside it and an empty HOME on an 8-core machine, exited 0 after 3361 s. pytest passed 191 tests, bhal_bias, bhal_filter, bhal_ota and bhal_replica ended SIGNOFF PASS, and bhal_review and bhal ended SIGNOFF OPEN on their rows in signoff/pending. The spec rows of signoff/bhal.toml took 3075 s, most of it the three clocked lock runs, which start about 11 minutes into those rows, after the benches of the rows before theirs in the locked limits. The model file, the datasheet and its plots that this run wrote are identical to the committed ones.

## 5. Sources

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol per leaf cell, the lock's master and fine step included |
| spice/bhal.spice | the biquad above the leaf cells |
| spice/bhal_locked.spice | the locked filter above bhal, bhal_tune and bhal_master, with the controller through d_cosim |
| rtl/ | the lock's controller in SystemVerilog, its testbench, reset test and the script that runs them |
| layout/ | one Magic script per drawn cell (bhal_ota, bhal_replica, bhal_bias and the whole filter bhal) and their shared primitives |
| benches/ | ngspice decks, with the shared fixture and trim search |
| bhal/ | raw-file reader, measurements, the post-processing command, the servo bench that breaks the loop at VCTL, and the lock's benches |
| signoff/ | the configurations (bhal, bhal_filter, bhal_ota, bhal_replica, bhal_bias, bhal_review), the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review, design notes, crossings, layout and datasheet |
| scripts/ | netlisting of the leaves and of the whole filter, the datasheet generator and the layout plot |

The reference documents are Peterson and Geiger, 1984, on OTAs with improved common-mode and differential-mode input characteristics, and the lecture notes on operational transconductance amplifiers and current mirrors (translated title).
