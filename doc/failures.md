# Design failures

Each entry gives what failed, why, and what replaced it. Every figure is from a schematic simulation at the corner named, except where an entry says that it comes from the extracted core. Figures given for a testbench come from `signoff sim` of that testbench. Figures called trial runs come from copies of a testbench's deck, changed as the text says, run by ngspice directly without signoff's simulator settings, which moves VREF by up to about 1 mV.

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

## Core mirrors too small for the mismatch row

The first core used pfet_01v8_lvt mirrors of W = 12 um, L = 8 um (96 um2) at a gm/Id near 5.7. The mismatch bench gave 4.97 mV sigma after calibration, because the mirrors are outside the swap. Trial runs at tt with one device's threshold shifted by 1 mV moved VREF by 1.2, 2.9 and 1.9 mV for A, B and OUT, and by only 0.03 and 0.19 mV for the master and Q3's mirror. A, B and OUT are now W = 18 um, L = 20 um (360 um2, gm/Id near 4.5), and the master, Q3's mirror and every other copy of the gate line are short and small to keep the gate line's pole high. The mismatch bench gives 2.94 mV sigma.

## Loop gain read across a positive local loop

The op-amp's tail bias first took its gate from the op-amp output. With the loop broken between the op-amp output and the gate line, that bias sat on the driving side and formed a positive local loop there, so the double-injection return ratio was negative at DC and its phase margin meant nothing. The tail bias now takes the gate line through its own port (bias), which is the same node in the closed circuit, and the return ratio starts at 0 degrees.

## Op-amp supply rejection at the corners

After the mirrors grew, PSRR at 10 kHz was 36 dB at ss_cold. The tail source had 0.15 V across it and its current followed vdd, and the cancel capacitor CX did not return all of the Miller capacitor's current. The changes, each checked with the psrr bench:

- The pair moved into a well on the tail, which removes its body effect and gives the tail source about 60 mV more at ss_cold.
- The tail source and its bias chain were lengthened (tail L = 6 um, bias copy L = 20 um, NMOS mirror L = 8 um), so the tail current ignores vdd.
- The pair's well on the tail then left it only 0.24 V of drain-source voltage at ff_hot, and the first stage's gain fell to about 14 in a trial run. A wider NMOS load with half the degeneration restored 0.33 V.
- CX was made 5 % larger than CC, because the pair's output conductance takes part of the current that the load mirror returns. Trial runs at the three corners with CX from 1.00 to 1.15 times CC found the best rejection near 1.05.

PSRR at 10 kHz is now 56 to 62 dB.

## Second stage out of step with the load

The wider load changed its current density, and the second stage was left at its old size. The first stage then had to hold its output 100 mV away from its diode node, which put 1.8 mV of systematic offset on the input at ff_hot, and TC rose to 180 ppm/C. The second stage is now scaled from the load by the current ratio (W = 13.6 um and 9.4 kOhm of degeneration), and the systematic offset is 51 uV.

## Comparator input coupled supply edges into VREF

The ripple bench gave 3.4 to 4.2 mV p-p. With the comparator idle, its VREF input device sat in depletion with its well at vdd, and its 68 fF of gate-to-well capacitance stepped VREF by 3.3 % of every supply edge.

Two fixes failed before the present one:

- An input switch, opened after calibration, closed at every swap with its floating side at some other voltage, and its charge moved the held sample by 19 mV.
- A switch on the VREF side alone gave the two inputs unequal source impedance. The kickback then decided every comparison.

The pair then moved into a well on its tail. On its own, that left the tail and its well near vdd after each strobe, so the pair stayed on and the held sample moved by 10.7 mV after the first strobe of the mismatch bench. An NMOS now parks the tail and the well at vss between strobes. The well's own capacitance to the substrate keeps supply edges away, and every decision starts from the same charge. Ripple is now 0.22 to 0.24 mV p-p.

## DC sweeps jumped between nearby solutions

