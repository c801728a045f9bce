# Corner crossings

Each block's shortest testbench was run once on the schematics at the three crossings of the corners that the specification's ranges allow. These runs are outside CI. You can repeat them with `bash records/run_crossings.sh`, which uses records/crossings.toml (the project's configuration with three more corners) and leaves its logs in build/crossings.

| Crossing | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| ff_lowvdd | ff | 1.62 V | 100 C | low |
| ss_lowpass | ss | 1.62 V | -40 C | low |
| ff_highpass | ff | 1.98 V | 100 C | high |

Every row of the specification that these benches print holds at the three crossings. The table gives the range over the three.

| Bench | Figure | Range over the crossings | Limit |
|---|---|---|---|
| calibrate | VREF after calibration | 0.6007 to 0.6033 V | 0.588 to 0.612 V |
| calibrate | calibration done and VREF within 1 % | 93.3 to 94.2 us | 120 us |
| calibrate | final code | 01111 with half set at all three | |
| calibrate | supply current after calibration | 30.4 to 41.2 uA | 40 uA, at typical only |
| tempco | TC, worst of the three searches | 9.5 to 22.5 ppm/C (ff_lowvdd) | 35 ppm/C |
| psrr | PSRR at 10 kHz | 56.1 to 60.5 dB | 45 dB |
| ripple | VREF peak-to-peak | 0.18 to 0.30 mV (ff_lowvdd) | 3 mV |
| noise | noise at 10 kHz, 27 C and 100 C | 0.69 to 0.90 uV/rtHz | 1 uV/rtHz |
| stability | phase margin, both states, codes 0 and 31 | 54.1 to 59.1 deg | 45 deg |
| startup | 10 us ramp, reset code | 17.1 to 20.5 us | 40 us |
| startup | 1 ms ramp, reset code | 589 to 869 us | 1040 us |
| startup | adverse code ends, both ramps | start at every crossing, slowest 847 us | |
| startup | start-up current after start | at most 0.002 nA | 50 nA |
| comparator | correct decisions | 12 of 12, decision in 2.6 to 5.7 ns | |
| hold | hold step | -2 to -7 uV | |
| trimdac | full-scale change with s1 and s2 at 1.42 V | 0.58 to 0.72 % | |

The supply current reaches 41.2 uA at ss_lowpass, where the low resistor values raise every branch current. The specification sets the supply current at typical only, so this is not a miss, but it leaves little margin if the resistor spread is larger than the PDK's corners.
