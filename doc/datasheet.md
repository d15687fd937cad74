# bhal datasheet

bhal is a second-order gm-C lowpass with a trimmed natural frequency of 20 kHz and a Q near 0.7, for cleaning switching ripple from a current-sense or telemetry signal ahead of a slow ADC on SKY130. Two source-degenerated OTAs integrate onto MIM capacitors. Each OTA's input pair has an inverted-parallel pfet_01v8_lvt load pair in its source leads, whose gates follow the load's own terminals through diodes, and a replica servo sets the loads so that Gm = I_T / dV.

All figures are from `signoff run signoff/bhal.toml` on 2026-12-25, with both OTAs from the extracted netlist of the drawn core and the bias and replica from their schematics, unless a line says otherwise. The model is not built yet.

## 1. Operating conditions

The filter is specified over the conditions in the table.

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| IN range | 0.38 | 0.60 | 0.82 | V |
| VCM | | 0.60 | | V |
| VREF | | 0.75 | | V |
| IREF, into the pin | | 270 | | nA |
| Load at OUT | | 0.5 | | pF |

## 2. Characteristics

The table gives the figures of the three sign-off corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, passives high) and ff_hot (1.98 V, 105 C, passives low).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| f0, natural frequency | 19.93 kHz | 19.51 kHz | 19.47 kHz | 19 to 21 kHz |
| Q, from the same fit | 0.705 | 0.695 | 0.717 | |
| Trim code found | 7 | 11 | 3 | |
| Gain at 1 kHz | -0.003 dB | | | -0.5 to 0.5 dB |
| Peaking, 100 Hz to 20 kHz, over the 1 kHz gain | 0.0002 dB | 0.0009 dB | 0.0020 dB | 0.01 dB max |
| Attenuation at 1 MHz | 63.5 dB | 67.7 dB | 60.3 dB | 50 dB min |
| THD, 400 mVpp at 5 kHz | 0.34% | 0.43% | 0.33% | 1% max |
| Step overshoot | 3.6% | 3.3% | 4.1% | 10% max |
| Output noise, 10 Hz to 200 kHz | 125.6 uV | | | 150 uV max |
| Output offset, sigma of 30 samples | 3.07 mV | | | 6 mV max |
| Supply power, including IREF | 6.5 uW | | | 18 uW max |
| Servo phase margin | 64.6 deg | 57.0 deg | 68.8 deg | 45 deg min |
| Start-up, OUT within 5 mV of IN | 92 us | 98 us | 86 us | 1000 us max |
| OUT shift under 400 mVpp at 1 MHz | -2.3 mV | -1.7 mV | -2.8 mV | 5 mV max |

The magnitude response and the step response at the three corners are plotted below (`make plots`, scripts/plots.py, from the same run).

![Magnitude response](plots/response.png)

![Step response, 0.4 to 0.8 V](plots/step.png)

Note that the response rises again to a local peak between about 150 kHz and 400 kHz, where the OTAs' own feedthrough takes over from the integrators. Ripple in that band is attenuated by about 43 dB at ff_hot and 48 dB at tt, not by the 60 dB or more seen at 1 MHz.

The output noise row holds at tt. The same bench on the schematic netlists reads 106.7 uV at ss_cold and 147.9 uV at ff_hot (`signoff sim signoff/bhal.toml noise --schematic --corner tt,ss_cold,ff_hot`, 2026-12-25), so the noise at ff_hot lies close to the typical limit.

## 3. Reading f0 and trimming

f0 is the natural frequency of the second-order magnitude fit of 1/|H|^2 = c0 + c1 w^2 + c2 w^4, with f0 = (c0/c2)^(1/4) / 2 pi. The fit is blind to the small excess phase of the OTAs' mirror poles, which moves the -90 degree point. A host that trims bhal measures |OUT/IN| at 5, 10 and 15 kHz, solves the three equations for c0, c1 and c2, and picks the code whose f0 lies nearest 20 kHz, as the benches do. At tt the same response reads 17.7 kHz at -90 degrees and 19.8 kHz at -3 dB.

The trim sets I_T = IREF (31 + code) / 38. One code step moves f0 by about 2.5% at code 7, and codes 0 to 15 span I_T from 0.82 to 1.21 times IREF (16.3 to 23.9 kHz at tt). The code found lies within 2 to 14 at every sign-off corner and crossing (doc/corners.md).

## 4. Pins

The table lists the pins.

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | filter input |
| OUT | output | filter output |
| VCM | input | common-mode reference |
| VREF | input | degeneration reference, dV = VREF - VCM |
| IREF | input | reference current into the pin |
| TRIM3 to TRIM0 | input | trim code, 0 or VDD |

## 5. Layout

The OTA core is drawn in Magic by layout/bhal_ota.tcl and measures about 65 by 120 um (7863 um2). It passes DRC, LVS and capacitance extraction in `signoff run signoff/bhal_ota.toml` (2026-12-25). doc/layout.md gives the floorplan, the matching and the shift of every row between the schematic and the extracted core.

![Layout of the OTA core](plots/bhal_ota_layout.png)