At ff, 1.62 V and 100 C the tempco bench first gave 116 ppm/C for the matched search, with VREF jumping by 8 mV between -40 and -35 C and staying on the other branch. The loop multiplies an error at the op-amp input by about 13, and the simulator's default relative tolerance (reltol = 1e-4) accepts about 60 uV there, so a sweep that starts each point from the last one can settle a millivolt or more away. The DC search decks now set reltol = 1e-6, and the same case gives 17.4 ppm/C with a smooth curve. The calibrate transient gives the same VREF to 10 uV at either tolerance.

The tolerance alone did not make every sweep smooth. Two more causes were found in the same runs:

- The comparator's idle SR latch has a metastable DC solution. Newton sometimes stalled on it, and the step then moved VREF by up to a millivolt. The DC decks now set a nodeset on cmp, which puts the latch in one of its stable states.
- When a DC point failed, ngspice fell back to a transient operating point, which left the MOS models at a different temperature from the rest of the deck. The DC search now fails a deck whose log shows that fallback, and every temperature sweep runs up and down and must agree to 20 uV.

## Calibration moved with the VREF load

The first hold scheme compared the held state-0 sample with the VREF node itself. The comparator's tail, parked at vss between strobes with the pair's well on it, kicked both inputs at every strobe, and the kick divided against whatever loaded VREF. In trial runs at tt with 1.5, 2.5 and about 9 pF on VREF in place of 2 pF, the calibrated code became 19, 12 and 4 and VREF 0.615, 0.594 and 0.570 V. A second MIM capacitor, matched to the hold capacitor, now tracks VREF in state 1 and opens one clock before the strobe, so the comparator weighs two equal isolated capacitors. The calibrate bench at tt gives code 01111 with half set and VREF 0.5993 V with 1, 2 and 5 pF.

Two faults of the new hold's benches were met on the way. In the mismatch bench's comparator run, the two capacitors first floated until their switches closed, and that first closure showed up as a false hold step. The switches are now closed from the start of the run, as ref_cal keeps them through reset. A load value written with a space in the configuration (2 p) was read only up to the space, so the load values are written without spaces.

## Temperature sweep searched at the corner's temperature

The tempco bench first searched the code at the corner's own temperature (-40 C at ss_cold, 100 C at ff_hot) and swept from there. The specification holds the code found at 27 C. The search now runs at 27 C with the corner's process, supply and passives, and the sweep holds that code.

## Committed schematics lagged their device lists

The schematics were then written from device lists on every build, and four committed schematics were older than their lists, so a build on a clean clone changed tracked files. They were committed as the generator wrote them, and .ci/run fails when the build leaves `git status` unclean. The drawn schematics that replaced the lists are now the sources, and the build only netlists them.

## Load mirror offset limited the trim range

The mismatch bench's code spread had a sigma near 5 steps, so the range of 15.5 steps either side covered only about 3 sigma. The offset-share record (records/offset_shares.py, run with `signoff sim records/offset.toml offset --corner tt`) shifts each op-amp device's threshold by 1 mV, and each resistor by 1 %, in turn. It finds the fractional code at which both swap states agree, and weights each shift by the kit's mismatch sigma for that device. On the first op-amp at tt, the NMOS load mirror (W = 8 um, L = 4 um) gave 0.93 mV of input-referred sigma, the pair 0.64 mV and the source resistors 0.09 mV, 1.13 mV in all or 5.4 steps.

The load was lengthened to L = 12 um, because a strong-inversion device's share falls with its length, and the source resistors to 12.5 um at W = 1.41 um, which raises the input step from 0.211 to 0.236 mV. That gave 0.72 mV, 3.0 steps. The longer load moved the mirror's pole down, and the phase margin at tt fell from 52 to 43 degrees. A larger Miller capacitor (52 um square) restored 47 degrees but lowered the unity gain to 96 kHz. Raising the nulling resistor instead put its zero below the mirror's pole. Trial runs with 217, 290, 377 and 464 squares gave 46, 49, 52.5 and 55.5 degrees at tt.

## Supply rejection at the mixed corners

The crossings with the mixed process corners then gave 44.0 dB at sf, 1.62 V, -40 C and 44.2 dB at fs, 1.62 V, 100 C. Trial runs with the psrr bench showed two causes:

