# Design failures

Each entry gives what failed, why, and what replaced it. Figures are from schematic simulations at the corner named.

## Standard-threshold PMOS cannot bias the mirrors at 1.62 V

The first sizing used pfet_01v8 for the master, the mirrors, the op-amp pair and its tail, with a source-gate voltage of 0.7 to 0.85 V. In this PDK the long-channel pfet_01v8 needs a source-gate voltage of about 1.05 to 1.5 V at the core's currents (its threshold is close to 1 V at L = 8 um, and higher at ss and -40 C). At 1.62 V the gate line then sits too low for the second stage, and the pair's sources leave no headroom for the tail. The master, the mirrors, the pair, the tail and the OUT gate capacitor use pfet_01v8_lvt instead, with its larger mismatch coefficient counted in the mismatch run. The pfet_01v8_lvt bins fail at L = 30 um (no valid model), so long devices use L of 20 um or less and split the width with nf.

The same threshold kept a pfet_01v8 input pair in ref_comparator from deciding at ss_cold (no decision at 1.62 V and -40 C). Its pair, tail and latch PMOS are pfet_01v8_lvt, and it decides in 4.0 ns there.

## Ideal trim current starved the op-amp tail

An early core bench fed s1 and s2 from ideal current sources in place of ref_trimdac. At the reset code they pulled the whole trim current out of the tail even where a real DAC cell could not deliver it, which moved the pair out of saturation and spoilt the start-up result. The benches now use the real ref_trimdac, whose cells lose current gracefully when s1 and s2 fall.

## Strong start-up pull-down oscillated

The first ref_startup pulled the gate line with a strong NMOS. At release it dragged the line far below its operating point, the core current overshot, the sense node tripped the detector off and on again, and the start-up and the core fell into a relaxation oscillation. The pull-down MK is now a weak W = 0.42 um, L = 8 um device that sinks a few microamps, so the op-amp keeps control of the line as the start-up lets go.

## Op-amp pair in triode at ff_hot

With a standard-threshold NMOS load, the load's gate-source voltage at ff and 100 C left the PMOS pair almost no drain-source voltage. The op-amp gain fell to about 30, and the bow of VREF grew to 2.7 mV with an offset near 1 mV. The load uses nfet_01v8_lvt with source degeneration (RN, 32 kOhm), which gives the pair about 0.3 V of margin at ff_hot.

## Trim DAC copy chain after the move to LVT mirrors

The DAC's bias first copied the gate line through six pfet_01v8 of W = 1 um, L = 8 um in series, sized against a standard-threshold master. Once the master became pfet_01v8_lvt, that chain no longer copied the master's current density. Two pfet_01v8_lvt of the same size in series now copy about 260 nA into a diode of six units, so a unit cell sinks 44 nA at tt (Ib x Rs = 0.107 mV at the input). The cells keep their current with s1 and s2 at 1.42 V.
