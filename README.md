# bhal

bhal is a microwatt second-order gm-C lowpass on SKY130 with its natural frequency trimmed to 20 kHz. It cleans switching ripple from a current-sense or telemetry signal ahead of a slow ADC, runs from 1.62 to 1.98 V over -40 to 105 C and draws 6.5 uW at 1.8 V. It carries the source-degenerated OTA biquad of Peterson and Geiger (1984) to a 1.8 V process: each OTA's input pair has an inverted-parallel pair of triode MOS loads in its source leads, which cancels the even-order terms, lowers Gm and widens the differential range.

```
            VREF  VCM                     IREF  TRIM[3:0]
              |    |                        |      |
        +-----v----v------+           +-----v------v-----+
        |  bhal_replica   |<--VBP-----|    bhal_bias     |
        | 2 loads + servo |<--VBN-----| cascode mirror,  |
        +-------+---------+           | 4-bit trim       |
                | VCTL                +--+------+--------+
                |                        | VBP, VBPC, VBNC
     +----------+----------+-------------+------+
     |                     |                    |
IN --R--+-->[+ bhal_ota 1 ]---+-- N1 --+-->[+ bhal_ota 2 ]---+-- OUT
     200k|  +-->[-        ]   |        +-->[-            ]   |
        2p  |                C1 21.6p                       C2 10.7p
            +-------------------------------------------------+ (OUT to both - inputs)
```

## 1. Results

Every figure below is from the schematic netlists (xschem, with the kit's junction areas and estimated wire loads), simulated by `signoff run signoff/bhal.toml` on 2026-12-25. No layout is drawn yet, so no figure comes from an extracted layout, and the model is not built. The trim code is searched once per process at 27 C and 1.8 V and then held.

The table gives each row of the specification with its limit and the figure at each corner.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| f0 (natural frequency) | 19 to 21 kHz | 19.84 kHz | 19.52 kHz | 19.73 kHz | schematic |
| THD, 400 mVpp at 5 kHz | 1% max | 0.32% | 0.42% | 0.30% | schematic |
| Output noise, 10 Hz to 200 kHz | 150 uVrms max, tt | 125 uV | | | schematic |
| Step overshoot, 0.4 to 0.8 V | 10% max | 4.9% | 4.5% | 5.5% | schematic |
| Output offset sigma, 30 samples | 6 mV max, tt | 3.65 mV | | | schematic |
| Supply power at 1.8 V | 18 uW max, tt | 6.5 uW | | | schematic |
| Passband gain at 1 kHz | -0.5 to 0.5 dB, tt | 0.000 dB | | | schematic |
| Attenuation at 1 MHz | 50 dB min | 62.0 dB | 66.1 dB | 58.4 dB | schematic |
| Servo phase margin | 45 deg min | 64.2 deg | 56.7 deg | 68.4 deg | schematic |
| Start-up settling | 1000 us max | 93 us | 99 us | 85 us | schematic |
| Model f0 against transistors | 3% max | not built | | | model |
| THD at 10 kHz (stretch) | 1% max | not built | | | model |
| Dynamic range (stretch) | 62 dB min | not built | | | model |
| OTA area | reported | not drawn | | | layout |

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives low). The trim codes found were 7, 12 and 3.

The project's own rows, from the design review, are in doc/design_review.rst. Five of them are missed and listed in signoff/pending with their figures.

## 2. Pins

The table lists the pins of the subcircuit bhal in spice/bhal.spice.

| Pin | Use |
|---|---|
| VDD, VSS | supply, 1.62 to 1.98 V |
| IN | filter input, 0.38 to 0.82 V |
| OUT | filter output, for a load of 0.5 pF |
| VCM | common-mode reference, 0.60 V |
| VREF | degeneration reference, 0.75 V (dV = VREF - VCM = 0.15 V) |
| IREF | reference current, 270 nA into the pin |
| TRIM3 to TRIM0 | trim code, held at 0 or VDD by the host |

## 3. Changes from the published design

The table lists what differs from the published OTA and biquad, with the reason.

| Change | Reason |
|---|---|
| Gate-biased pfet_01v8_lvt load pairs in place of depletion devices | SKY130 has no depletion device, and the standard pfet_01v8 threshold would need load gates below VSS |
| One load in each source lead, two tails, no DC load current | the 1.8 V supply leaves no room for a stack or a load drop |
| Q near 0.707 | the filter must not peak |
| Load gates referenced to their own terminals through diodes | keeps R independent of the input common mode, as the depletion pair's gate-source tie did |
| Replica of two load cells with a follower pair and a servo | sets Gm = I_T / dV over temperature, so one trim at 27 C holds |
| 2 pF from the loads' common node to VSS | stops IN reaching OUT through the OTA's source nodes at 1 MHz |
| 200 kOhm and 2 pF ahead of OTA1 | keeps 1 MHz ripple from overdriving OTA1, whose rectified ripple shifted OUT by 22 mV |
| C1 and C2 at 21.6 pF and 10.7 pF node totals | the mirror poles raise the natural frequency by about 6%, so the arrays are sized by the f0 bench to centre the trim range |
| Trim code on pins, no logic | the host's register or fuses hold the code |

## 4. Use

The project needs ngspice 45, xschem, the sky130A kit under PDK_ROOT, Python 3 with numpy and pytest, and the sign-off command `signoff`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending, the run ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make sim CORNER=tt` | AC, step and 5 kHz THD of the whole filter at one corner |
| `make trim` | the trim search at each corner, read from the f0 bench |
| `make corners` | the main benches at tt, ss_cold and ff_hot |
| `make crossings` | the crossings of the ranges beyond CI, recorded in doc/corners.md |
| `make mc SEED=7` | 30 fixed-seed mismatch samples of the offset bench; without SEED, the sign-off tool's own draw |
| `make check` | netlists from the schematics, pytest, then `signoff run` on every configuration |
| `make plots` | the datasheet's curves from the last `signoff run`, with matplotlib (not part of CI) |

`make model`, `make layout` and `make datasheet` are not built yet and are listed in signoff/pending. `make mc SEED=7` (tt, 2026-12-25, schematic) drew an offset sigma of 3.44 mV against 6 mV, with the pair shares input 0.93, tail 1.38, n14 2.37, n23 2.43 and p12 1.19 mV against 1.1, 1.2, 1.2, 1.2 and 1.2 mV; tail, n14 and n23 miss in this draw too, and p12, missed in the sign-off draw, just meets its share here.

CI runs `.ci/run`, which installs numpy and pytest and calls `make check`. Its run on a clean clone with an empty HOME, on an 8-core machine on 2026-12-25, took 122 s, of which the spec rows of `signoff run` took 107 s and the planted fault 8 s; it ended SIGNOFF OPEN, with the open rows those of signoff/pending. CI aims at 30 minutes.

## 5. Sources

| Folder | Contents |
|---|---|
| xschem/ | one schematic and symbol per leaf cell, typed out by xschem/draw.py |
| spice/bhal.spice | the biquad above the leaf cells |
| benches/ | ngspice decks, with the shared fixture and trim search |
| bhal/ | raw-file reader, measurements and the post-processing command |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases and planted faults in tests/faults |
| doc/ | design review, design notes, crossings and datasheet |

The reference documents are Peterson and Geiger, 1984, on OTAs with improved common-mode and differential-mode input characteristics, and the lecture notes on operational transconductance amplifiers and current mirrors (translated title).