- At sf and -40 C the pair needed 0.79 V of source-gate voltage, which left the tail source 0.16 V, so the tail current followed vdd. The pair is now twice as wide (W = 96 um) and the tail source twice as long (L = 12 um, W = 300 um), which also halves the pair's offset share.
- At fs and 100 C the pair had 0.23 V from source to drain, and the first stage's gain fell to a loop gain of 18. The load is now twice as wide (W = 48 um), which lowers its gate-source voltage, and the second stage follows it.

The 10 kHz figure also depends on how well CX cancels the Miller capacitor's supply current, and the best ratio moves with the corner, because the op-amp's own low-frequency rejection adds to the residual. Trial runs at ten corners with CX at 1.025, 1.05, 1.062 and 1.075 times CC gave worst cases of 43.7, 47.5, 50.1 and 47.2 dB, so CX is 6 % larger than CC. The offset of the op-amp is now 0.51 mV sigma, 2.2 steps, and the range covers 7.2 sigma.

## First trial sampled before VREF settled

With the wider op-amp the calibrate bench at tt ended at code 10000 with 1 and 2 pF on VREF and at 01111 with 5 pF, although the DC search balances at code 15.74. The first trial steps the code from 11111 to 10000, and VREF moves by 49 mV. Ten clocks later, when the sample switch opened, VREF still undershot its final value by 2.9 mV with 2 pF, against a difference between the states of 1.6 mV at code 10000, so the MSB was kept. A 5 pF load filters the ringing and left 0.7 mV.

Two circuit changes were tried first. A smaller Miller capacitor (40 um square) settled in time at tt but left 43 degrees of phase margin at ss, 1.62 V, -40 C with low passives. Raising the nulling resistor from 464 to 580 squares (about 190 kOhm) damped the loop (phase margin 56 degrees at tt) and gave 01111 at tt with every load, but ff_hot still ended at 10000, 4 mV short of settled after ten clocks. A larger resistor (696 squares) spoils the CX cancellation at 10 kHz (44 dB at ff, 1.98 V, 100 C with high passives).

The later trials step the code by 8 units or less, and a swap step is proportional to the distance from balance, so only the first trial needs more time. ref_cal now tracks the first trial for 18 clocks and waits 40 clocks instead of 48 after ready, which keeps the total. VREF is then within 0.3 mV of its final value when the sample switch opens, at tt and ff_hot with 1, 2 and 5 pF, and both end at 01111 with half set.

## DC points that did not converge

After the op-amp grew, the tempco bench failed at some crossings and at tt, where a sweep's first point did not converge from zero and ngspice fell back to a transient operating point. With both hold switches open, the two capacitor nodes float in a DC solution. A nodeset on the gate line helped at one corner and failed at another. The DC decks now put a 1 TOhm shunt on every node (rshunt), which defines the floating nodes and moved VREF by less than 4 uV in a trial run at tt.

## Repeated time points in the calibrate transient

At sf, 1.62 V, -40 C with 5 pF the calibrate post-processing stopped on a time that was not strictly increasing. ngspice writes a time point more than once where the d_cosim outputs change. The transient posts now keep the last sample of each repeated time and still fail on a time that goes backwards.

## Loop figures stopped on the planted fault

With the planted load-swap fault, the stability bench's post-processing stopped on a state whose loop gain was positive but below unity, so signoff saw no figure and could not count the fault as caught. A loop that is not above unity at 10 Hz now gets no phase margin, the state's margin row gets no value and fails, and the loop gain row reads the fault (-0.97 to -0.02 at the three corners).

## Generator widths taken as totals

The first mirror row drew the OUT gate capacitor CO with w = 40 and nf = 8, reading w as the total width as the schematic does. Magic's kit generator takes w per finger, so it drew 320 um, whose wells and rings overlapped the mirror row and failed DRC. Every device in layout/ref_core.tcl is now placed with w = W / nf. The second stage's 82 um over 16 fingers is 5.125 um a finger, off the 5 nm grid, so it is drawn as two halves of 5.12 and 5.13 um, which LVS merges to 82 um.

