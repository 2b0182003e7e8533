<!-- Written by 'make datasheet' from cace/ota.yaml; edit inclay/datasheet.py, not this file. -->

# CTIA amplifier datasheet

The amplifier `ota` is a two-stage Miller OTA with a pfet input pair, an nfet mirror load and an nfet common-source second stage, biased from its own K = 4 beta-multiplier reference with a start-up circuit. Every biased device runs in weak inversion at tt. You use it as the amplifier of a capacitive transimpedance integrator, with your own feedback capacitor and reset switch outside the cell. The figures below hold for a 2 pF load and an input common mode of 0.3 V.

## Pins

| Pin | Type | Direction | Use |
| --- | --- | --- | --- |
| `vdd` | power | inout | supply, 1.62 to 1.98 V |
| `vss` | ground | inout | ground |
| `inp` | signal | input | non-inverting input, the CTIA reference (0.3 V) |
| `inn` | signal | input | inverting input, the integrating node |
| `out` | signal | output | output, loaded by 2 pF |

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | typical | typical |
| ss_cold | ss | 1.62 | -40 | high | high |
| ss_hot | ss | 1.62 | 85 | high | high |
| ff_cold | ff | 1.98 | -40 | low | low |
| ff_hot | ff | 1.98 | 85 | low | low |
| ff_hot_low | ff | 1.62 | 85 | low | low |
| ss_cold_lowrc | ss | 1.62 | -40 | low | low |
| ff_hot_highrc | ff | 1.98 | 85 | high | high |

## Results

Every figure at a corner is the worse of two cases, as in sign-off. In the first, R1 is simulated as ngspice applies the kit's model, and batch ngspice ran these simulations for this datasheet. In the second, R1's body follows the card's temperature coefficient, and the figure is taken from the sign-off run. The Case column names the case that gives the worst figure. A stretch row is measured and gates nothing.

| Row | Limit | tt | Worst | At | Case | Result |
| --- | --- | --- | --- | --- | --- | --- |
| Supply current | at most 6 uA | 3.986 | 5.149 | ff_hot | card (sign-off) | pass |
| DC gain | at least 70 dB | 84.36 | 83.39 | ff_cold | card (sign-off) | pass |
| Unity-gain frequency | at least 500 kHz | 933.1 | 728.6 | ss_cold | card (sign-off) | pass |
| Phase margin | at least 55 deg | 69.13 | 62.84 | ff_hot_low | as simulated | pass |
| Input noise at 1 kHz | at most 150 nV/rtHz | 92.97 | 100 | ss_cold | card (sign-off) | pass |
| Input noise at 1 kHz (stretch) | at most 100 nV/rtHz | 92.97 | 100 | ss_cold | card (sign-off) | **missed (stretch)** |
| Reference current after start-up | at least 0.95 and at most 1.05 | 0.999999 | 1.00085 | ff_hot_low | card (sign-off) | pass |
| Input offset sigma | at most 1 mV | 0.4454 | 0.4454 | tt, 30 samples | sigma of 30 samples | pass |
| CMRR (stretch) | at least 80 dB | 81.6 | 75.35 | ff_hot | card (sign-off) | **missed (stretch)** |
| PSRR at 1 kHz (stretch) | at least 60 dB | 101 | 97.99 | ss_cold_lowrc | card (sign-off) | pass (stretch) |
| Rising slew rate (stretch) | at least 0.01 V/us | 0.2883 | 0.2057 | ss_cold | card (sign-off) | pass (stretch) |
| Falling slew rate (stretch) | at least 0.01 V/us | 0.5082 | 0.3568 | ss_cold | card (sign-off) | pass (stretch) |
| Reference current per volt (stretch) | none | 24.67 | 20.53 to 30.54 | all corners |  | no limit |
| Least gm/ID | at least 20 S/A | 21.21 | 21.21 | tt | sign-off | pass |
| Least \|VDS\|/UT | at least 3 | 8.183 | 6.274 | ff_hot_low | sign-off | pass |
| Block width (stretch) | at most 34 um | 34 | 34 | layout | layout | pass (stretch) |

The least gm/ID and |VDS|/UT come from the op bench's device table, which the bench runner reads in Python, and the width from the block's layout, so these three rows are the sign-off run's figures.

## Loop gain

The loop gain is measured by a probe at the output in unity feedback. It is drawn at tt and at ff_hot_low, the corner of the least phase margin with R1 as simulated.

![Loop gain](ota_datasheet_loop.png)

## Input noise

The input-referred noise density is simulated from 10 Hz to 1 MHz. It is drawn at tt and at ss_cold, the corner of the greatest noise at 1 kHz with R1 as simulated.

![Input noise](ota_datasheet_noise.png)

## Start-up

The supply ramps from zero over 1 ms with every node at zero, and the reference current must settle at its operating point. It is drawn at tt, which is also the corner of the start-up ratio furthest from 1 with R1 as simulated.

![Start-up](ota_datasheet_startup.png)

## How this datasheet was made

batch ngspice simulated the block's RC extraction on 2026-12-27 07:45 UTC, with `python3 -m inclay.datasheet run --source rcx --jobs 8 --batch --out build/datasheet`, in 365 s. The corner headers, the figures at R1's card coefficient, the least gm/ID and |VDS|/UT and the width come from the sign-off run in `/work/run5/build/signoff/ota`, whose values are for the extracted netlist.

Every bench deck is the one that the sign-off run simulated.

KLU found no operating point in 3 runs, which ran again with SPARSE as the bench runner does: parameters/op/run_5, parameters/startup/run_5, parameters/psrr/run_5.