## MIM capacitors larger than the kit cell

CC (46 um square) and CX (47.4 um square) could not be drawn, because the kit's MIM generator stops at 30 um a side. The schematic now gives each as four units (23 um and 23.7 um square) in parallel, which keeps both areas and their ratio, and adds about 35 fF of perimeter capacitance to each. RZ (400 um) and RO (212.5 um) became eight and four series units for the same reason of drawing, with their totals unchanged.

## Guard-ring contacts on every side

Resistor guard rings with metal1 contacts on all four sides failed DRC at the corners (mcon spacing and metal1 width), where the generator's side strips meet. The resistor rings are contacted on two opposite sides only.

## Comparator run on the extracted core

With ref_core extracted, 6 of the 30 mismatch samples that CI runs (signoff run signoff/spancal_ref.toml) stopped on a comparator run whose decisions had no single flip. The device mismatch is drawn per extracted finger, so these are other samples than the schematic's. In them VREF was still settling from the swap and from the start of the current ramp at the first strobe, and the ramp of +/-100 nA did not reach below the comparator's threshold where that threshold was about 3 sigma negative. The ramp is now +/-150 nA and the flip is looked for from the third strobe on. Two samples then stalled in the transient (timestep too small at a strobe) at the tight tolerances of the DC decks, so the transient runs at those of the other transient benches, after its operating point is checked at the tight ones. All 30 samples of the extracted core give a value (signoff sim signoff/spancal_ref.toml mismatch --corner tt --samples 30), with a sigma of 2.23 mV after calibration.

## Planted fault missed once the core was drawn

The load-swap fault changed only the op-amp's device list, from which its schematic was then written. Once spancal_ref simulated the extracted core, the patched schematic no longer reached any bench, and signoff reported the fault as not caught. The patch now changes the drawn core's wiring of the same switch as well, so the schematic and the layout still agree in LVS and the loop gain row fails, as it must.

## Model bow from the emitter voltages

The first ref_model fit each emitter voltage with the kit's EG and XTI typed in and only VEB at 27 C and the current's exponent free. Against va and vc at tt this left residuals of up to 0.42 mV, largest at both ends of the range, and the model missed the transistors by 1.8 mV at code 31 and -40 C (signoff sim signoff/spancal_ref.toml model --corner tt, in a first version of the bench). Two terms were missing. The core's currents are set by res_high_po resistors, so each emitter current also falls with the resistors' own drift (tc1 and tc2 of the PDK), which adds a VT ln r(T) term. And the trim's gain is not flat in temperature. G falls from 13.3 at -40 C to 12.6 at 100 C, and the even-order lift of VREF at a large trim (0.9 mV per 48 mV squared at 27 C, the same at codes 0 and 31) grows with temperature. The model now has the resistor drift in each emitter voltage, and G and the lift as power laws of T, fitted from both swap states at two held codes. The worst error at tt became 0.66 mV (code 31, 1.98 V, -40 C).

## Floating pins pass the schematic netlister

xschem in batch mode names an unconnected pin of a drawn schematic net1 and still exits 0, so a wire that misses a pin by one grid step does not stop the build. When the leaf schematics were drawn, each new netlist was compared with the netlist of the device lists it replaced, device line by device line (names, nets and parameters) and with netgen (every cell "Circuits match uniquely"), and ref_core passes LVS against the drawn core in signoff/ref_core.toml. A later slip in ref_core or ref_opamp is caught by that LVS. One in the other four leaves is caught only by the benches.

## Model checked on its own fit points at an end corner

The model bench first judged the model at 1.62 and 1.98 V at every corner. At ss_cold (1.62 V) and ff_hot (1.98 V) the fit's own sweeps run at one of those supplies, so codes 0 and 16 there were fit points, not checks. The check now takes the supplies of 1.62, 1.80 and 1.98 V other than the corner's own. The tt row is unchanged (0.66 mV), and the worst errors at ss_cold and ff_hot stay 0.78 and 0.75 mV, both at code 31, which the fit never sees.

## Calibration record on a relative folder

Once the record on the model shared the deck runner of benches/dcsearch.py, `make model-calibration` gave 1,000 failed runs. The runner wrote the deck under the folder it was given and then ran ngspice inside that folder with the same relative path, which pointed nowhere. The benches never met it because signoff gives them absolute folders. The runner now takes the deck's absolute path, with a unit test on a relative folder. The record also exited 0 with every run failed, because its exit status was lost in the pipe into tee. The Makefile now runs its recipes with pipefail, and the record exits non-zero when a run did not simulate, after writing its summary.

## Draws that depended on the number of runs

The record drew all op-amp offsets and then all comparator thresholds from one generator, so a short run of 20 did not repeat the first 20 of the 1,000. Each spread now has its own seeded stream, with a test that a short run is the prefix of a long one. The 1,000-run figures moved with the new draws, from 2.25 to 2.12 mV sigma after calibration.

## VREF still moving when a hold switch opens

The calibrate bench prints VREF's largest change over the 0.5 us before each opening of the sample and track switches (vref_motion, at most 0.3 mV, a tenth of a trim step at VREF). With 10 clocks of tracking and 10 of settling (18 for the first track) it read 0.66 to 1.45 mV over tt, ss_cold and ff_hot, 0.94 mV with 1 pF and 1.99 mV with 5 pF at tt (signoff run signoff/spancal_ref.toml, extracted core). Read trial by trial, the motion is not a tail of one fast exponential: in the last 3 us before an opening VREF changes direction, and at ff_hot it still moves about 1 mV per 0.5 us after 8 us, so VREF rings slowly after each step (the code step and the return from state 1 in state 0, the swap in state 1) and the steps halve with each trial only roughly. Three attempts did not reach the row at every corner:

1. The master and the second stage at twice the current, with the load's degeneration doubled, to move the loop's poles up. The swap settled more slowly than with the single-current op-amp, which was restored (the op-amp as it stands).
2. RO of OUT's gate filter halved, to shorten the lag of OUT's current behind the gate line. The motion before the sample opened fell and the motion before the track opened rose by as much, so the worst figure did not come down, and RO was restored; its filter is what keeps supply edges at 20 MHz off OUT's gate (DR2).
3. Longer counts for the first trials, shrinking towards the LSB: tracking 16, 14, 14, 13 and 12 clocks and settling 14, 14, 13, 12 and 11 clocks for trials 1 to 5, 24 clocks (12 us) more in all (signoff sim signoff/spancal_ref.toml calibrate --corner tt,ss_cold,ff_hot, with the drawn core extracted and the other leaves as schematics; ref_cal's counts as a table per trial, with its testbench to match). The motion became 0.71 mV at tt, 0.21 mV at ss_cold and 1.23 mV at ff_hot with 2 pF, 0.42 mV at tt with 5 pF and 1.26 mV at ff_hot with 1 pF, while done at ss_cold moved from 105.75 to 117.25 us against the 120 us settle row. The counts and ref_cal's single track and settle parameters were restored: they spend nearly all of the settle margin that the output filter's counted settle before done needs, and miss the row at ff_hot.

The row stays in signoff/pending with its best figure, 0.60 to 1.40 mV (ff_hot) since the compensation was changed for the phase margin at ss_lowpass (below). What is left is a response to each step that is better damped, not longer counted: the ringing comes from the loop and OUT's gate filter together, and a fix there also changes the rejection at 20 MHz and the phase margin, which the rows hold.

## Rectified supply ripple lowers VREF

The 100 mV, 20 MHz square on vdd lowers the calibrated VREF's mean, against a copy of the IP in the same run without the square. The first ripple bench read 1.0 to 1.5 mV over the corners with one copy at reltol 1e-4, which moved the mean by a few tenths of a millivolt with the time step; with a quiet copy and reltol 1e-6 it read 1.71 to 2.43 mV, ss_cold worst (signoff run signoff/spancal_ref.toml, extracted core), against the project row's 0.5 mV. Three attempts did not reach the row:

1. RX, about 48 kOhm, between vdd and the top plates of the op-amp's CX, so that supply edges reach the load mirror's gate only through a pole (commit 219b842).
2. vdd shields beside the tracks of the stacked mirrors' middle nodes in the drawn core (commit 491b17f).
   After both, CI read the 1.71 to 2.43 mV above.
3. An RC filter on the supply of all five analog blocks inside ref_analog, 500 Ohm of res_high_po into about 60 pF of NMOS gate (in a copy). At tt the shift went from -2.12 to -1.48 mV (signoff sim signoff/spancal_ref.toml ripple --corner tt, 16 us, reltol 1e-5). The filter drops 15 mV of the supply at 30 uA, which the 1.62 V corners cannot spare, and was not kept.

A further run with the logic's buffered outputs on the quiet supply and the square on the analog alone gave the same shift (-2.123 against -2.129 mV over 10 to 11 us at tt), so the rectifying node is inside the analog blocks, not on the control lines. It was not found further in the time given to it. The row stays in signoff/pending with its best figure.

The bench itself was slow: two copies at reltol 1e-6 for 30 us took over 30 minutes a corner with the machine loaded, because the square's start raised the mean supply by 50 mV, and the loop's answer to that step, where the rejection is weak near 250 kHz, swung VREF by +3 to -5 mV and took more than 10 us to die out. The added source now sits at the square's mean, 50 mV, until the square starts, and the quiet copy runs at the same mean supply, so the shift builds up in about 5 us; the bench runs for 16 us at reltol 1e-5 and 0.5 ns steps, about 10 minutes a corner on a loaded machine. At ss_cold it reads -2.449 mV, against -2.43 mV from the 30 us run at reltol 1e-6.

## Ready chattered at start-up

The start-up's detector raised ready five times from 18.25 to 18.96 us at tt, the first while VREF was 0.38 V (DR24). The detector had no hysteresis, so it crossed its threshold several times as the core came up. The detector now has hysteresis on its release, a replica of the op-amp's input headroom, and a timer, so that ready rises once with the core current near its final value (commit 133ab65); the timer's capacitor was raised to 2.8 pF so that ready also waits for VREF at ff, 1.62 V, 100 C (commit 2f19e0d). The startup bench prints the edges of ready and VREF at its first rise, with rows on one edge; ref_cal now waits 16 clocks after ready (commit 7e062cf), and the logic bench has a case with a chattering ready.

## Calibrated VREF read while it still moved

The calibrate bench averaged VREF over 105 to 110 us, but at ss_cold done came at 105.75 us, with VREF still falling 0.5 mV/us, so the row read 0.60112 V where VREF settles at 0.59945 V (DR23). The bench now reads VREF and the supply current 15 to 20 us after done in a run of 140 us, and the row vref_settled checks that VREF moves by at most 0.1 mV between that reading and one 10 us later (commit 767d135).

## Swap line coupled into the core

The swap line ran through the drawn core beside drive and s1, and its edges coupled into both at every swap. The track was moved to the bottom of the core's channel, beside vss (commit 133ac8f).

## CI over its 30 minutes

With the drift row on ten samples added, a CI run took 2244 s in its spec check alone, on a machine shared with another record. The tempco and mismatch benches solved a table of 96 operating points for every search (32 codes in both swap states and with the half cell on), 4 to 6 minutes a die, although a search decides on ten of them. Both benches now search on operating points inside ngspice, as the drift bench already did, and print the trim step and VREF before calibration from three more points; the same dice gave the same codes, VREF and TC as before (4 mismatch samples, tempco at three corners). The model bench runs its table, fit sweeps and check sweeps as three ngspice runs side by side. A CI run on a fresh clone then took 1462 s.

## The main job stopped on a pending row

Once the motion rows missed, `signoff sim signoff/spancal_ref.toml calibrate --corner tt` exited non-zero on a power-up that had simulated, so `make sim`, the README's main job, and the calibrate plot run failed. Both now count a run whose values hold VREF at tt, and the plot still checks the waveforms.

## Phase margin at slow, cold transistors with low passives

At ss, 1.62 V, -40 C with low res_high_po and MIM values (the crossing ss_lowpass), the loop had 44.1 degrees of phase margin in both swap states, against the 45 degree rows (the row loop_pm_lowpass in signoff/spancal_ref_crossings.toml, extracted core). The crossing record had last run it before Q1, Q3 and the mirrors were resized. Low passives raise the core currents and put CC and RZ at their low ends, so the crossover moved from 127 kHz (ss_cold) to 168 kHz, while the load mirror's pole and the gate line's pole stay where the slow, cold transistors put them. CX, 4.5 pF on the mirror's gate behind 48 kOhm, held that pole lower still. Three changes were tried on copies of the extracted core, each with the stability bench at ss_lowpass, tt, ss_cold and ff_hot and the calibrate bench at tt, ss_cold and ff_hot with 1, 2 and 5 pF:

1. CC of 25 um units with CX scaled to match: 50.4 degrees at ss_lowpass, but the crossover fell by 6 % and VREF's motion before an opening grew by 22 to 32 % (1.91 mV at ff_hot, against 1.45). Not kept.
2. 4 pF from tapa to vss, which delays the positive-feedback side of the core: 51.5 degrees at the same crossover, but the motion grew by 14 to 21 %. Not kept.
3. RZ 20 % larger with CC 4 % larger, which damps the loop at the same crossover, and RX 50 % larger, which keeps CX off the mirror's gate near the crossover. Kept.

RZ is now ten 48 um units (about 230 kOhm), CC four 24 um units and RX five 30 um units (about 71 kOhm). The larger RX and RZ move the 10 kHz cancellation of CX, whose units are now 24.88 um, 7.5 % over CC in area: on copies, 1.075 times CC held the worst PSRR of seven corners and crossings at 46.7 dB, and 1.085 times at 45.9 dB. On the drawn core (signoff sim at tt, ss_cold and ff_hot, the crossing record for the stability and psrr benches, and signoff sim signoff/spancal_ref_crossings.toml stability --corner ss_lowpass --samples 6): phase margin 49.6 degrees at ss_lowpass and 56.1 to 58.2 degrees at the three corners, 47.1 to 51.6 degrees over six mismatch samples at ss_lowpass; PSRR at 10 kHz at least 46.7 dB over the corners and crossings (sf, 1.62 V, -40 C, which read 44.97 dB, under the 45 dB row, before the change); VREF's motion 0.60 to 1.40 mV (0.66 to 1.45 before); the ripple and its shift within 0.02 mV of before. The supply rejection's dip near 250 kHz, which no row bounds, deepened from 7.5 to 5.6 dB at ss_cold, and the start-up at ss_cold from a 10 us ramp takes 33.3 us at the reset code and 40.7 us at the adverse code ends (32.2 and 39.0 us before).

## Crossing record on the resized core

The seven crossings, run again on the present design (`bash records/run_crossings.sh`, doc/crossings.md), miss the project's motion and shift rows as the three corners do, and hold every other row that they read, except three results, which stand in signoff/pending under the record's name:

- On the 1 ms ramp at fs, 1.62 V, -40 C, VREF rings between about 0.45 and 1.0 V for about 100 us after the start-up lets go, on the design before the compensation change too, so VREF at the first rise of ready reads 0.656 of its final value (1.040 before the change, where ready happened to rise near a peak). At fs, 1.62 V, 100 C, ready rises while VREF still follows the supply ramp, at 0.501. The cause of the ringing was not analysed; nothing is fixed yet.
- The tempco bench finds no operating point without a transient fall-back at -40 C in the sweep with the shifted input device at sf, 1.62 V, since the compensation change (before it, the bench converged at sf, 1.62 V, -40 C; sf, 1.62 V, 100 C was not run then). The bench rejects such a point, so it gives no TC there.
- At ff, 1.98 V, 100 C with high passives and at fs, 1.62 V, 100 C, where the loop's unity gain is lowest, the ripple bench's mean shift moves by 0.06 to 0.07 mV between its windows, more than it accepts, so it reads neither the peak-to-peak ripple nor the shift.
